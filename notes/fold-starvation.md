# N tail equal to the fold source latched the output

## What failed

Raising the N tail to 1 uA, equal to M11, latched the buffer with its output at VDD and GP held
low while the output was above the input.

## Cause

When M7 takes the whole N tail it takes all of M11's current, so FN1 collapses, M13 turns off and
the mirror node X loses its current. The loop has no way back from that state.

## Fix

The N tail is 0.75 uA against 1 uA in M11, so the left branch always keeps at least 0.25 uA.
