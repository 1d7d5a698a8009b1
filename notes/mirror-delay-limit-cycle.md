# A slower mirror gave a limit cycle where the P pair hands over

## What failed

With the mirror M19/M20 at L = 14 um (twice the area, for the window's spread) and the input
fingers widened to 2.16 um and 1.54 um for the layout, the tracking staircase at slow_cold held
a 300 mV cycle at 3.2 MHz on the 2.04 V stair, up and down. With the narrower fingers the same
mirror passed, and at L = 17 um it failed at slow_cold with the narrow fingers too.

## Cause

At 2.04 V and slow_cold the P pair is running out of headroom and its tail clamp M10s takes the
tail current over a range of about 100 mV, so every swing of VOUT1 turns the P pair on and off.
Each time, the P current steps into FP1, which rises to its 0.8 V clamp until the mirror gate X
catches up. X carries the gate capacitance of the whole mirror, so its pole fell from about
10 MHz to 5 MHz with twice the area, and the loop no longer damped the handover.

## Fix

The mirror went back to L = 10 um (2 um and 1 um wide). Tracking at slow_cold is 3.9 mV with the
wide fingers, and the mirror is left as the largest share of the window's spread at 0.1 V.
