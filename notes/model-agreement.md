# The model missed the transistors' 600 pF settling until it had a window and a threshold

The model_agreement row asks the model's full-swing settling into 600 pF to lie within 15% of
the extracted buffer's, worse edge, at every corner. The transistors settle in 2.12 / 1.77 us
(rise / fall) at tt, 2.46 / 2.16 at slow_cold, 2.91 / 3.21 at slow_hot and 1.77 / 1.81 at
fast_hot. Every attempt below was the model bench at the four corners on the same records.

## A gate lag with no threshold could not be fitted

### What failed

The first model had one first-order lag between the comparator and both output stages. Fitted
to the 20 mV steps into 30 pF, its response time stayed at 35 to 110 ns whatever the lag,
against 100 to 330 ns for the transistors, and the fit had no solution.

### Cause

VOUT1 follows the first stage's current through RC, so about 2 uA (1% of the drive) closes the
loop on a 20 mV step. A lag that starts the current at once hides itself. The transistors wait
for the output gate to swing past threshold, at a rate set by how hard the error pulls it.

### Fix

Each gate is a state pulled on or off by its comparator, faster the further the error lies
beyond the edge, and its devices conduct only past a threshold swing. The threshold and the
power of the drive above it come from a DC sweep of the first stage's extracted devices at the
corner.

## The final approach was too slow

### What failed

With the gate states the model settled in 2.76 us at tt on the rise, 30% slow. Its final
approach ran at RC CL / (1 + m), 0.65 us, while the transistors' ran at 0.3 us.

### Cause

After a slew the idle gate rises with the active one. On a rising step at tt GN sits near 0.9 V
for about 2 us, so both stages conduct (the supply draws 150 uA against 40 uA into the load).
With the first stage in deep triode at 0.1 V from the rail, the second stage then delivers
about twice m times the first stage's net current.

### Fix

A window state per gate collapses while the other gate slews and reopens at its own rate,
and until then the idle gate is dragged on behind the active one. The two rates are fitted so
that the model passes the same charge from rail to rail after the 1000 pF slews as the
transistors (88 pC after the rise and 25 pC after the fall at tt).

## Timestep too small

### What failed

Grid runs of the model stopped with 'timestep too small' at DAC edges, at some grid points only.

### Cause

The gate and window states were written as one ampere for a unit swing, so their rows were
ten thousand times stronger than the circuit's.

### Fix

The state equations are scaled to 1 uA for a unit swing.

## Gates resting on at fast_hot

### What failed

At fast_hot the staircase's rest window is 0.03 mV. With that edge both model gates came to rest
above threshold together and the model drew 140 uA at rest, and after each approach the active
gate stayed at threshold, so the next small step answered in 35 ns.

### Cause

The transistors' comparators have an open-loop window of 8.7 to 12.4 mV that keeps both output
stages off at rest, whatever the closed-loop rest offsets show. A model edge of zero has none.

### Fix

The model's edge is the staircase's rest half-width but at least 2 mV, and a gate below
threshold returns to rest by itself.

## The falls at tt and fast_hot were too slow

### What failed

With the threshold from the DC sweep and the triode roll-off at its full-drive vdsat, the model
fell in 2.05 us at tt against 1.77 us (16.0%) and in 2.13 us at fast_hot against 1.81 us
(17.7%).

### Cause

Near the end of a swing the gate is only part way on. A device with a small overdrive
saturates at a low drain voltage, but the model rolled its current off by tanh(VDS / vdsat)
whatever the gate, about eight times at 0.1 V from the rail. Its gate then had to swing much
further for the same current, and the approach lagged.

### Fix

The triode voltage scales with the gate overdrive. The agreement is 3.9, 2.7, 14.7 and 9.7% at
tt, slow_cold, slow_hot and fast_hot.

## Still open

- The margin at slow_hot is 0.3 points. The model falls 14.7% fast there and rises 7.7% slow.
- Into 30 pF the model does not settle like the transistors (81 to 324%): after an overshoot
  both model gates stay partly on and the output creeps for microseconds. The model is not
  meant for light loads.

## The slow_hot margin rested on three rest offsets

### What failed

With the bottom mirror at L = 8 um the transistors' 600 pF edges moved by under 0.02 us, but the
model's agreement at slow_hot went from 14.7% to 24.1%: its fall settled in 2.45 us against
3.23 us. Any mirror from L = 7 um to 8.5 um gave 21 to 24%.

### Cause

The fall's final approach is the most sensitive part of the model to its edge h, and h is half
the distance between two rest offsets at each of three levels. Those offsets depend on how the
output lands, and at slow_hot the three levels gave 2.98 mV before the change and 2.28 mV after.
Averaged over twelve levels both circuits rest at about 2.5 mV, where the model misses by 22 to
24%, so the old figure was one favourable draw of three. At 2.5 mV the model's tail runs at about
0.34 us, where the transistors' runs at RC CL / (1 + m).

### Fix

The slope factor n, which sets how hard a small error pulls a gate, is no longer fixed at 1.3.
The bench fits it per corner on a grid from 1 to 3 so that the model's full-swing settling into
1000 pF agrees best with the transistors', and 600 pF stays unseen. On the old circuit this
gives 7.2, 3.5, 9.3 and 11.3% at tt, slow_cold, slow_hot and fast_hot, on the new one the
figures of doc/datasheet.md. n sits at the grid's floor at slow_hot and fast_hot; a floor of
0.4 moved fast_hot to 16%, so the floor stays at the slope factor's physical least.

## One slope factor for two comparators

### What failed

With the bottom mirror at L = 7 um (notes/handover-limit-cycle.md) the transistors' 600 pF edges
moved by under 0.01 us, but the model's agreement at slow_hot went from 14.6% to 18.8%: its fall
settled in 2.62 us against 3.23 us while its rise was 9.5% slow, and the fitted slope factor sat
at its floor of 1. The three rest offsets gave 1.53 mV, so h was held at its 2 mV floor.

### Cause

The transistors end a fall with VOUT1 held at the sink comparator's edge, about 5 mV above the
level, while VOUT follows at RC CL / (1 + m): the tail measured 0.72 us at slow_hot. The model's
VOUT1 runs past its edge and its tail runs at about 0.47 us, faster the smaller h is. One slope
factor served both comparators, so the fit could slow the fall only by slowing the rise as well.
The faster mirror lands the loop closer to the window's edges: averaged over twelve levels the
rest half-width at slow_hot is 2.14 mV at L = 7 um against 2.48 mV at L = 8 um.

### Attempts

Exploratory runs of the model bench on the extracted netlist with the mirror at L = 7 um, not
kept in runs/, agreement at tt / slow_cold / slow_hot / fast_hot:

| change | agreement, % |
|---|---|
| none | 11.7 / 1.48 / 18.8 / 11.3 |
| h floor at 1 mV (slow_hot only) | - / - / 21.7 / - |
| h from twelve levels | 11.2 / 4.28 / 15.6 / 11.3 |
| h from twelve levels held 20 us | 10.5 / 4.17 / 19.1 / 11.3 |
| n and h fitted together on the 1000 pF edges | 26.9 / 2.98 / 8.81 / 25.4 |
| a slope factor per comparator, each fitted on its own 1000 pF edge | 41.3 / 6.39 / 6.78 / 6.80 |
| a slope factor per comparator, both fitted together on the 1000 pF edges | 14.1 / 2.15 / 10.3 / 9.77 |

### Fix

The model has a slope factor for each comparator, n_src and n_snk, and the bench fits both
together on a grid from 1 to 3 in steps of 0.2 (121 model runs in one deck) so that the worse of
the two full-swing 1000 pF edges agrees best; 600 pF stays unseen. Agreement is 14.1, 2.15, 10.3
and 9.77% at tt, slow_cold, slow_hot and fast_hot. The margin is now thinnest at tt, 0.9 points,
where the model's fall is 14.1% slow.
