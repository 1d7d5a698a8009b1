# A fast mirror closed the comparator window under mismatch

## What failed

Shrinking the bottom mirror M19/M20 to L = 1 um moved its pole from about 5 MHz to about 90 MHz
and cut overshoot into 30 pF from 87% to 34%. Under mismatch, though, the offset run found
samples at 146 mV with 3.5 mA of rest current: the window had closed and both output stages were
on.

## Cause

The window is the difference between two comparator thresholds, and the split devices' mismatch
moves each of them. With the skew in the fold sources (one unit of 48 each side) the window was
7 mV at the rails but only 3.7 mV at mid-scale, where both pairs drive. For M20a and M20b at
4 um2 and gm/ID 20 the kit's mismatch parameters give about 5% of current mismatch, larger than
the skew itself. Sampling one group of devices at a time showed the split input halves as the
largest part of the remaining spread.

## Fix

- The skew moved into the split input halves as a ratio of unit fingers, so the window is a fixed
  voltage (nUT ln of the ratio) of about 9 mV at every level instead of halving at mid-scale.
- The input devices doubled to 50 um2.
- The mirror runs at gm/ID 5 with L = 10 um (1 um and 2 um wide). For a given mismatch a lower
  gm/ID needs less area, so its pole is higher than that of the long, wide mirror it replaced.

The window spread is now 0.19 at mid-scale and 0.27 to 0.30 at the rails, still short of the 0.2
that the window_spread rows ask at the rails.
