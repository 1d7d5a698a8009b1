# wisp-column

wisp-column is a rail-to-rail class-B column buffer for the display driver of a microcontroller,
built on the 3.3 V sg13_hv devices of IHP SG13G2. Every panel column has one, so it idles at a
few microamps and still settles a full-swing step into 600 pF within 6 us. Embedded comparators
in the current-summing stage keep both push-pull output stages off at rest, and an rsil resistor
between the two output nodes compensates the loop together with the column load. There is no
Miller capacitor and no trim.

The buffer is a first cut on the schematic. It is not drawn yet, and the Verilog-A model, the
polarity-switched pair and its sequencer are still to come (see `signoff/pending`).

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
                |        +-------------+     | mirror      |     +----+-----+    |
                |                            +-------------+          |          |
                +-----------------------------------------------------|----------+
                                                                 VOUT |
                                                                column load
```

| cell | contents | ports |
|---|---|---|
| wc_bias | reference diode M1, P diode M3, cascode biases | IREF VBP VCN VCP VDD VSS |
| wc_inpair | N pair M5 to M7, P pair M8 to M10, P tail clamp | INP INN VBN VBP VCP FN1 FN2A FN2B FP1 FP2A FP2B VDD VSS |
| wc_sum | sources M11/M12, cascodes M13 to M18, mirror M19/M20, fold node clamps | FN1 FN2A FN2B FP1 FP2A FP2B VBP VCP VCN GP GN VDD VSS |
| wc_out | first stage M21/M22, second stage M23/M24 (m = 8), RC 10 kohm | GP GN VOUT1 VOUT VDD VSS |
| wc_wires | estimated wire capacitance on the top-level nets, schematic runs only | VIN VOUT1 GP GN FN1 FN2A FN2B FP1 FP2A FP2B VSS |
| wisp_column | the blocks above | VDD VSS IREF VIN VOUT |

Each comparator path has its own fold node, so the split nodes FN2A/FN2B and FP2A/FP2B appear
as ports. The skew that keeps both output stages off at rest sits in the split input halves
(M6a/M6b are 35 and 45 units of M7's 80, M8a/M8b are 43 and 37 of M9's 80), which gives a
window of about 9 mV at every input level. The reasons are in doc/design_review.rst and notes/.

IREF is a 1 uA current into the pin, fed from VDD, so quiescent current is the whole draw from
VDD including the reference.

## Results

Figures from the whole `signoff run signoff/wisp_column.toml` of 2026-12-24, on the schematic
with wc_wires, nominal devices unless sampled. Nothing is from an extracted layout or the model
yet. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss, 3.0 V, 85 C),
fast_hot (ff, 3.6 V, 85 C).

| row | figure | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| function_tt, 30 pF | line.err_mv | 6.5 mV | 4.04 | | | | met |
| function_tt, 600 pF | line.err_mv | 6.5 mV | 4.18 | | | | met |
| function, 30 pF | line.err_mv | 6.5 mV | 4.04 | 3.67 | 4.55 | 2.10 | met |
| function, 600 pF | line.err_mv | 6.5 mV | 4.18 | 3.96 | 4.70 | 2.09 | met |
| iq | iq.max_ua | 8 uA | 6.71 | | | | met |
| iq_stretch | iq.max_ua | 4 uA | 6.71 | | | | missed (stretch) |
| settle, 600 pF | settle.t_us | 6 us | 3.66 | 3.46 | 4.77 | 3.95 | met |
| settle_stretch | settle.t_us | 3 us | 3.66 | | | | missed (stretch) |
| tracking | track.err_mv | 6.5 mV | 3.90 | 3.72 | 3.54 | 2.17 | met |
| offset, 30 samples | offset.abs_mv, mean + 3 sigma | 20 mV | 9.29 | | | | met |
| overshoot, 30 pF | steps.overshoot_pct | 20 % | 51.3 | 51.2 | 42.6 | 71.3 | pending |
| overshoot, 1000 pF | steps.overshoot_pct | 20 % | 0.01 | 0.00 | 0.03 | 0.14 | met |
| stability, 30 pF | steps.ring_mv | 2 mV | 0.42 | 0.01 | 1.22 | 0.00 | met |
| stability, 1000 pF | steps.ring_mv | 2 mV | 0.12 | 0.01 | 0.32 | 1.48 | met |
| model_agreement | model.agree_pct | 15 % | | | | | pending, no model |
| model_settle | model.settle_us | 6 us | | | | | pending, no model |
| pair_function | pair.err_mv | 6.5 mV | | | | | pending, no pair |
| logic_bench, logic_reset, flow rows | | | | | | | pending, no sequencer |

The project adds its own rows. offset_rest holds the settled supply current of every offset
sample to 8 uA, so a buffer whose comparator window closes under mismatch fails (worst sample
6.82 uA). The window_spread rows hold the open-loop comparator window's sigma over mean to 0.2
in 30 samples. From `signoff sim signoff/wisp_column.toml comparator --corner tt --samples 30`
the spread is 0.27 at 0.1 V, 0.19 at mid-scale and 0.30 at VDD - 0.1 V, so the rail rows are
pending.

| comparator window, nominal devices | 0.1 V | VDD/2 | VDD - 0.1 V |
|---|---|---|---|
| tt (mV) | 9.36 | 8.86 | 8.15 |
| fast_hot (mV) | 10.7 | 10.3 | 9.46 |

Recorded runs outside CI are in runs/: `rc_damping.csv` (RC against overshoot at 30 pF,
settling at slow_hot, and IREF at 0.5 uA) and `bench_times.csv` (wall time of every bench run).

## Tools

The project needs ngspice with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the design
machines. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make tables` | gm/ID, ID/W, fT, gds and output-gate delay tables into build/tables |
| `make decks` | rewrites the staircase decks benches/iq.sp and benches/track.sp |
| `make demo` | settling time and line error into 600 pF at typical |
| `make test` | pytest, then `signoff run` on every configuration in signoff/ (the CI test command) |
| `make sweeps` | RC and IREF sweep, written to runs/rc_damping.csv (about 8 minutes) |
| `make times` | wall time of each bench run of the last whole signoff run, to runs/bench_times.csv |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one hand-written subcircuit a block |
| benches/ | ngspice decks, the DAC tap and the IREF source |
| measure/ | settling time, settled levels and step measurements read by the benches |
| sizing/ | the table sweeps |
| signoff/ | configuration, the locked limits' copy and the pending list |
| tests/ | pytest for measure/, test cases and the planted fault |
| runs/ | recorded sweeps and their scripts |
| doc/ | design review |
| notes/ | design failures, with cause and fix |
