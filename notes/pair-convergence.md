# The pair's benches did not converge

## What failed

- The first pair bench stopped before its transient with "Transient op failed, timestep too
  small", after gmin and source stepping had failed. ngspice named nodes of the extracted RC
  serpentine in one buffer.
- Once the operating point converged, the pair bench stopped at slow_hot at a clock edge
  (31.2 us, timestep 2.5e-20 s, "trouble with node clk"), and the power-up bench at slow_hot
  and fast_hot, also at clock edges (nodes irefp and xdut.en_33).

## Cause

- The sequencer resets to EN low, so at the operating point both buffers are parked and all
  four switches are open. Each buffer's VOUT1, its RC segments, VOUT and both columns are then
  joined to the rest of the circuit only through off devices and capacitors. Guesses for the
  columns and outputs (.nodeset) did not help once the sequencer ran as transistors.
- The transient failures came at clock edges, where the sequencer's cells switch within tens
  of picoseconds while the buffers slew their columns, and they moved with any small change of
  the deck (edges, tolerances, step limit, the tipping capacitors) without going away. The
  "trouble" node changed from run to run. With the sequencer replaced by ideal sources the same
  deck ran through. Solving with KLU instead of Sparse 1.3 cured one failing run and broke two
  others.
- The power-up bench kept failing at the start of a clock edge (for example 69.8 us at
  slow_cold) while the pair bench ran through. Its clock was a pulse delayed to 62 us. With no
  delay the failing run went through to the end, so the breakpoints of a delayed pulse are the
  suspect.

## Fix

- The pair's benches set rshunt=1e12. One teraohm from every node to ground draws about 3 pA
  from a parked output, a sixtieth of its leakage at tt, and moves a 600 pF column by 5 nV/us.
- abstol and vntol are 10 pA and 10 uV, with reltol kept at 1e-4 and the default solver. Every
  1.2 V input is driven with 2 ns edges and carries 50 fF of routing, which is closer to a real
  pin than 1 ns into a bare gate.
- The power-up bench's clock runs from 0 s and its driver is supplied from VDDC (a behavioural
  source in the bench), so it comes up with VDDC as the controller's would.

These are workarounds. A change to the pair or its benches must be run again at all four
corners, since a run that stops on a clock edge gives no figure.

## With the buffer drawn within 3,000 um2

The 2,997.2 um2 drawing (notes/area-redraw.md) changed the extracted buffer that both halves of
the pair run, and the whole CI run at commit 2442d8b stopped the pair bench at clock edges at
tt, slow_cold and fast_hot ("trouble with node clk", 41.2, 45.2 and 41.1 us) and the power-up
bench at tt with POL's shifter tipped low (65.2 us, xdut.en_33). Raising itl4 to 100 changed
nothing. Each bench was then run alone at every corner and latch state
(`signoff sim` of copies of the decks, at commit 2442d8b):

| maximum step | pair, 4 corners | pair_powerup, 8 runs |
|---|---|---|
| 20 ns (before) | 3 stop | 1 stops (tt, POL low) |
| 10 ns | all run through | 1 stops (fast_hot, POL low) |
| 15 ns | | all run through |

The pair bench now takes a 10 ns maximum step and the power-up bench 15 ns. Both ran through at
every corner and state, and the pair bench's column errors (4.83, 4.53, 6.05 and 4.78 mV) are
those of the drawing before the redraw. The stops still move with the step limit, so this
remains a workaround.

## With the mirror at L = 8 um

The shorter mirror (notes/handover-limit-cycle.md) changed the extracted buffer again, and the
whole signoff run stopped pair_reset at slow_cold ("trouble with node irefp", 10.6 us) at a
20 ns maximum step. At 15 ns it ran through at all four corners (`signoff sim
signoff/wisp_column.toml pair_reset`), with ringing of 0.44 to 1.51 mV and 8.3 to 10.2 uA, and
the bench now takes 15 ns. The other pair benches ran through at their own steps.
