# Limit cycle at 2.65 V from the P tail node

## What failed

The tracking staircase into 30 pF found a limit cycle of 0.4 to 0.8 V peak-to-peak at 2.65 V,
where the P pair runs out of headroom. Levels 0.2 V on either side were clean.

## Cause

As the P pair turns off, its tail node TP charges towards VDD. It carries the source capacitance
of 50 um2 input devices and M10's drain. When the output swings down, the pair turns on again and
that charge is dumped into FP1 and the fold nodes, which rose to 3 V and took several hundred
nanoseconds to come back, enough delay to sustain the cycle.

## Fix

M10s, a PMOS from TP to VSS with its gate at VCP, takes the tail current once TP rises to about
VDD - 0.15 V, so the node can no longer store charge. It draws no extra current, because it only
diverts the tail. A matching NMOS clamp on TN (gate at VCN, then at IREF) was tried and made
things worse, with a 1.4 V limit cycle near 1 V, so the N side has none.
