# Limit cycle at 0.6 V at slow_cold from fold node overflow

## What failed

At slow_cold into 30 pF, the down staircase oscillated at 0.59 V with 0.75 V peak-to-peak.

## Cause

When the P pair is driven hard towards its INP side, M8a delivers up to 1.1 uA into FP2A while
M20a sinks only about 0.25 uA. The node then rises to the P tail node (1.5 to 1.8 V) and must be
pulled back by that small current, which took long enough to keep the loop cycling.

## Fix

Diode-connected NMOS clamps (1 um by 2 um) on FP1, FP2A and FP2B stop the nodes near 0.8 V. At the
0.4 V rest level they draw under 1 nA at tt and up to 40 nA at fast_hot. The comparator window
moves by less than 0.2 mV (9.36 mV with and without them at 0.1 V and tt, 10.7 against 10.6 mV
at fast_hot). A P tail of 1 uA also removed the cycle, but raised overshoot at 0.1 V from
28% to 54%.
