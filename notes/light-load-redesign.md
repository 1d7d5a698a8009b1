# Light-load redesign: three recorded attempts

The 30 pF overshoot row (20 % on every 20 mV step at every corner) is the one locked row that the
drawn buffer misses: 43.6 % at tt and 70.6 % at fast_hot on its extracted netlist
(notes/light-load-overshoot.md has every step). The plan for the redesign was a faster bottom
mirror at today's matching, light gate nodes, a boost of the live tail near VDD, and a firm rest.
We made three attempts on the block schematics, recorded side by side with today's buffer in
runs/redesign_study.csv and runs/redesign_steps.csv (`make study` at commit 1b247fd; each attempt
is a patch in runs/study/). None of them was drawn, and the drawn buffer is unchanged.

## The record

Each variant runs three ways: on the bare schematic, with the drawn buffer's extracted wiring put
on the nets that keep their names (top-level nets and X, TN and TP, about two thirds of the
drawing's capacitance), and with 12 fF to VSS on each of GP and GN, about half of their wiring in
today's drawing. On today's buffer the wired copy gives 46.7, 47.2, 26.3 and 72.5 % against
43.6, 45.4, 24.9 and 70.6 % on the extracted netlist, so it serves as a stand-in for the
overshoot of an attempt drawn like today's buffer. It does not serve for tracking: the wired copy
of today's buffer cycles on the tracking staircase at tt and slow_cold (32.7 and 209 mV), which
its extracted netlist does not, because the copy grounds couplings between nets that move
together.

Overshoot into 30 pF, worst of the six steps, in %:

| variant | view | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| today | schematic | 45.9 | 48.9 | 13.8 | 70.8 |
| today | with the drawing's wiring | 46.7 | 47.2 | 26.3 | 72.5 |
| attempt 1 | schematic | 28.1 | 20.5 | 27.9 | 31.9 |
| attempt 1 | with the drawing's wiring | 43.9 | 42.0 | 45.5 | 46.7 |
| attempt 2 | schematic | 0.1 | 0.0 | 0.2 | 5.5 |
| attempt 2 | with the drawing's wiring | 14.5 | 31.2 | 1.8 | 17.1 |
| attempt 2 | 12 fF on GP and GN | 10.9 | 24.6 | 1.4 | 15.8 |
| attempt 3 | schematic | 0.4 | 0.0 | 0.6 | 9.8 |
| attempt 3 | with the drawing's wiring | 14.3 | 32.5 | 2.4 | 21.2 |
| attempt 3 | 12 fF on GP and GN | 6.1 | 25.3 | 2.0 | 19.9 |

The other figures on the bare schematic (window spread sigma over mean at slow_cold, 30 samples;
iq at tt; device area as the sum of W times L of the buffer's transistors and resistors):

| variant | spread low / mid / top | track worst | line 600 pF slow_hot | iq | settle slow_hot | device area |
|---|---|---|---|---|---|---|
| today | 0.261 / 0.163 / 0.244 | 4.96 mV | 5.81 mV | 5.91 uA | 4.81 us | 1,369 um2 |
| attempt 1 | 0.230 / 0.178 / 0.289 | 5.44 mV | 6.35 mV | 5.91 uA | 4.81 us | 1,615 um2 |
| attempt 2 | 0.365 / 0.212 / 0.233 | 5.91 mV | 6.79 mV | 6.66 uA | 4.81 us | 1,411 um2 |
| attempt 3 | 0.246 / 0.167 / 0.194 | 5.03 mV | 5.65 mV | 6.67 uA | 4.81 us | 1,824 um2 |

## Attempt 1: the degenerated mirror of the plan

M19, M20a and M20b became four 1 um by 4 um units, each over its own rhigh of 0.5 um by 77 um
(0.2 V at 0.8 uA), with VCN lifted by a matched rhigh under its diode and the fold clamps removed
because the lifted fold nodes made them conduct. It overshoots 20 to 32 % on the schematic and
42 to 47 % with the drawing's wiring.

The mirror was checked alone before this attempt went further (runs/mirror_units.csv, from
sizing/mirror.py: M20a/M20b over 40 mismatch seeds at slow_cold with 2 uA into M19, and the
bandwidth of the copied current). Degeneration puts R in series with the diode's 1/gm, so the
node that carries the mirror's gate capacitance gets slower as the matching improves. The
plan's unit (0.35 V across its resistor at slow_cold) gives 1.30 % at 4.9 MHz against today's
1.66 % at 13.3 MHz, slower, not faster. Sigma squared over bandwidth is 0.12 to 0.22 %2/MHz with
0.14 to 0.27 V across the resistors, 0.21 to 0.33 without degeneration and 0.35 for the plan's
unit, so at today's matching a degenerated mirror is at most about 1.7 times faster.

Degeneration also lifts GN's rest level by the drop across the resistor. GN rests where M20b,
nearly saturated, carries the P half's current and the top branch's current, so its floor is
I·R plus most of M20b's knee. The output NMOS then leaks at rest even at tt, and the output
creeps inside the window, up to 4.7 mV from 2 us to 26 us after the step up at 0.1 V.

## Attempt 2: a short mirror and a boost near VDD

M19/M20 at L = 6 um and W/L 0.3 (a lower knee, so GN rests lower), the cascodes M14, M15, M17
and M18 at 2 um, weaker fold clamps (0.3 um by 4 um), and the P tail that M10s takes near VDD
turned into a boost: 3/8 of it into the N tail and 3/32 into a PMOS mirror that adds a fold step
in the fold ratio (FN1 : FN2A : FN2B = 2 : 1 : 1). A 5 nA trickle keeps the diverted node from
floating, without which no operating point converged. On the schematic it meets the row
everywhere (5.5 % at fast_hot), but its mirror is 2.6 % matched, the window spread reaches 0.365
at 0.1 V and 0.212 at mid-scale at slow_cold (a met row would be lost), and the 600 pF line error
at slow_hot rises to 6.79 mV against its 6.5 mV limit. With the drawing's wiring it overshoots
31 % at slow_cold.

## Attempt 3: degeneration at 0.1 V, a boost pair and centred windows

The mirror units are 2 um by 3 um over rhigh of 1 um by 80 um (about 0.11 V at 1 uA at tt).
With resistors of the same value but a quarter of the area the unit reaches 2.03 % at 25.6 MHz,
against 2.59 % at 20.6 MHz for attempt 2's mirror (runs/mirror_units.csv). The boost goes into a separate N pair with half
of M7's, M6a's and M6b's fingers and its own tail TNB, so that the main pair stays in weak
inversion at the top and the top window keeps its width. The N halves' ratio is 1.295 instead of
1.333 (M6b 1.399 um fingers) and the fold step into FN2A and FN2B is 2.5 % short of the fold
ratio. Both move the windows' centres towards zero at slow_hot, the corner that sets the line
and tracking errors (5.65 mV on the 600 pF line against 6.79 mV for attempt 2). It meets every locked row on the bare schematic, with the 30 pF overshoot under
10 % at every corner, and the window spread at mid-scale and VDD - 0.1 V under 0.2 at every
corner. The spread at 0.1 V stays at 0.229 to 0.264.

With the drawing's wiring it overshoots 32.5 % at slow_cold and 21.2 % at fast_hot. The records
show two mechanisms:
- slow_cold: peaks on the rail steps (6.5 mV on the step down at 0.1 V, 6.0 mV on the step up at
  VDD - 0.1 V), with no drift. 12 fF on each gate node alone gives 25.3 %, so most of it is GP's
  and GN's wiring.
- fast_hot: on five of the six steps the output creeps back 1.2 to 2.9 mV after landing, the
  leakage creep that notes/light-load-overshoot.md records for today's buffer.

## What limits it

- The loop's zero sits at RC CL / (1 + m), 33 ns at 30 pF, and 600 pF settling at slow_hot holds
  RC where it is. The mirror's pole must sit well above it, which the kit's mismatch (7 mV um)
  allows only with a mirror 2 to 3 times less matched than today's (attempt 2) or with 320 um2
  of resistor (attempt 3).
- Every gain in the mirror's speed moves the loop's crossover up to where the gate nodes' wiring
  matters: 12 fF on each of GP and GN takes attempt 3 from 0.0 to 25.3 % at slow_cold. Today's
  drawing has 22 fF of wiring on GP and 18 fF on GN (`signoff extract
  signoff/wisp_column_drawn.toml`, summed per net).
- A firm rest needs the output gates within about 0.1 V of their rails at fast_hot (1.25 nA of
  net leakage moves 30 pF by 1 mV in 24 us). GN's floor is the knee of M20b at a margin of 4 to 9
  % of its current, about 0.75 of its saturation voltage, and both a lower knee and degeneration
  cost the mirror's matching or add I·R.
- The remaining lever is current, and attempts 2 and 3 already take iq to 6.7 uA of the 7.0 uA
  budget.

The row stays pending with the drawn buffer's figures. A next round would draw attempt 3 with GP
and GN under about 6 fF each and the fold nets apart as today, and would need about 450 um2 more
device area than today's buffer, which is drawn 2.8 um2 inside its area budget
(notes/area-redraw.md).
