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
