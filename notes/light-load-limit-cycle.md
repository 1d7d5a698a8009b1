# Rail-to-rail limit cycle into 30 pF

## What failed

With RC at 5 kohm, 24 um cascodes in the summing stage and a 6 um long mirror, a full-swing step
into 30 pF left the output in a relaxation oscillation between the rails at about 2.5 MHz, with
300 to 500 uA of average supply current. The same steps into 600 pF settled at tt, slow_hot and fast_hot.

## Cause

Between the output stages' gates and the load there are two integrators, and the only lead is the
zero of RC with the load, at a time constant of RC CL / (1 + m). At 30 pF that was 17 ns, shorter
than the time the gates need to swing back through the dead region (an estimate of 50 ns, with 1 uA
of drive into 40 fF), so every reversal overran the target by volts.

## Fix

The cascodes were cut to 6 um by 0.5 um (same W/L, a tenth of the drain and overlap capacitance),
the output devices were halved, the summing currents and tails doubled, and RC raised to 10 kohm.
RC is bounded from above by 600 pF settling, which runs at the same time constant scaled by the
load: 12 kohm already takes 5.7 us at slow_hot.
