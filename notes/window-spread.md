# Comparator window spread: three recorded attempts

The window_spread rows ask that the open-loop comparator window keeps sigma over mean at or
below 0.2 in 30 mismatch samples at 0.1 V, VDD/2 and VDD - 0.1 V, at every corner. At that
spread a window closes in about one buffer in 3.5 million. The first circuit had 0.27, 0.19 and
0.30 at tt and 0.29 and 0.34 at the rails at slow_cold, where the window is narrowest.

## Analysis

Only the split devices move the window: M6a against M6b, M8a against M8b, M12a against M12b and
M20a against M20b. The reference devices M7, M9, M11 and M19 shift both thresholds together and
were measured below 0.1 mV. Sampling one group at a time at slow_cold (30 samples, sigma of the
window in mV) gave:

| group | 0.1 V | VDD/2 | VDD - 0.1 V |
|---|---|---|---|
| N input halves M6a, M6b | | 0.78 | 1.85 |
| P input halves M8a, M8b | 1.24 | 0.70 | |
| fold sources M12a, M12b | 0.63 | 0.36 | 0.85 |
| mirror halves M20a, M20b | 1.54 | 0.78 | 1.00 |

The fold sources run in weak inversion with 0.16 V across them, so their threshold mismatch
reaches the input almost one to one, as the input devices' does. Everything in this table costs
area, and area on the input pairs and the mirror is capacitance on nodes inside the loop.

## Attempts

Each spread is sigma over mean at slow_cold, low / mid / top rail.

| attempt | change | spread | cost |
|---|---|---|---|
| 1 | input pairs 4 and 2.6 times wider at L = 2.5 um, fold sources and mirror twice and four times the area | 0.156 / - / 0.161 (30 samples) | limit cycles: tracking 297 mV at tt, 30 pF steps rail to rail; rejected |
| 2 | input pairs four times the area at the same W/L (L = 5 um and 4 um) | 0.218 / - / 0.229 (inputs alone) | worse limit cycles, 343 mV tracking at tt; rejected |
| 3 | fingers of 2.16 um and 1.54 um, N halves 6:8 (about 14 % more window at the top rail), N pair 1.5 times wider, fold sources L = 8 um, mirror L = 14 um | 0.198 / 0.137 / 0.236 (300 samples) | 30 pF overshoot up from 51 % to 63 % at tt; with the wider fingers the mirror's delay gave a limit cycle at 2.04 V at slow_cold, so the mirror went back to L = 10 um |

The design is attempt 3 with the first circuit's mirror and N pair: the wider N pair made 20 pF
ring at slow_cold (230 mV) where the first circuit had been stable. That leaves 0.244 / 0.161 /
0.264 at slow_cold in 300 samples, 3.8 to 4.1 sigma at the rails, against 0.29 and 0.34 before.
The rail rows stay open with these figures.

## Why not further

Attempts 1 and 2 show the limit. The N pair carries 0.375 uA a side, so its transconductance is
fixed, and its common source TN is inside the loop: 500 fF added to TN made the first circuit
oscillate, and the long devices of attempt 2 moved the pair's transit frequency down to a few
MHz (notes/input-area-oscillation.md). The window itself cannot widen much either, because the
output rests at the window's edge and line.err at slow_hot is already 5.0 to 5.3 mV against
6.5 mV. Closing the rows needs more tail current at each rail, which is the tail switch planned
for the light-load overshoot. Doubling the fold current
instead, to damp the layout's fold nodes, closed the window in 9 of 30 offset samples
(notes/fold-coupling-limit-cycle.md).

## In the light-load redesign

The redesign's study (runs/redesign_study.csv, `make study` at commit 1b247fd) ran the window
under mismatch for each attempt at every corner, 30 samples, on the schematic. Sigma over mean at
slow_cold, low / mid / top:

| variant | spread | what moved it |
|---|---|---|
| today | 0.261 / 0.163 / 0.244 | |
| attempt 1 | 0.230 / 0.178 / 0.289 | mirror degenerated at 0.2 V, 1.30 % matched |
| attempt 2 | 0.365 / 0.212 / 0.233 | mirror at L = 6 um, 2.6 % matched; the boost doubles the gm at the top |
| attempt 3 | 0.246 / 0.167 / 0.194 | mirror degenerated at 0.11 V with 80 um2 resistors; a boost pair at the top |

The boost near VDD is what brings the top under 0.2: it doubles the live N pair's gm there while
the mirror's and fold sources' current errors stay, so their share of the window falls. Nothing
in the study does that at 0.1 V, where the P pair drives alone and the mirror carries its largest
current (2 uA), and the mirror's speed, which the 30 pF overshoot needs, costs its matching
(runs/mirror_units.csv). None of the attempts was drawn (notes/light-load-redesign.md), so the
rows at the rails stay open with the drawn buffer's figures above.

## After the mirror was shortened

The bottom mirror went from L = 10 um to 8 um at the same W/L to remove a limit cycle into 30 pF
(notes/handover-limit-cycle.md). Its matching is about 1.25 times worse, and the spread at
slow_cold rose to 0.293, 0.174 and 0.260 in 30 samples and 0.276, 0.170 and 0.279 in 300 samples
(3.6 sigma at the rails). At slow_hot the rail rows, 0.199 and 0.186 before, are now 0.223 and
0.200 and miss with the rest of their rows. The mid-scale row holds at every corner.

## At L = 7 um

The mirror went on to L = 7 um to remove a limit cycle that a large step onto the P pair's
hand-over still reached into 30 pF (notes/handover-limit-cycle.md), 1.4 times the mismatch it had
at L = 10 um. In 30 samples the spreads are 0.286 / 0.166 / 0.249 at tt, 0.320 / 0.184 / 0.274 at
slow_cold, 0.242 / 0.140 / 0.212 at slow_hot and 0.258 / 0.150 / 0.236 at fast_hot, and in 300
samples at slow_cold 0.305 / 0.182 / 0.293 (3.3 and 3.4 sigma at the rails). One of those 300
samples has its window closed at 0.1 V (-1.07 mV), so it rests there with both output stages on;
its narrowest windows at VDD/2 and VDD - 0.1 V are 3.70 and 1.11 mV. The mid-scale row holds at
every corner. The rail rows stay open with these figures.
