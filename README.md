# wisp-column

wisp-column is a rail-to-rail class-B column buffer for the display driver of a microcontroller,
built on the 3.3 V sg13_hv devices of IHP SG13G2. Every panel column has one, so it idles at a
few microamps and still settles a full-swing step into 600 pF within 6 us. Embedded comparators
in the current-summing stage keep both push-pull output stages off at rest, and an rsil resistor
between the two output nodes compensates the loop together with the column load. There is no
Miller capacitor and no trim.

The buffer is drawn by a gdstk script, and every row of the specification is judged on its
extracted netlist. A Verilog-A model, fitted at each corner to simulations of the extracted
buffer, stands in for it where transistors would be too slow. The polarity-switched pair,
wisp_pair, puts two of these buffers behind four transmission gates for dot-inversion drive,
with its sequencer pol_seq synthesised on the kit's standard cells. The datasheet is
doc/datasheet.md.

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

## Polarity pair

wisp_pair holds two buffers, one on the positive DAC tap and one on the negative tap, and four
sg13_hv transmission gates that route them to the odd and even columns. With POL low the positive
buffer drives COL_ODD and the negative one COL_EVEN (straight). With POL high they are crossed.
pol_seq runs at 1.2 V, and only its EN and pol_q cross to 3.3 V through level shifters. The
decode there derives both gate drives from the one shifted POL (straight = EN and not POL,
crossed = EN and POL), so the two paths exclude each other by construction.

While EN is low, every switch is open and both buffers are parked through their EN pins, since
an active buffer oscillates on the 1 pF of routing that the open switches leave it. A parked
output floats, so each output carries a 3 pF MIM capacitor that holds it against the output
devices' leakage while reset holds (notes/parked-output-drift.md).

A VDDC detector on VDD keeps EN low and clamps both shifters' outputs low until VDDC reaches
0.73 to 0.92 V, where the shifters already flip. Without the clamp a shifter with no VDDC left
the decode half on (notes/shifter-floating-output.md).

```
  VINP --> wisp_column (positive) --OUTP--+--[straight]-- COL_ODD
                  ^                       +--[crossed]--- COL_EVEN
                  | RUN                                      |
  VINN --> wisp_column (negative) --OUTN--+--[straight]-- COL_EVEN
                  ^                       +--[crossed]--- COL_ODD
                  |
  CLK RST_N LD POL --> pol_seq --EN, pol_q--> wp_shift x2 --> wp_decode --> RUN, gate drives
                        1.2 V                 1.2 to 3.3 V    ^
                                                  wp_por -----+ READY, HOLD
```

| cell | contents | ports |
|---|---|---|
| wp_switch | transmission gate, NMOS 10 um and PMOS 20 um | A B ON ONB VDD VSS |
| wp_shift | input inverter on VDDC, cross-coupled latch on VDD, clamp on HOLD | IN OUT OUTB HOLD VDD VDDC VSS |
| wp_por | VDDC detector on VDD with READY and HOLD, 6 to 77 nA with VDDC at its corner value (1.32 V beside 3.6 V at fast_hot) | VDD VDDC READY HOLD VSS |
| wp_decode | RUN (EN and READY) for the buffers' park inputs, both gate drives of each path | EN POL READY RUN STRAIGHT STRAIGHT_B CROSSED CROSSED_B VDD VSS |
| wp_wires | estimated routing, 1 pF on each buffer output (the pair is not drawn) | OUTP OUTN VSS |
| wisp_pair | the blocks above, pol_seq, both buffers and their hold capacitors | VDD VSS VDDC IREFP IREFN VINP VINN COL_ODD COL_EVEN CLK RST_N POL LD |

| pin | level | use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply, -20 to 85 C |
| VDDC | 1.08 to 1.32 V | pol_seq and the shifters' inputs |
| IREFP, IREFN | 1 uA into each pin, fed from VDD | bias of each buffer |
| VINP | VDD/2 to VDD - 0.1 V | positive DAC tap |
| VINN | 0.1 V to VDD/2 | negative DAC tap |
| COL_ODD, COL_EVEN | the taps' levels | columns, 600 pF each |
| CLK, RST_N, LD, POL | 1.2 V logic | pol_seq's inputs, see Sequencer |

## Pins

| pin | level | use |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply, -20 to 85 C |
| IREF | 1 uA into the pin, fed from VDD | bias; counted in the quiescent current |
| VIN | 0 V to VDD | DAC tap |
| VOUT | 0.05 V to VDD - 0.05 V | column, 30 pF to 1000 pF |
| EN | 3.3 V logic, high to operate | low parks the buffer: both output stages off, VOUT floating, input tails open |

## Results

Every row at every corner, with the view each figure comes from and the run that made it, is in
doc/datasheet.md, with the main curves. In 300 mismatch samples at slow_cold the comparator
window's spread is 0.305, 0.182 and 0.293 at 0.1 V, VDD/2 and VDD - 0.1 V, so its mean lies 3.3
and 3.4 sigma from closing at the rails, and one sample's window is closed at 0.1 V (`signoff sim
signoff/wisp_column.toml comparator --corner slow_cold --samples 300`, notes/window-spread.md).
The nominal window is 9.8, 10.0 and 10.4 mV at tt and 8.7, 8.9 and 9.2 mV at slow_cold.

The minimum stable load, each 30 pF step with its peak and drift and the gate nodes behind it
(`make loads`), and the crossings of the operating range (`make crossings`) are recorded outside
CI in runs/ (see below), on the extracted layout but for the currents on the gate nodes, which
are read on the schematic. The per-step figures of the buffer before its mirror was shortened,
and what they show, are in notes/light-load-overshoot.md. The light-load redesign's three
recorded attempts, which meet the 30 pF row on the bare schematic but not with the drawing's
wiring, are compared in runs/redesign_study.csv (`make study` at commit 1b247fd) and discussed in
notes/light-load-redesign.md. None of them was drawn. At the crossings (fast_cold, fast_hot at
3.0 V, ss with bcs passives, ff with wcs passives, slow_cold and slow_cold at 3.6 V) every row of
line, steps, park, pair_control and pair_reset is met but the 30 pF overshoot, 31.0 to 61.0 %
(runs/crossings.csv, digest d15dcbbd6024).

The tracking staircase into 30 pF settles within 2.7 to 4.6 mV at every crossing of 3.0 and
3.6 V, -20 and 85 C and tt, ss and ff devices, passives following the transistors
(runs/crossings_track.csv, digest d15dcbbd6024). Both hand-over bands, where limit cycles were
met before, are tracked in 10 mV stairs of 6 us into 30 pF at the four signed-off corners and at
ff and -20 C at both supplies, on the extracted layout (`make bands`, digest 9828b93da83a). The
N band runs from 0.40 V to 1.00 V and the P band from VDD - 1.40 V to VDD - 0.60 V, up and back
down. No stair holds more than 0.43 mV peak-to-peak over its last microsecond (fast_hot,
2.20 V), so neither band cycles. The worst settled error is 3.57 mV (slow_hot, 0.99 V on the way
down).

| corner | worst error, mV | at | worst peak-to-peak, mV | at |
|---|---|---|---|---|
| tt | +2.05 | 0.99 V down | 0.022 | 0.40 V up |
| slow_cold | +1.92 | 0.40 V up | below 0.001 | |
| slow_hot | +3.57 | 0.99 V down | 0.067 | 0.40 V up |
| fast_hot | -2.74 | 2.61 V up | 0.43 | 2.20 V down |
| ff, 3.6 V, -20 C | +2.29 | 0.40 V up | 0.013 | 0.40 V up |
| ff, 3.0 V, -20 C | +2.30 | 0.40 V up | 0.013 | 0.40 V up |

Large steps onto the hand-over bands are recorded outside CI as well (`make kicks`): the DAC
steps from 0.1 V and from VDD - 0.1 V onto each level of a band, 5 mV apart, and holds it 30 us,
into 30 pF, trapezoidal at a 1 ns maximum step, with IREF from a current source alone. The P band
runs from VDD - 1.045 V to VDD - 0.600 V and the N band from 0.330 V to 0.825 V, which covers
where either pair hands over at every crossing. At ff, bcs passives, -20 C and 3.0 V, where such
a step onto 2.2 V once held a 0.32 V limit cycle (notes/handover-limit-cycle.md), every level of
both bands rests within 4.20 mV, and no hold shows more than 0.171 mV peak-to-peak over its last
10 us (runs/kicks.csv, digest d15dcbbd6024). At the other twelve crossings of supply and
temperature with tt, ss and ff devices only the ten P-band levels around the middle of each
one's own hand-over have run, and at fast_cold (3.6 V) ten levels of the N band from 0.580 V as
well: they rest within 3.90 mV, with 0.885 mV peak-to-peak at most (runs/kicks_crossings.csv,
digest d15dcbbd6024). The rest of those bands has not been run; signoff/pending says so.

The supply current over the iq staircase at tt, split by branch on the schematic
(`make branch_current`, digest 95cd5e57ae5e), is 5.65 to 5.91 uA. M10 is the largest branch at
1.72 to 1.93 uA, except below 0.5 V on the way up and at 0 V, where the mirror input M19 carries
up to 1.98 uA. M10s takes a quarter of the P tail at 2.4 V, two thirds at 2.5 V and all of it
from 2.8 V up. M12a, the fold source on GP's side, carries 0.47 to 0.49 uA after each step up and
0.38 to 0.46 uA after each step down, which is nearly all of the 0.05 to 0.12 uA between the two
directions. The branches drawn from VDD add up to the supply current within 1.3 nA. Those sunk
into VSS leave up to 11.3 nA. We read that as the current still flowing into the column at the
end of a stair and about 3 nA of drain leakage, which the channel currents leave out, but that
split was not measured.

## Model

model/wc_model.va is a behavioural model of the buffer for OpenVAF with the pins VDD, VSS,
VIN and VOUT. It is written as its equations. The first stage drives an internal VOUT1, which
reaches VOUT through RC and is fed back to the comparators, and m times the first stage's
current goes straight into VOUT. Each stage's current is the gate drive times its source or
sink limit, rolled off in triode as tanh(VDS / vdsat) with vdsat shrinking with the gate's
overdrive. Each gate is a state from 0 (at rest) to 1 (fully on). Its comparator pulls it on
beyond plus or minus h around the input plus vos, at a rate that grows with the error, and
pulls it back inside. The devices conduct past a threshold swing. After a slew the idle gate is
dragged on behind the active one until the comparator window reopens, which is the
cross-conduction that speeds up the final approach. No delay operator is used, since OpenVAF
compiles cross, timer, transition, idtmod and absdelay wrongly.

The model bench (`signoff sim signoff/wisp_column.toml model --corner CORNER`) fits the model to
the extracted buffer at the corner it runs at, then runs both on steps from 0.1 V to VDD - 0.1 V
and back from the DAC tap, which the fit never sees.

| parameter | meaning | taken from |
|---|---|---|
| rc | VOUT1 to VOUT | the extracted rsil segments, in a DC run at the corner |
| m_src, m_snk | second stage over first | W/L of the extracted output devices |
| isrc, isnk, vdsat_src, vdsat_snk | first stage limits and triode voltage at full drive | slopes of full-swing steps into 1000 pF |
| xth_src, xth_snk, alpha_src, alpha_snk | threshold swing and power of the drive | DC sweep of the extracted first stage devices |
| h, vos | deadband half-width and centre | settled staircase into 30 pF, each level approached from both sides |
| ton | full gate swing at full pull | 20 mV steps into 30 pF, mean time to half the output's move |
| tw_src, tw_snk | window recovery | charge passed from rail to rail after the 1000 pF slews |
| n_src, n_snk | slope factor of each comparator, how hard a small error pulls its gate | full-swing settling into 1000 pF, both together on a grid from 1 to 3 in 0.2, after ton and tw are fitted at 1.3 |

The return to rest of a gate below threshold (0.3), the triode floor (0.02 of vdsat) and 0.2 pF
on VOUT1 are fixed. The edge h is the staircase's rest half-width
but at least 2 mV, because the comparators' open-loop window keeps both output stages off at
rest where the closed-loop rest offsets coincide (fast_hot). The failures met on the way are in
notes/model-agreement.md.

The figures below come from the model bench in the CI run recorded in runs/ci_time.md. The
transistor figures are the extracted buffer's, all others the model's. Settling is to within
6 mV of the final value.

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| model.agree_pct, 600 pF, worse edge | 14.1 | 2.15 | 10.3 | 9.77 |
| model.settle_rise_us / settle_fall_us, 600 pF | 2.05 / 2.03 | 2.52 / 2.16 | 3.11 / 2.90 | 1.90 / 2.00 |
| model.transistor_rise_us / transistor_fall_us, 600 pF | 2.13 / 1.78 | 2.47 / 2.19 | 2.92 / 3.23 | 1.77 / 1.82 |
| model.agree_1000p_pct (n_src and n_snk fitted on it) | 1.65 | 0.86 | 3.09 | 3.55 |
| model.agree_30p_pct | 494 | 42.0 | 353 | 104 |
| model.n_src, model.n_snk | 2.0, 1.4 | 1.2, 1.4 | 1.2, 1.0 | 2.2, 1.0 |
| model.rc_kohm | 9.60 | 9.34 | 12.9 | 9.78 |
| model.m_src, model.m_snk | 8, 8 | 8, 8 | 8, 8 | 8, 8 |
| model.isrc_ma, model.isnk_ma | 0.238, 0.262 | 0.175, 0.210 | 0.149, 0.181 | 0.306, 0.309 |
| model.vdsat_src_v, model.vdsat_snk_v | 1.20, 0.86 | 1.10, 0.67 | 1.13, 0.82 | 1.31, 1.05 |
| model.xth_src, model.xth_snk | 0.19, 0.19 | 0.25, 0.25 | 0.20, 0.22 | 0.13, 0.15 |
| model.alpha_src, model.alpha_snk | 1.60, 1.45 | 1.55, 1.35 | 1.65, 1.50 | 1.70, 1.40 |
| model.rest_mv (staircase) / model.h_mv | 2.52 / 2.52 | 2.34 / 2.34 | 1.53 / 2.00 | 0.01 / 2.00 |
| model.vos_mv | -0.11 | 1.04 | 0.08 | -0.63 |
| model.response_ns (transistors) / model.ton_ns | 180 / 169 | 200 / 181 | 242 / 178 | 166 / 185 |
| model.cross_rise_pc / cross_fall_pc (transistors) | 86.6 / 22.9 | 42.0 / 5.9 | 22.5 / 4.0 | 174 / 57.9 |
| model.tw_snk_us | 2.54 | 2.82 | 2.44 | 2.52 |

After a fall the model's own comparators already pass more charge than the transistors, so
tw_src stays at the 20 ns floor of its grid at every corner. n_snk sits at its floor of 1, the
slope factor's physical least, at slow_hot and fast_hot, and tt has 0.9 points of margin.
The model agrees within 15% into 600 pF only. Into 1000 pF it is within 3.6%, and into 30 pF it
does not settle like the
transistors: after an overshoot both model gates stay partly on and the output creeps for
microseconds. It is not meant for light loads. The bench took 61 to 68 s a corner in the CI run.

## Tools

The project needs ngspice with the kit's OSDI models, OpenVAF for the buffer's model, the IHP
SG13G2 kit under `$PDK_ROOT`, KLayout's Python (`$PYTHON_EXE`) for the kit's PCells, Python 3
with NumPy, pytest and gdstk, Icarus Verilog, Yosys with its slang frontend, the OpenROAD flow
scripts under `$FLOW_HOME`, and
`signoff`, the sign-off command installed on the design machines. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make tables` | gm/ID, ID/W, fT, gds and output-gate delay tables into build/tables |
| `make decks` | rewrites the staircase decks benches/iq.sp and benches/track.sp, and runs/bands_n.sp, runs/bands_p.sp, runs/kicks_n.sp, runs/kicks_p.sp and runs/branch_current.sp |
| `make layout` | draws the buffer into build/gds/wisp_column.gds |
| `make logic` | synthesises pol_seq into build/logic, as Verilog and as an ngspice subcircuit |
| `make seq_bench`, `make seq_reset` | the sequencer's testbench and reset test in Icarus, RTL and gate level |
| `make seq_flow` | pol_seq through the stock OpenROAD flow into build/flow, then the kit's DRC |
| `make model` | compiles the Verilog-A model into build/model/wc_model.osdi |
| `make rules` | measures LU.b and the wide-line spaces on that GDS |
| `make plots` | reruns the datasheet's curves with signoff sim into doc/*.png and runs/datasheet.csv, and redraws doc/layout.png |
| `make demo` | settling time and line error into 600 pF at typical |
| `make test` | the rule script, the model, pytest, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make sweeps` | RC and IREF sweep and output device sweep, on the schematic, into runs/ |
| `make loads` | steps at 1 to 30 pF at every corner, each 30 pF step with IREF at 1 and 2 uA, and GP and GN through those steps, into runs/ |
| `make study` | the light-load redesign's attempts (runs/study/*.patch) beside today's buffer on the schematic, bare, with the drawing's wiring and with 12 fF on each gate node, and the mirror units alone, into runs/ |
| `make switch` | 20 mV steps through the pair's switch into 30 pF and 600 pF at every corner, into runs/switch_steps.csv (not recorded yet) |
| `make crossings` | line, comparator, steps, park, pair_control and pair_reset at the crossings of the operating range, and the tracking staircase into 30 pF at every crossing of supply and temperature with tt, ss and ff devices, into runs/ |
| `make bands` | tracking through both hand-over bands in 10 mV stairs into 30 pF at every corner and at ff and -20 C at both supplies, extracted layout, into runs/bands.csv (about 10 minutes) |
| `make kicks` | steps from 0.1 V and VDD - 0.1 V onto each level of both hand-over bands in 5 mV, into 30 pF at a 1 ns step, at every crossing of supply and temperature with tt, ss and ff devices, into runs/kicks.csv (about 20 minutes a chunk of ten levels, 19 chunks a crossing); KICKS_OPTIONS narrows it (`python3 runs/kicks.py -h`) |
| `make branch_current` | supply current by branch on every stair of the iq staircase at tt, schematic, into runs/branch_current.csv (about 10 s) |
| `make times` | wall time of each bench run of the last whole signoff run, to runs/bench_times.csv |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Recorded runs

| file | made by | contents |
|---|---|---|
| runs/stable_load.csv | `make loads` | steps bench at 1, 3, 10, 20 and 30 pF at every corner, extracted layout |
| runs/overshoot_steps.csv | `make loads` | overshoot, peak within 2 us and drift from 2 us on of each 20 mV step into 30 pF, per level, direction, corner and IREF, extracted layout |
| runs/gate_return.csv | `make loads` | GP's and GN's rest level and return times after each of those steps (runs/gate_steps.sp), extracted layout |
| runs/gate_leakage.csv | `make loads` | rest margin and leakage at GP and GN after each of those steps (runs/gate_rest.sp), schematic |
| runs/redesign_study.csv | `make study` | overshoot, tracking, line, settling, iq, window spread and device area of today's buffer and the three attempts of the light-load redesign, schematic |
| runs/redesign_steps.csv | `make study` | each 20 mV step into 30 pF of the same runs, with its peak and drift |
| runs/mirror_units.csv | `make study` (sizing/mirror.py) | ratio spread and bandwidth of the bottom mirror alone for units with and without rhigh degeneration, slow_cold |
| runs/crossings.csv | `make crossings` | every printed row at slow_cold, fast_cold, fast_hot_low, slow_bcs, fast_wcs and slow_cold_high |
| runs/crossings_track.csv | `make crossings` | the tracking row into 30 pF at 3.0 V and 3.6 V, -20 C and 85 C, with tt, ss and ff devices and tt alone, extracted layout |
| runs/bands.csv | `make bands` | settled error and peak-to-peak over the last 1 us of every 10 mV stair from 0.40 V to 1.00 V and from VDD - 1.40 V to VDD - 0.60 V, up and down, at every corner and at ff and -20 C at both supplies, extracted layout |
| runs/kicks.csv | `make kicks` | settled error and peak-to-peak over the last 10 us of each 30 us hold after a step from 0.1 V and from VDD - 0.1 V onto each level of the hand-over bands, 5 mV apart, extracted layout; the crossings and chunks run are named in its header |
| runs/kicks_crossings.csv | `make kicks` with KICKS_OPTIONS `--work build/kicks_crossings --out runs/kicks_crossings.csv --runs ...` | the same for the chunks named in its header: at each of the other twelve crossings the ten P-band levels around the middle of its own hand-over, and at fast_cold ten levels of the N band, extracted layout |
| runs/branch_current.csv | `make branch_current` | current of each bias, tail, fold, mirror, clamp and output branch on every settled stair of the iq staircase at tt, with the supply current and what the VDD-side and VSS-side sums leave of it, schematic |
| runs/output_sizing.csv | `make sweeps` | M23 width against slow_hot settling and 30 pF overshoot, schematic |
| runs/rc_damping.csv | `make sweeps` | RC against 30 pF overshoot and slow_hot settling, IREF at 0.5 uA, schematic of the first circuit |
| runs/datasheet.csv | `make plots` | the values behind the datasheet's curves: settled tracking error and supply current per stair, worst overshoot and ringing per load and corner |
| runs/bench_times.csv | `make times` | wall time of every bench run of the last whole signoff run |
| runs/ci_time.md | by hand | wall time of the whole CI run on a clean clone |

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written subcircuit a block |
| benches/ | ngspice decks, the DAC tap and the IREF source |
| measure/ | settling time, settled levels and step measurements read by the benches |
| model/ | the Verilog-A model, its fits and the model bench |
| layout/ | the gdstk layout script, the PCell helper, the picture and the rule script |
| sizing/ | the table sweeps |
| signoff/ | configurations, the locked limits' copies and the pending list |
| rtl/ | the sequencer's SystemVerilog |
| tb/ | the sequencer's testbench, its reset test and the pair's behavioural model |
| flow/ | synthesis, the netlist converter and the OpenROAD flow script with its configuration |
| tests/ | pytest for measure/, the rule script and the flow scripts, test cases and the planted faults |
| runs/ | recorded sweeps, their scripts and the decks and configurations that only they run |
| doc/ | design review and the layout picture |
| notes/ | design failures, with cause and fix |
