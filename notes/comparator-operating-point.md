# The comparator bench took a transient for its operating point

## What failed

In 30 mismatch samples at slow_cold, sample 13 found no operating point for the sweep at
VDD - 0.1 V. Dynamic gmin, true gmin and source stepping failed, and ngspice used the end of
its transient fallback ("Transient op started") as the operating point. The run still printed
a window of 10.85 mV, and the window_spread rows counted it like every other sample.

## Cause

- The bench runs the blocks open loop. With both output stages off, VOUT1, RC and VOUT reach the
  rest of the circuit only through off devices, so nothing sets their voltage and the matrix is
  nearly singular there.
- Newton's path on such a node moves with any small change of the deck. Removing the unused
  600 pF load alone let sample 13 converge, which shows how little the result was worth.

## Fix

- VOUT is held at INN's level by a 0 V source, where the closed loop rests, and VOUT1 reaches
  it through RC. Neither node drives GP or GN, and the nominal windows at the four corners are
  unchanged within 1 uV.
- The deck deselects the transient operating point (`optran 1 1 1 0 10u 0`, a step of 0) and
  sets strict_errorhandling, so an operating point that gmin and source stepping cannot find
  ends the run with exit 1 and signoff voids the sample. The old floating output with these two
  lines failed sample 13 at slow_cold ("1 of 30 runs failed").
- With the held output, 30 samples at each corner and the four nominal runs converged by gmin
  stepping, with no transient operating point.
