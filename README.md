# wisp-column

wisp-column is a rail-to-rail class-B column buffer for the display driver of a microcontroller,
built on the 3.3 V sg13_hv devices of IHP SG13G2. Every panel column has one, so it idles at a
few microamps and still settles a full-swing step into 600 pF within 6 us. Embedded comparators
in the current-summing stage keep both push-pull output stages off at rest, and an rsil resistor
between the two output nodes compensates the loop together with the column load. There is no
Miller capacitor and no trim.

The buffer is drawn by a gdstk script, and every row of the specification is judged on its
extracted netlist. The polarity-switched pair's sequencer, pol_seq, is synthesised on the kit's
standard cells. The Verilog-A model and the pair itself are still to come (see `signoff/pending`).

## Block diagram

```
          IREF 1 uA
             |
        +----v----+ VBP VCN VCP
        | wc_bias |-------------+-------------------+
        +---------+ IREF = VBN  |                   |
                         +------v------+     +------v------+ GP  +----------+ VOUT1
  VIN (DAC tap) -------->| wc_inpair   |---->|   wc_sum    |---->|  wc_out  |----+
                +------->| N and P     | fold| sources,    | GN  | 2 stages |    |
                |        | pairs, clamp|     | cascodes,   |---->|  + RC    |    |
                |        +------^------+     | mirror      |     +----+-----+    |
                |               |            +------^------+          |          |
                |        EN --> wc_park ------------+ (GP, GN)        |          |
                +-----------------------------------------------------|----------+
                                                                 VOUT |
                                                                column load
```

| cell | contents | ports |
|---|---|---|
| wc_bias | reference diode M1, P diode M3, cascode biases | IREF VBP VCN VCP VDD VSS |
| wc_inpair | N pair M5 to M7, P pair M8 to M10, P tail clamp, tail park switches | INP INN VBN VBP VCP FN1 FN2A FN2B FP1 FP2A FP2B EN ENB VDD VSS |
| wc_sum | sources M11/M12, cascodes M13 to M18, mirror M19/M20, fold node clamps | FN1 FN2A FN2B FP1 FP2A FP2B VBP VCP VCN GP GN VDD VSS |
| wc_out | first stage M21/M22, second stage M23/M24 (m = 8), RC 10 kohm | GP GN VOUT1 VOUT VDD VSS |
| wc_park | EN inverter and the switches that hold GP at VDD and GN at VSS | EN ENB GP GN VDD VSS |
| wisp_column | the blocks above | VDD VSS IREF VIN VOUT EN |

Each comparator path has its own fold node, so the split nodes FN2A/FN2B and FP2A/FP2B appear
as ports. The skew that keeps both output stages off at rest sits in the split input halves: M6a
and M6b are 6 and 8 fingers against M7's 14, M8a and M8b 14 and 12 against M9's 26. That gives a
window of 8.7 to 12.4 mV at every input level and corner. The reasons are in doc/design_review.rst
and notes/.

## Sequencer

pol_seq drives the pair's EN and POL from the display controller's line strobe. It runs on the
kit's standard cells at 1.2 V (VDDC), and only EN and pol_q cross to 3.3 V, where the four gate
drives are decoded (straight = EN and not POL, crossed = EN and POL).

| port | direction | use |
|---|---|---|
| clk | in | line clock, 5 MHz in the benches |
| rst_n | in | asynchronous reset, released through a two-stage synchroniser |
| ld | in | line strobe, synchronous to clk |
| pol | in | polarity of the next line |
| en | out | high connects the buffers to the columns |
| pol_q | out | polarity in use: low straight, high crossed |

A strobe sampled at clock edge k drops EN at k. pol_q takes POL at k + 1 and EN rises at k + 2,
so both paths are off for two cycles (400 ns at 5 MHz) and pol_q never changes within a cycle
of an EN edge. A strobe inside the dead time restarts it, so EN rises two edges after the last
strobe. Reset clears en and pol_q, and EN stays low until the first strobe.

`make logic` writes the gate-level netlist build/logic/pol_seq.v (Yosys on the typical Liberty)
and build/logic/pol_seq.spice, the subcircuit `pol_seq clk rst_n ld pol en pol_q vddc vss` built
from the kit's standard-cell SPICE for ngspice.

## Pins

| pin | level | use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply, -20 to 85 C |
| IREF | 1 uA into the pin, fed from VDD | bias; counted in the quiescent current |
| VIN | 0 V to VDD | DAC tap |
| VOUT | 0.05 V to VDD - 0.05 V | column, stable from 30 pF (20 pF but at slow_cold) up to 1000 pF tested |
| EN | 3.3 V logic, high to operate | low parks the buffer: both output stages off, VOUT floating, input tails open |

## Results

The figures below come from the whole `signoff run signoff/wisp_column.toml` of 2026-12-25 at
commit feb05c2, on the extracted layout (Magic, capacitance only) of the drawn buffer, nominal
devices unless sampled. The comparator window alone runs open loop on the block schematics, as a
design aid. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss, 3.0 V, 85 C),
fast_hot (ff, 3.6 V, 85 C).

| row | figure | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| function_tt, 30 / 600 pF | line.err_mv | 6.5 mV | 4.51 / 4.62 | | | | met |
| function, 30 pF | line.err_mv | 6.5 mV | 4.51 | 4.22 | 4.63 | 2.54 | met |
| function, 600 pF | line.err_mv | 6.5 mV | 4.62 | 4.23 | 5.44 | 3.46 | met |
| iq | iq.max_ua | 8 uA | 5.91 | | | | met |
| iq_stretch | iq.max_ua | 4 uA | 5.91 | | | | missed (stretch) |
| settle, 600 pF | settle.t_us | 6 us | 3.66 | 3.45 | 4.73 | 4.05 | met |
| settle_stretch | settle.t_us | 3 us | 3.66 | | | | missed (stretch) |
| tracking | track.err_mv | 6.5 mV | 4.05 | 4.20 | 5.76 | 2.76 | met |
| offset, 30 samples | offset.abs_mv, mean + 3 sigma | 20 mV | 9.02 | | | | met |
| overshoot, 30 pF | steps.overshoot_pct | 20 % | 43.6 | 45.4 | 24.9 | 70.6 | pending |
| overshoot, 1000 pF | steps.overshoot_pct | 20 % | 0.01 | 0.00 | 0.02 | 0.10 | met |
| stability, 30 pF | steps.ring_mv | 2 mV | 0.29 | 0.00 | 0.76 | 0.00 | met |
| stability, 1000 pF | steps.ring_mv | 2 mV | 0.06 | 0.00 | 0.19 | 1.08 | met |
| model_agreement, model_settle | model.* | | | | | | pending, no model |
| pair_function | pair.err_mv | 6.5 mV | | | | | pending, no pair |
| logic_bench | seq_bench.failures, RTL / gate level | 0 | 0 / 0 | | | | met |
| logic_reset | seq_reset.unknown_outputs, RTL / gate level | 0 | 0 / 0 | | | | met |
| flow_setup_slack | seq_flow.setup_slack_ns, worst of slow and fast | 0 ns | 158.2 | | | | met |
| flow_hold_slack | seq_flow.hold_slack_ns, worst of slow and fast | 0 ns | 0.121 | | | | met |
| flow_violations | seq_flow.violations | 0 | 0 | | | | met |

The sequencer rows come from `signoff sim signoff/wisp_column.toml BENCH --corner tt` of
seq_bench, seq_reset and seq_flow, not from that whole run. The routed block has 20 cells (11
logic cells, 3 clock buffers, 5 port buffers and one hold delay cell) and no detailed-routing,
antenna or kit DRC violation. The kit's DRC runs without its density rules, which belong to the whole chip.

The drawn configuration, `signoff run signoff/wisp_column_drawn.toml` of the same commit, passes
the kit's DRC and LVS, extracts 437 fF of wiring and meets iq_drawn with 5.91 uA at tt. The
buffer takes 3,325.5 um2 (90.9 by 36.6 um), over the plan's 3,000 um2 budget: the 28-finger N
pair row and the fold source row set the width. The project's own rule script finds an LU.b
margin of 14.3 um and a wide-line space margin of 0.14 um. The layout is in doc/layout.png.

The project adds its own rows, judged in the same run:

| row | figure | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| offset_rest, 30 samples | offset.rest_ua, every sample | 8 uA | 6.03 | | | | met |
| window_spread_low, 30 samples | sigma/mean of the window at 0.1 V | 0.2 | 0.233 | 0.261 | 0.200 | 0.214 | pending |
| window_spread_mid, 30 samples | same at VDD/2 | 0.2 | 0.146 | 0.163 | 0.124 | 0.133 | met |
| window_spread_top, 30 samples | same at VDD - 0.1 V | 0.2 | 0.219 | 0.244 | 0.186 | 0.211 | pending |
| powerup_level, 30 / 600 pF | powerup.err_mv | 6 mV | 0.15 / 4.62 | 0.23 / 4.23 | 0.90 / 5.19 | 2.57 / 2.57 | met |
| powerup_iq, 30 / 600 pF | powerup.iq_ua | 8 uA | 5.84 / 5.90 | 5.73 / 5.79 | 5.79 / 5.84 | 6.01 / 6.01 | met |
| park_hold | park.pp_mv | 2 mV | 0.16 | 0.14 | 0.16 | 0.47 | met |
| park_iq | park.iq_ua | 8 uA | 3.99 | 3.94 | 3.99 | 4.07 | met |
| park_settle, 600 pF | park.t_us | 6 us | 2.98 | 3.86 | 4.96 | 2.72 | met |

The window spread per corner comes from `signoff sim signoff/wisp_column.toml comparator --corner
CORNER` at the same commit. In 300 samples at slow_cold it is 0.244, 0.161 and 0.264, so the
window stays open at the rails by 3.8 to 4.1 sigma (notes/window-spread.md). The nominal window
is 9.7, 10.1 and 10.4 mV at tt and 8.7, 8.9 and 9.2 mV at slow_cold.

The minimum stable load, the overshoot of each 30 pF step and the crossings of the operating
range are recorded outside CI in runs/ (see below), on the extracted layout at commit feb05c2.
At the crossings (fast_cold, fast_hot at 3.0 V, ss with bcs passives, ff with wcs passives, and
slow_cold) every row of line, steps and park is met but the 30 pF overshoot, 43.6 to 70.7 %.

## Tools

The project needs ngspice with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout's Python (`$PYTHON_EXE`) for the kit's PCells, Python 3 with NumPy, pytest and gdstk,
Icarus Verilog, Yosys with its slang frontend, the OpenROAD flow scripts under `$FLOW_HOME`, and
`signoff`, the sign-off command installed on the design machines. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make tables` | gm/ID, ID/W, fT, gds and output-gate delay tables into build/tables |
| `make decks` | rewrites the staircase decks benches/iq.sp and benches/track.sp |
| `make layout` | draws the buffer into build/gds/wisp_column.gds |
| `make logic` | synthesises pol_seq into build/logic, as Verilog and as an ngspice subcircuit |
| `make seq_bench`, `make seq_reset` | the sequencer's testbench and reset test in Icarus, RTL and gate level |
| `make seq_flow` | pol_seq through the stock OpenROAD flow into build/flow, then the kit's DRC |
| `make rules` | measures LU.b and the wide-line spaces on that GDS |
| `make plots` | redraws doc/layout.png |
| `make demo` | settling time and line error into 600 pF at typical |
| `make test` | the rule script, pytest, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make sweeps` | RC and IREF sweep and output device sweep, on the schematic, into runs/ |
| `make loads` | steps at 1 to 30 pF at every corner and the 30 pF overshoot of each step, into runs/ |
| `make crossings` | line, comparator, steps and park at the crossings of the operating range, into runs/ |
| `make times` | wall time of each bench run of the last whole signoff run, to runs/bench_times.csv |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Recorded runs

| file | made by | contents |
|---|---|---|
| runs/stable_load.csv | `make loads` | steps bench at 1, 3, 10, 20 and 30 pF at every corner, extracted layout |
| runs/overshoot_steps.csv | `make loads` | overshoot of each 20 mV step into 30 pF, per level, direction and corner |
| runs/crossings.csv | `make crossings` | every printed row at slow_cold, fast_cold, fast_hot_low, slow_bcs and fast_wcs |
| runs/output_sizing.csv | `make sweeps` | M23 width against slow_hot settling and 30 pF overshoot, schematic |
| runs/rc_damping.csv | `make sweeps` | RC against 30 pF overshoot and slow_hot settling, IREF at 0.5 uA, schematic of the first circuit |
| runs/bench_times.csv | `make times` | wall time of every bench run of the last whole signoff run |
| runs/ci_time.md | by hand | wall time of the whole CI run on a clean clone |

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written subcircuit a block |
| benches/ | ngspice decks, the DAC tap and the IREF source |
| measure/ | settling time, settled levels and step measurements read by the benches |
| layout/ | the gdstk layout script, the PCell helper, the picture and the rule script |
| sizing/ | the table sweeps |
| signoff/ | configurations, the locked limits' copies and the pending list |
| rtl/ | the sequencer's SystemVerilog |
| tb/ | the sequencer's testbench, its reset test and the pair's behavioural model |
| flow/ | synthesis, the netlist converter and the OpenROAD flow script with its configuration |
| tests/ | pytest for measure/, the rule script and the flow scripts, test cases and the planted faults |
| runs/ | recorded sweeps and their scripts |
| doc/ | design review and the layout picture |
| notes/ | design failures, with cause and fix |
