# Overshoot into 30 pF: three recorded attempts

The overshoot row asks at most 20% on 20 mV steps at 0.1 V, VDD/2 and VDD - 0.1 V into 30 pF and
1000 pF at every corner. 1000 pF passes with less than 0.2%. 30 pF does not.

## Analysis

Near rest the loop is two integrators (the gate nodes and the load) with one zero at
RC CL / (1 + m). A small step overshoots by about e* = n UT C_G / (g RC CL / (1 + m)), where g is
the transconductance that drives one gate and C_G that gate's capacitance. The same time constant
at 600 pF sets the final approach of a full-swing step, so RC CL / (1 + m) can only grow by giving
up settling time, and the remaining levers are g (tail current, bounded by the 8 uA quiescent
limit) and the phase lag of the mirror, whose size is bounded by the comparator window's matching.

## Attempts

Each attempt is the steps bench into 30 pF, worst of the six small steps.

| attempt | change | tt | fast_hot | other cost |
|---|---|---|---|---|
| 1 | small cascodes, outputs halved, tails doubled, RC 8 kohm, mirror 24 um by 6 um | 86.5% | not run | none |
| 2 | mirror at L = 1 um, RC 10 kohm (12 kohm) | 34.1% (27.9%) | 35.9% | window closes under mismatch; 12 kohm settles in 5.7 us at slow_hot |
| 3 | skew in the input halves (wider window), mirror at gm/ID 5 with L = 10 um, tail and fold clamps, RC 10 kohm | 51.3% | 71.3% | none; 12 kohm gives 43.9% at tt for 5.7 us at slow_hot |

Attempt 3 was the first circuit. The resized and drawn buffer that followed it (notes/window-spread.md)
changed the figures but not the picture.

## Every step

Each 20 mV step into 30 pF on the extracted layout was recorded in runs/overshoot_steps.csv by
`make loads` at commit f13c7aa (digest 2b7da7be4afd in that record's header), with the bottom
mirror at L = 10 um. The figures of this section are that record's; the file now holds the
buffer with the mirror at L = 8 um (notes/handover-limit-cycle.md). The overshoot is the
excursion beyond the mean of the last 0.5 us of the 26 us plateau, in % of the step, as the row
takes it. It is split in two:
- peak: the same excursion within 2 us of the DAC edge, in mV;
- drift: the final level minus the output 2 us after the edge, in mV, positive where the output
  still moves away from the level before the step.

A negative drift is a creep back towards the start level, which adds to the overshoot. A positive
drift is a late completion, which does not. The budgets of the light-load redesign are 16 %, a
2.2 mV peak and a 1 mV drift on every step.

IREF is 1 uA (the design) and 2 uA (every current doubled), set with `--at iref=2u`.
runs/light_load.py reads each run's deck for the value, and at 2 uA the supply current of the
initial operating point is 1.95 to 2.44 times that at 1 uA. The 1 uA overshoots are the ones
recorded at commit feb05c2.

| corner | step | 1 uA: % | peak mV | drift mV | 2 uA: % | peak mV | drift mV | what the records show at 1 uA |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1 V up | 26.2 | 5.24 | -0.50 | 27.0 | 5.40 | -4.47 | peak |
| tt | 0.1 V down | 30.6 | 6.13 | +0.17 | 0.1 | 0.00 | +1.98 | peak |
| tt | VDD/2 up | 5.4 | 1.09 | -0.95 | 6.6 | 1.33 | -1.22 | creep back while GN returns (8.9 us) |
| tt | VDD/2 down | 0.3 | 0.05 | -0.05 | 0.1 | 0.00 | +1.06 | none |
| tt | VDD - 0.1 V up | 43.6 | 8.71 | -0.04 | 23.2 | 4.63 | -0.55 | peak |
| tt | VDD - 0.1 V down | 21.4 | 4.28 | -1.05 | 0.0 | 0.00 | +0.04 | peak, GP fires back, creep back |
| slow_cold | 0.1 V up | 29.4 | 5.88 | 0.00 | 0.3 | 0.06 | -0.06 | peak |
| slow_cold | 0.1 V down | 43.3 | 8.65 | 0.00 | 0.2 | 0.04 | -0.04 | peak |
| slow_cold | VDD/2 up | 12.3 | 2.46 | 0.00 | 0.0 | 0.00 | 0.00 | peak |
| slow_cold | VDD/2 down | 20.0 | 4.00 | 0.00 | 0.0 | 0.00 | 0.00 | peak |
| slow_cold | VDD - 0.1 V up | 39.8 | 7.95 | 0.00 | 15.8 | 3.17 | -0.01 | peak |
| slow_cold | VDD - 0.1 V down | 45.4 | 9.07 | -0.01 | 0.0 | 0.00 | 0.00 | peak, GP fires back |
| slow_hot | 0.1 V up | 24.4 | 4.88 | -2.31 | 35.0 | 7.00 | -4.42 | peak, creep back while GN returns (8.6 us) |
| slow_hot | 0.1 V down | 11.5 | 2.30 | -0.02 | 0.7 | 0.00 | +2.88 | peak, GP fires back |
| slow_hot | VDD/2 up | 4.4 | 0.88 | -0.82 | 19.9 | 3.98 | -3.52 | small peak, creep back |
| slow_hot | VDD/2 down | 0.0 | 0.00 | +0.29 | 0.1 | 0.00 | +4.66 | none |
| slow_hot | VDD - 0.1 V up | 24.9 | 4.97 | -0.70 | 33.8 | 6.75 | -1.85 | peak, GN fires back |
| slow_hot | VDD - 0.1 V down | 0.9 | 0.19 | -0.18 | 0.0 | 0.00 | +0.52 | none |
| fast_hot | 0.1 V up | 51.8 | 10.37 | -0.10 | 19.3 | 3.86 | 0.00 | peak, GP back in 2.5 us |
| fast_hot | 0.1 V down | 14.4 | 2.88 | +0.75 | 22.3 | 4.47 | 0.00 | peak, creep away while GP returns (3.1 us) |
| fast_hot | VDD/2 up | 51.4 | 10.28 | -3.40 | 18.3 | 3.65 | 0.00 | peak, creep back while GP returns (8.5 us) |
| fast_hot | VDD/2 down | 0.1 | 0.00 | +1.09 | 13.7 | 2.73 | 0.00 | creep away while GP returns (5.1 us) |
| fast_hot | VDD - 0.1 V up | 70.6 | 14.12 | -1.42 | 17.6 | 3.53 | 0.00 | peak, GP back in 5.2 us |
| fast_hot | VDD - 0.1 V down | 28.4 | 5.69 | +1.96 | 13.8 | 2.77 | 0.00 | peak, creep away while GN returns (2.9 us) |

A peak is the transient of the loop, set within the first 2 us. A gate that fires back is
the other comparator turning its output stage on to catch the overshoot, more than 100 mV beyond
its rest 2 us after the edge. A creep is the output moving inside the comparator window while a
gate sits tens of millivolts off its rest, so that one output device conducts more or less than
its rest current for microseconds.

At 1 uA only 5 of the 24 steps meet all three budgets (tt and slow_hot mid-scale both ways, and
slow_hot VDD - 0.1 V down). 18 peaks exceed 2.2 mV and 6 drifts exceed 1 mV.

The earlier look at this buffer holds: at tt the step up at VDD - 0.1 V peaks 8.7 mV over its
final level and the step up at 0.1 V 5.2 mV (5.1 mV before), and at fast_hot the mid-scale step
up peaks 10.3 mV over and GP takes 8.5 us to come back. With IREF at 2 uA the worst step is 27.0 %
at tt and 22.3 % at fast_hot. At 0.1 V the 2 uA step up peaks 5.4 mV over within 2 us, and 4.5 mV
of that creeps back from 2 us to 26 us.

## Gate nodes

GP and GN are recorded through the same steps in runs/gate_return.csv (the deck runs/gate_steps.sp,
the steps bench's stimulus with GP and GN saved, on the extracted layout). A gate's return time
runs from the DAC edge until it stays within 20 mV of its own rest level, the mean of the last
0.5 us of the plateau. 20 mV is about half of n UT at 85 C, so an output device is then within a
factor of 1.7 of its rest current. The record also gives each gate's distance from its rest 2 us
after the edge.

A fixed level such as VDD - 0.5 V does not serve. In `make loads` at commit 6fd9217, which took
that time as well, GP was back above VDD - 0.5 V within 0.4 us after every step at fast_hot while
the output still crept, and at 2 uA GN rests above 0.5 V, where the time is not defined.

At fast_hot and 1 uA, in us, with the gate's distance from its rest at 2 us in mV:

| step | GP return | GP at 2 us | GN return | GN at 2 us |
|---|---|---|---|---|
| 0.1 V up | 2.5 | +45 | 0.8 | +1 |
| 0.1 V down | 3.1 | +61 | 0.7 | +7 |
| VDD/2 up | 8.5 | +88 | 3.6 | +36 |
| VDD/2 down | 5.1 | +56 | 0.5 | +10 |
| VDD - 0.1 V up | 5.2 | -75 | 3.5 | +12 |
| VDD - 0.1 V down | 4.0 | +56 | 2.9 | +82 |

GP rests 0.21 to 0.25 V below VDD there and GN 0.22 to 0.33 V above VSS. After the mid-scale step
up GP stays above its rest for 8.5 us, so M23 sources less than its rest current while M24 sinks
its own, and the output creeps 3.4 mV back.

The currents on each gate node at rest are in runs/gate_leakage.csv (the deck runs/gate_rest.sp).
They come from the schematic (`--schematic`), because signoff renumbers the devices of the
extracted netlist and device currents cannot be read there by name. Each current is the mean over
the last 0.5 us of the plateau after a step, signed towards the gate's rest rail (into GP, out of
GN), and counted as it acts through saturated branches: a current that leaves GP, FN2A or FP2A is
taken from GP, and one that leaves M19's input (FP1 or X) is copied to FP2A by M20a's share of the
mirror. The rest margin is the top minus bottom branch current (bottom minus top at GN) of an
open-loop copy in the same deck, with both inputs on the DAC level and both gates held at VDD/2,
and with the copy's own mirror leakage put back. The sg13_hv model has no gate current, so the
output devices' gates add nothing.

At fast_hot and 1 uA, in nA (the two steps at a level agree within 0.1 nA):

| level | GP margin | xc2 | xc1 via M20a | xmpg | cascodes and others | GP net | GN margin | xc3 | xc1 via M20b | GN net |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 V | 34.5 | -27.9 | +6.4 | +0.01 | 0.00 | 13.0 | 40.6 | +2.3 | -6.1 | 36.8 |
| VDD/2 | 63.3 | -37.4 | +8.7 | +0.01 | 0.00 | 34.7 | 65.7 | +0.4 | -7.8 | 58.3 |
| VDD - 0.1 V | 26.8 | -36.7 | +8.3 | +0.01 | 0.00 | -1.6 | 27.4 | +0.2 | -7.9 | 19.7 |

xmng adds 0.005 nA at GN and every junction of the cascodes and fold devices less than 0.002 nA.
The mid-scale margins match the 65 nA worked by hand. At VDD - 0.1 V the fold clamp xc2 takes
more from GP's bottom branch than the comparator's margin at zero input. GP still rests 0.23 V
below VDD there, so the loop must hold the input off centre in the window. At 1 uA xc2 draws up
to 0.9 nA at tt, 3.6 nA at slow_hot and under 0.01 nA at slow_cold.

## What the records show

- slow_cold: every step is a peak of 4.0 to 9.1 mV with no drift (under 0.01 mV), and both gates
  are back within 2.4 us. This is the mirror's delay, as the sensitivity runs on the block
  schematics found. Doubling IREF removes every peak but the step up at VDD - 0.1 V (3.2 mV).
- tt: the rail steps are peaks of 4.3 to 8.7 mV, where one input pair drives the fold alone. The
  mid-scale step up peaks only 1.1 mV, and its 5.4 % is the creep back while GN returns from
  45 mV above its rest. The step down at VDD - 0.1 V makes GP fire back (355 mV below its rest at
  2 us) and creeps back 1.05 mV.
- slow_hot: peaks of 4.9 and 5.0 mV on the rail steps up. At 0.1 V up GN is still 44 mV above its
  rest at 2 us and the output creeps 2.3 mV back over 8.6 us.
- fast_hot: the largest peaks (10.4, 10.3 and 14.1 mV on the three steps up) and every kind of
  creep. GP returns slowest (2.5 to 8.5 us), and the drift follows it: back 3.4 and 1.4 mV after
  the steps up at mid-scale and the top, away 0.75 to 2.0 mV after the steps down. At the top
  GP's net rest current is -1.6 nA.
- IREF 2 uA, tt to slow_hot: the steps down lose their peaks, but at tt and slow_hot the steps up
  keep or grow theirs, and the creep grows. At tt the 0.1 V step up creeps 4.5 mV back with GN
  49 mV above its rest at 2 us. At slow_hot the drift is 1.9 to 4.7 mV at each level, with gate
  returns of up to 14 us. xc2 then draws 14 to 23 nA at tt and 39 to 56 nA at slow_hot against GP
  margins of 52 to 121 nA.
- IREF 2 uA, fast_hot: both output stages conduct at rest. GP sits 0.46 to 0.85 V below VDD and GN
  0.47 to 0.65 V above VSS, xc2 draws 228 to 273 nA against GP margins of 52 to 124 nA, and the
  supply at the initial operating point is 14.7 uA against 6.0 uA at 1 uA. Every step is then a
  peak of 2.7 to 4.5 mV with no drift. The 22.3 % there is the overshoot of a buffer that rests in
  class AB, and no measure of the class-B rest.

At 2 uA 7 of the 24 steps meet all three budgets.

## Still open

The per-step record is the baseline of the light-load redesign. Its peaks follow the mirror's
delay at tt and slow_cold and the single live pair at the rails. Its drift follows GP and GN at
fast_hot and slow_hot, and at fast_hot the fold clamps' leakage is comparable to the rest margin.

The redesign made three more recorded attempts (notes/light-load-redesign.md). The best, a
degenerated mirror with a boost pair near VDD, meets the row on the bare schematic but
overshoots 32.5 % at slow_cold and 21.2 % at fast_hot with this drawing's wiring, so the drawn
buffer and these figures stand and the row stays pending.
