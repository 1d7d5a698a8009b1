# Wall time of the whole CI run

Written by hand from the run below; no generator.

| date | commit | how | result | wall time |
|---|---|---|---|---|
| 2026-12-25 | 1954b79 | `git clone` of main into /tmp, then `env HOME=$(mktemp -d) sh .ci/run`, timed with `date +%s` around it | exit 0: 166 tests passed, SIGNOFF OPEN wisp_column (spec 14 of 25 items passed, faults 1 of 1; every failure on signoff/pending), SIGNOFF PASS wisp_column_drawn | 243 s |
| 2026-12-25 | fca6356 | the same | exit 0: 299 tests passed, SIGNOFF OPEN wisp_column (spec 32 of 35 items passed, faults 2 of 3; every failure on signoff/pending), SIGNOFF PASS wisp_column_drawn | 1279 s |
| 2026-12-25 | 2442d8b | the same | exit 2 (make test stopped): 401 tests passed; SIGNOFF FAIL wisp_column: spec check stopped on the pair bench at tt, slow_cold and fast_hot and the pair power-up bench at tt (timestep too small at clock edges, notes/pair-convergence.md), the other failures on signoff/pending; faults 2 of 3 | 1262 s |
| 2026-12-25 | a875deb | the same | exit 0: 401 tests passed, SIGNOFF OPEN wisp_column (spec 36 of 39 items passed, faults 2 of 3; every failure on signoff/pending), SIGNOFF PASS wisp_column_drawn | 1115 s |
| 2026-12-26 | c485c60 | the same | exit 0: 408 tests passed, SIGNOFF OPEN wisp_column (spec 36 of 39 items passed, faults 2 of 3; every failure on signoff/pending), SIGNOFF PASS wisp_column_drawn | 1670 s |
| 2026-12-26 | bb83ef0 | the same | exit 0: 415 tests passed, SIGNOFF OPEN wisp_column (spec 36 of 39 items passed, faults 2 of 3; every failure on signoff/pending), SIGNOFF PASS wisp_column_drawn | 1161 s |

Parts of that run, as signoff printed them: the wisp_column spec check 153 s and its faults check 24 s; the wisp_column_drawn spec check 38 s, DRC 6 s, LVS 1 s, extraction 1 s, faults 2 s.
Parts of the run at fca6356: the wisp_column spec check 1067 s and its faults check 145 s; the wisp_column_drawn spec check 32 s, DRC 5 s, LVS 1 s, extraction 1 s, faults 2 s. During that run `make plots` ran beside it at the lowest priority, and other simulations of this work ran on the same 8 cores, so its wall time is longer than the run alone would take. An earlier whole run at 2fedd40 failed its faults check (model_circuit not caught), which now stands in signoff/pending.
The limit for the whole CI run is 30 minutes.

The commits between 1954b79 and the next run added only this file, the area_budget row of signoff/pending, two lines of the Makefile's test target that print signoff/pending, and the removal of blank lines in runs/rc_damping.py and runs/output_sizing.py. They were checked with `make -n test`, `signoff validate`, py_compile and pytest, and not by a second whole run.
Parts of the run at a875deb: the wisp_column spec check 911 s and its faults check 134 s; the wisp_column_drawn spec check 32 s, DRC 6 s, LVS 1 s, extraction 1 s, faults 2 s. Nothing else ran on the machine during it. runs/bench_times.csv is taken from its run folders (`python3 runs/bench_times.py --spec` on the clone's build/signoff/wisp_column/spec). The commits after a875deb change only the datasheet, the README, notes and this record, from that run's figures.
Parts of the run at c485c60: the wisp_column spec check 1397 s and its faults check 176 s; the wisp_column_drawn spec check 44 s, DRC 8 s, LVS 1 s, extraction 1 s, faults 2 s. Nothing else ran on the machine during it. runs/bench_times.csv is taken from its run folders (`python3 runs/bench_times.py --spec` on the clone's build/signoff/wisp_column/spec). Its figures equal, row for row, those from which the datasheet and the README were written: a whole `signoff run signoff/wisp_column.toml` in the working tree before it, whose pair_reset runs stopped at slow_cold at a 20 ns step, and `signoff sim signoff/wisp_column.toml pair_reset` at the 15 ns step for those two rows; the commits after c485c60 change only the README, the review table and this record.
Parts of the run at bb83ef0: the wisp_column spec check 900 s and its faults check 203 s; the wisp_column_drawn spec check 25 s, DRC 7 s, LVS 1 s, extraction 1 s, faults 2 s. Only a short file comparison (`duplicates --change`) ran beside it. runs/bench_times.csv is taken from its run folders (`python3 runs/bench_times.py --spec` on the clone's build/signoff/wisp_column/spec); the model bench, a command bench that file does not cover, took 61 to 68 s a corner. Its figures, and the model bench's printed parameters, equal row for row those of the whole `signoff run signoff/wisp_column.toml` in the working tree from which the datasheet and the README were written. The commit after bb83ef0 changes only this record, runs/bench_times.csv and the model bench's time in the README.
