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

Overshoot in % of each 20 mV step into 30 pF on the extracted layout, from runs/overshoot_steps.csv
(`make loads` at commit feb05c2). Only the N pair drives the gates at VDD - 0.1 V, only the P
pair at 0.1 V.

| corner | 0.1 V up | 0.1 V down | VDD/2 up | VDD/2 down | VDD - 0.1 V up | VDD - 0.1 V down |
|---|---|---|---|---|---|---|
| tt | 26.2 | 30.6 | 5.4 | 0.3 | 43.6 | 21.4 |
| slow_cold | 29.4 | 43.3 | 12.3 | 20.0 | 39.8 | 45.4 |
| slow_hot | 24.4 | 11.5 | 4.4 | 0.0 | 24.9 | 0.9 |
| fast_hot | 51.8 | 14.4 | 51.4 | 0.1 | 70.6 | 28.4 |

The worst step is the step up at VDD - 0.1 V at tt, slow_hot and fast_hot, and the step down
there at slow_cold. The first circuit's record named the step down at tt, which its own
schematic put at 32.4 % against 51.3 % for the step up.

The same runs give the smallest stable load (ring at most 2 mV from 15 us to 25 us after each
step, runs/stable_load.csv): 20 pF at tt, slow_hot and fast_hot and 30 pF at slow_cold, where
20 pF rings 408 mV. 1, 3 and 10 pF oscillate at every corner, which the park input covers for
the polarity pair's dead time.

## Still open

A tail-current switch that hands the idle pair's tail to the live pair near each rail would
double g there, but the fold sources must then carry the larger tail, which costs quiescent
current. The runs are recorded in runs/rc_damping.csv.
