# The stock power grid did not fit the sequencer's first core

## What failed

pol_seq maps to 11 cells (343 um2). Its first floorplan was a 40 by 38 um core, about 23 %
utilisation. The flow stopped at the power grid with PDN-0185: there was not enough width for
the TopMetal1 straps (40 um of straps at a 13.6 um offset in a 39.8 um core).

## Cause

The platform's grid places a pair of 2.2 um TopMetal1 and TopMetal2 stripes at a 75.6 um pitch
with a 13.6 um offset, and the Metal1 rails reach the ring only where such a stripe crosses
them. A core narrower than the first stripe pair leaves no room for it.

## Fix

- The core is 60.5 by 60.5 um (126 sites by 16 rows), in a 96 by 98.3 um die, so one stripe
  pair fits. Utilisation is about 10 %, which the stock placer and router handle without change.
- The clock uncertainty is 1 ns for setup and 0.05 ns for hold. With 1 ns for both, the flow
  added 27 delay cells to meet hold at the fast corner on paths that need none at 5 MHz.
