# wisp-column datasheet

wisp-column is a unity-gain, rail-to-rail class-B column buffer for LCD source drivers, built on
the 3.3 V sg13_hv devices of IHP SG13G2. It takes a resistor-string DAC tap at its input and
drives one panel column. Two complementary input pairs fold into a current-summing stage whose
split halves are skewed, so they act as two comparators and hold both push-pull output stages
off while the output sits at its input level. The buffer then draws about 6 uA, its reference
included. A step wakes one output stage fully, and an rsil resistor of 10 kohm between the
first-stage output VOUT1 and the column output VOUT damps the loop together with the column
capacitance. There is no Miller capacitor and no trim.

The polarity-switched pair wisp_pair puts two buffers, four transmission gates and the
sequencer pol_seq together for dot-inversion drive of two columns.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| IREF | in | 1 uA into the pin, from VDD | bias current; counted in the supply current |
| VIN | in | 0 V to VDD | DAC tap, 10 kohm source |
| VOUT | out | 0.05 V to VDD - 0.05 V | column |
| EN | in | 3.3 V logic | high to operate, low to park |

## Operating range

| quantity | range |
|---|---|
| supply VDD | 3.0 to 3.6 V |
| temperature | -20 to 85 C |
| column load | 30 pF to 1000 pF, 600 pF nominal |
| input level | 0 V to VDD; tracking is specified from 0.05 V to VDD - 0.05 V |
| IREF | 1 uA |

The minimum stable load is 30 pF. Into 30 pF the tracking staircase settles within 4.6 mV at
every crossing of 3.0 and 3.6 V, -20 and 85 C and tt, ss and ff devices
(runs/crossings_track.csv, `make crossings`), both hand-over bands hold no limit cycle in 10 mV
stairs at the four corners below and at ff and -20 C (runs/bands.csv, `make bands`), and steps
from 0.1 V and from VDD - 0.1 V onto every level of both hand-over bands, 5 mV apart, rest
within 4.2 mV at ff, bcs passives, -20 C and 3.0 V (runs/kicks.csv, `make kicks`; at the other
crossings only part of the bands has run, see README.md), all on the extracted layout. A 10 pF
load holds a limit cycle of 1.9 to 2.7 V at every corner (runs/stable_load.csv, `make loads`).
20 pF rests after the steps bench's steps at the four corners, but it has not been run through
the bands, the large steps or the crossings, so it is not specified. A buffer that must sit on
a lighter node, such as the pair's buffers while their switches are open, has to be parked.

## Modes

| EN | mode | output | supply current |
|---|---|---|---|
| high | operate | follows VIN | 5.9 uA at tt |
| low | park | floating, both output stages off, input tails open | 4.0 uA at tt |

When EN rises the buffer takes over its column at the previous line's level and settles to the
new one within the settling limit (park_settle).

## Results

Every figure below is judged by `signoff`, whose last line decides sign-off. The buffer's rows
are taken on the extracted layout of the drawn buffer (Magic, capacitance only) with nominal
devices unless sampled, the model's rows on the model fitted at the same corner, and the
comparator window, a design aid, open loop on the block schematics. Corners are tt (3.3 V,
27 C), slow_cold (ss, 3.0 V, -20 C, wcs passives), slow_hot (ss, 3.0 V, 85 C, wcs) and fast_hot
(ff, 3.6 V, 85 C, bcs).

The figures come from the whole `signoff run signoff/wisp_column.toml` in the CI run on a clean
clone recorded in runs/ci_time.md. Its spec check passed 36 of 39 items, and only the three
unmet rows below failed. The
pair, whose blocks are not drawn, runs both buffers as the extracted layout and its own blocks
and pol_seq's cells as schematics.

| row | figure | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|
| function_tt, 30 / 600 pF | line.err_mv | 6.5 mV | extracted | 4.47 / 4.58 | | | | met |
| function, 30 pF | line.err_mv | 6.5 mV | extracted | 4.47 | 4.18 | 4.62 | 2.52 | met |
| function, 600 pF | line.err_mv | 6.5 mV | extracted | 4.58 | 4.19 | 5.42 | 3.36 | met |
| iq | iq.max_ua | 8 uA | extracted | 5.91 | | | | met |
| iq_stretch | iq.max_ua | 4 uA | extracted | 5.91 | | | | missed (stretch) |
| settle, 600 pF | settle.t_us | 6 us | extracted | 3.77 | 3.57 | 4.88 | 4.10 | met |
| settle_stretch, 600 pF | settle.t_us | 3 us | extracted | 3.77 | | | | missed (stretch) |
| tracking | track.err_mv | 6.5 mV | extracted | 4.17 | 4.27 | 4.57 | 2.72 | met |
| offset, 30 samples | offset.abs_mv, mean + 3 sigma | 20 mV | extracted | 10.7 | | | | met |
| overshoot, 30 pF | steps.overshoot_pct | 20 % | extracted | 32.5 | 32.3 | 17.2 | 61.2 | missed, pending |
| overshoot, 1000 pF | steps.overshoot_pct | 20 % | extracted | 0.01 | 0.00 | 0.02 | 0.10 | met |
| stability, 30 pF | steps.ring_mv | 2 mV | extracted | 0.33 | 0.00 | 0.82 | 0.00 | met |
| stability, 1000 pF | steps.ring_mv | 2 mV | extracted | 0.07 | 0.00 | 0.20 | 1.11 | met |
| model_agreement, 600 pF | model.agree_pct | 15 % | model and extracted | 14.1 | 2.15 | 10.3 | 9.77 | met |
| model_settle, 600 pF | model.settle_us | 6 us | model | 2.05 | 2.52 | 3.11 | 2.00 | met |
| pair_function, 600 pF | pair.err_mv | 6.5 mV | pair, buffers extracted | 4.82 | 4.50 | 6.00 | 4.72 | met |

Rows of the project, judged in the same run:

| row | figure | limit | view | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|
| offset_rest, 30 samples | offset.rest_ua, every sample | 8 uA | extracted | 6.04 | | | | met |
| window_spread_low, 30 samples | sigma/mean of the window at 0.1 V | 0.2 | schematic | 0.286 | 0.320 | 0.242 | 0.258 | missed, pending |
| window_spread_mid, 30 samples | same at VDD/2 | 0.2 | schematic | 0.166 | 0.184 | 0.140 | 0.150 | met |
| window_spread_top, 30 samples | same at VDD - 0.1 V | 0.2 | schematic | 0.249 | 0.274 | 0.212 | 0.236 | missed, pending |
| powerup_level, 30 / 600 pF | powerup.err_mv | 6 mV | extracted | 0.06 / 4.57 | 0.04 / 4.20 | 1.11 / 5.15 | 2.52 / 2.52 | met |
| powerup_iq, 30 / 600 pF | powerup.iq_ua | 8 uA | extracted | 5.85 / 5.90 | 5.74 / 5.79 | 5.80 / 5.84 | 6.01 / 6.01 | met |
| powerup_hold_peak, 30 / 600 pF | powerup_hold.own_peak_ua | 16 uA | extracted | 5.90 / 5.90 | 5.80 / 5.80 | 5.84 / 5.84 | 6.02 / 6.01 | met |
| powerup_hold_supply, 30 / 600 pF | powerup_hold.hold_peak_ua | 16 uA | extracted | 5.69 / 6.20 | 5.56 / 6.07 | 5.67 / 6.19 | 5.77 / 6.28 | met |
| powerup_hold_level, 30 / 600 pF | powerup_hold.err_mv | 6 mV | extracted | 4.31 / 4.57 | 3.94 / 4.20 | 4.69 / 5.15 | 2.52 / 2.52 | met |
| powerup_hold_iq, 30 / 600 pF | powerup_hold.iq_ua | 8 uA | extracted | 5.90 / 5.90 | 5.79 / 5.79 | 5.83 / 5.84 | 6.01 / 6.01 | met |
| park_hold | park.pp_mv | 2 mV | extracted | 0.16 | 0.14 | 0.16 | 0.46 | met |
| park_iq | park.iq_ua | 8 uA | extracted | 3.99 | 3.94 | 3.99 | 4.07 | met |
| park_settle, 600 pF | park.t_us | 6 us | extracted | 2.98 | 3.87 | 4.97 | 2.77 | met |

The settle bench steps between 0.1 V and VDD - 0.1 V both ways, between mid-scale and either
end, and to 0.5, 1.0, 1.5, 2.0, 2.2, 2.5 V and VDD - 0.6 V from each end, 34 edges in all. The
slowest edge rises from 0.1 V to 2.2 V at tt (3.77 us) and to 2.0 V at slow_cold and slow_hot
(3.57 and 4.88 us), and falls from VDD - 0.1 V to 1.5 V at fast_hot (4.10 us). The bench prints
its levels as settle.worst_from_v and settle.worst_to_v.

In the slow power-up (1.8 V/ms, 0.5 ms at 1.8 V) the output wakes at about 1 V of VDD at tt and
charges the column to the tap, which draws up to 15.2 uA from VDD into 600 pF at tt and 17.4 uA
at slow_cold. Less that charge the supply peaks at 5.8 to 6.0 uA, within 2 nA of its settled
value, and during the hold it stays at 5.6 to 6.3 uA.

Unmet rows:
- The 30 pF overshoot misses the specification's 20 % at tt, slow_cold and fast_hot (32.5 %,
  32.3 % and 61.2 %) and meets it at slow_hot (17.2 %). The loop is underdamped at light loads
  because RC is chosen for 600 pF settling (notes/handover-limit-cycle.md), and the figures at
  other loads are in doc/overshoot_load.png. Three recorded attempts of a light-load redesign met
  the row on the bare schematic but not with the drawing's wiring (notes/light-load-redesign.md).
- The comparator window's spread at 0.1 V and VDD - 0.1 V exceeds the project's 0.2 at every
  corner (up to 0.320 at slow_cold in 30 samples). In 300 samples at slow_cold the window stays
  open by 3.3 sigma at 0.1 V and 3.4 sigma at VDD - 0.1 V, and one sample's window is closed at
  0.1 V, so a few columns in a large panel rest with both output stages on.
- The stretch goals (4 uA, 3 us) are missed: 5.91 uA and 3.77 us at tt.

## Curves

![Full-swing steps into 600 pF](settle_600p.png)

Full-swing steps between 0.1 V and VDD - 0.1 V into 600 pF at tt, the extracted buffer with the
model fitted at tt drawn over it. Both traces come from `signoff sim signoff/wisp_column.toml model --corner tt`, run by `make plots`; the curves below come from the same generator (doc/plots.py) through signoff sim of the track, iq and steps benches.

![Tracking error](tracking.png)

Output minus input on the settled stairs of the track bench (0.05 V to VDD - 0.05 V, up and down,
30 pF), every corner, extracted layout.

![Supply current](iq_staircase.png)

Settled supply current, IREF included, on each stair of the iq bench at tt, extracted layout.
The current stays between 5.7 and 5.9 uA over the whole input range in both directions.

![Overshoot against load](overshoot_load.png)

Worst overshoot of the 20 mV steps of the steps bench against the column load at every corner,
extracted layout. A cross marks a load that holds a limit cycle (ringing over 2 mV from 15 us to
25 us after a step). The values are in runs/datasheet.csv.

## Model

model/wc_model.va is a Verilog-A model of the buffer for OpenVAF with the pins VDD, VSS, VIN and
VOUT. The first stage drives an internal VOUT1, which reaches VOUT through RC and is fed back,
and m times its current goes straight into VOUT. Each stage's current is limited and rolls off
in triode near the rails. Each output gate is a state pulled on by its comparator beyond plus or
minus h around the input plus vos, and a window state per side stands for the cross-conduction
after a slew. The model bench fits it at each corner to block simulations of the extracted
buffer and then compares both on full-swing steps into 600 pF, which the fit never sees.

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| model.agree_pct, worse edge (%) | 14.1 | 2.15 | 10.3 | 9.77 |
| model rise / fall (us) | 2.05 / 2.03 | 2.52 / 2.16 | 3.11 / 2.90 | 1.90 / 2.00 |
| extracted buffer rise / fall (us) | 2.13 / 1.78 | 2.47 / 2.19 | 2.92 / 3.23 | 1.77 / 1.82 |
| model.agree_1000p_pct (fitted through n_src, n_snk) | 1.65 | 0.86 | 3.09 | 3.55 |
| model.agree_30p_pct | 494 | 42.0 | 353 | 104 |
| rc (kohm) | 9.60 | 9.34 | 12.9 | 9.78 |
| isrc, isnk (mA) | 0.238, 0.262 | 0.175, 0.210 | 0.149, 0.181 | 0.306, 0.309 |
| h, vos (mV) | 2.52, -0.11 | 2.34, 1.04 | 2.00, 0.08 | 2.00, -0.63 |
| ton (ns) | 169 | 181 | 178 | 185 |
| n_src, n_snk | 2.0, 1.4 | 1.2, 1.4 | 1.2, 1.0 | 2.2, 1.0 |

The model agrees within 15 % into 600 pF only. The slope factors of its two comparators, n_src
and n_snk, are fitted together to the full-swing settling into 1000 pF, which it then meets
within 3.6 %, and into 30 pF it misses by 42 to 494 %, so it must not be used for light loads. Its three fixed
constants (return to rest, triode floor and 0.2 pF on VOUT1) were chosen while the model was
developed against the same 600 pF comparison, so the agreement figure is not fully
out-of-sample. At tt it has 0.9 points of margin, its fall 14.1 % slow. The planted circuit fault that draws RC
ten times too long is not caught yet: that buffer holds a limit cycle on the 30 pF steps that
fit t_on, so the model bench stops at tt, slow_hot and fast_hot instead of printing a failing
figure.

## Area and layout

![Layout](layout.png)

The drawn buffer takes 2,994.9 um2 (89.64 by 33.41 um), within its 3,000 um2 budget. The
28-finger N pair row and the fold source row set its width, and every space between rows is at
the kit's minimum (notes/area-redraw.md). It passes the kit's DRC and LVS in
`signoff run signoff/wisp_column_drawn.toml` in the same CI run, and its wiring adds 447 fF.

## Polarity-switched pair

wisp_pair drives two columns for dot inversion. One buffer follows the positive DAC tap and one
the negative tap, and four sg13_hv transmission gates route them to COL_ODD and COL_EVEN,
straight while POL is low and crossed while it is high. The sequencer pol_seq runs on the kit's
standard cells at 1.2 V. Only its EN and POL cross to 3.3 V through level shifters, and both
paths are decoded from the one shifted POL, so they exclude each other by construction.

| pin | direction | level | use |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | buffers, switches, shifters, decode |
| VDDC | supply | 1.08 to 1.32 V | pol_seq and the shifters' inputs |
| IREFP, IREFN | in | 1 uA into each pin, from VDD | bias of each buffer |
| VINP | in | VDD/2 to VDD - 0.1 V | positive DAC tap |
| VINN | in | 0.1 V to VDD/2 | negative DAC tap |
| COL_ODD, COL_EVEN | out | the taps' levels | columns, 600 pF each |
| CLK | in | 1.2 V logic | line clock, 5 MHz tested |
| RST_N | in | 1.2 V logic | asynchronous reset, low parks both buffers |
| LD | in | 1.2 V logic | line strobe, synchronous to CLK |
| POL | in | 1.2 V logic | polarity of the next line |

A strobe sampled at clock edge k drops EN at k. pol_seq takes POL at k + 1 and raises EN at
k + 2, so both paths are open for two cycles (400 ns at 5 MHz) and POL never changes within a
cycle of an EN edge. The pair's rows hold for lines of 10 us. A strobe inside the dead time restarts it. While EN is low the buffers are
parked, since a buffer left active on the 1 pF of an open switch oscillates. Each buffer output
carries a 3 pF MIM capacitor that holds the parked output against the output devices' leakage
while reset holds. A detector of VDDC on VDD keeps EN low and the shifters' outputs clamped until
VDDC reaches 0.73 to 0.92 V, so VDD may come up first.

The pair is not drawn. Its benches run both buffers as the extracted layout and the rest as
schematics with 1 pF of estimated routing on each buffer output, pol_seq as the kit's cells from
its synthesised netlist. The two hold capacitors alone take about 4,000 um2.

| row | figure | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| pair_function, 600 pF | pair.err_mv | 6.5 mV | 4.82 | 4.52 | 6.02 | 4.75 | met |
| pair_dead_swing | pair.dead_pp_mv, each buffer output over a dead time | 100 mV | 9.85 | 7.94 | 8.10 | 12.3 | met |
| pair_dead_charge | pair.dead_charge_pc, from VDD over a dead time | 6.4 pC | 4.02 | 3.86 | 3.93 | 4.23 | met |
| pair_powerup_switch | pair_powerup.switch_ua, through the switches, VDDC at 0 | 1 uA | 0.00 | 0.00 | 0.00 | 0.00 | met |
| pair_powerup_core_off | pair_powerup.iq_core_off_ua, VDD up, VDDC at 0 | 16 uA | 7.98 | 7.89 | 7.97 | 8.14 | met |
| pair_powerup_iq | pair_powerup.iq_ua, after VDDC is valid | 16 uA | 12.5 | 11.8 | 12.0 | 14.1 | met |
| pair_powerup_level | pair_powerup.err_mv, after the first strobe | 6.5 mV | 4.63 | 4.50 | 5.17 | 2.55 | met |
| pair_reset_ring | pair_reset.ring_mv, 15 us to 25 us after a DAC step in reset | 2 mV | 0.52 | 0.44 | 0.43 | 1.51 | met |
| pair_reset_iq | pair_reset.iq_ua, the same window | 16 uA | 8.70 | 8.28 | 8.42 | 10.2 | met |
| pair_control_delay | pair_control.delay_ns, EN or POL to the gate drives | 50 ns | 2.32 | 2.45 | 3.28 | 2.33 | met |
| pair_control_static | pair_control.static_ua, shifters, decode and detector | 0.5 uA | 0.032 | 0.006 | 0.016 | 0.078 | met |

The sequencer's logic rows come from the same run, at tt, since a logic simulation has no
process corner and the flow times its slow and fast corners itself:

| row | figure | limit | value | status |
|---|---|---|---|---|
| logic_bench | seq_bench.failures, RTL and gate level | 0 | 0 and 0 | met |
| logic_reset | seq_reset.unknown_outputs, RTL and gate level | 0 | 0 and 0 | met |
| flow_setup_slack | seq_flow.setup_slack_ns, worst of slow and fast | 0 ns | 158.2 | met |
| flow_hold_slack | seq_flow.hold_slack_ns, worst of slow and fast | 0 ns | 0.121 | met |
| flow_violations | seq_flow.violations, routing, antenna and the kit's DRC | 0 | 0 | met |

The routed pol_seq has 20 cells (11 logic cells, 3 clock buffers, 5 port buffers and one hold
delay cell). The kit's DRC runs on it without its density rules, which belong to the whole chip.
