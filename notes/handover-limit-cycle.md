# Limit cycle into 30 pF at the P pair's hand-over, ff and -20 C

## What failed

On the extracted layout at ff with bcs passives and -20 C, the tracking staircase into 30 pF
held a limit cycle of 0.7 to 0.9 V peak-to-peak at about 6 MHz on the stairs where the P pair
hands over, 2.7 to 2.9 V at VDD 3.6 V and 2.1 to 2.3 V at VDD 3.0 V, with 130 to 150 uA of
supply current. The track bench read 156 mV at 3.6 V and 169 mV at 3.0 V against 6.5 mV
(runs/crossings_track.csv at commit 45a1d70). Every other crossing of supply and temperature
with tt, ss and ff devices tracked within 5.7 mV, and the schematic was quiet at the same
point. No bench of the project rested there: the bands ran at the four locked corners only, and
the crossings ran no staircase.

A step of 100 mV into the band started the cycle and a step of 100 mV that ended outside it
did not, so the loop rests inside the comparator window where it can and cycles once it is
kicked hard enough. On the same extracted netlist 20 pF cycled on the hand-over levels at every
corner that was tried.

## Cause

The loop at 30 pF has little phase margin at every corner. Small-signal, with one output stage
held on by 2 uA at VOUT, it was 9 to 21 degrees at VDD/2 and 3 to 10 degrees at the worst
input level of each corner (ac analysis of the extracted netlist with the loop opened at the
input pair's VOUT1 gates). The zero of RC with the load sits near 5 MHz at 30 pF, and 600 pF
settling at slow_hot holds it there. Within the first stage the mirror gate X was the slowest
node, with the whole mirror's gate area on it, and half of the loop's signal passes the mirror.
Where the P pair hands over, the loop's gain shifts onto the mirror's path, and at ff and
-20 C rsil is at its lowest (about 7 kohm), so the zero sits highest.

Editing the extracted netlist in place ranked the levers. Each row is the largest peak-to-peak
over the last 2 us of 5 us holds after 100 mV steps into each 0.1 V level of the P band
(exploratory runs on the extracted netlist of commit 79a3d60, not kept in runs/):

| change | 30 pF, ff, -20 C | 25 pF, ff, -20 C, 3.6 V | 20 pF, tt | 20 pF, ss, 3.0 V, -20 C |
|---|---|---|---|---|
| none | 733 and 788 mV | 1,166 mV | 1,238 mV | 1,405 mV |
| RC 1.2 times longer | quiet | 880 mV | 1,043 mV | 1,187 mV |
| mirror at L = 8 um, same W/L | quiet | 857 mV | 1,024 mV | 1,114 mV |
| mirror at L = 7 um, same W/L | quiet | quiet | quiet | 893 mV |
| output devices at 0.75 of their width | quiet | 1,047 mV | 1,148 mV | |
| mirror at L = 8 um and output devices at 0.75 | quiet | quiet | quiet | 966 mV |

Larger or smaller tails, a longer P tail clamp and narrower cascodes changed none of the 20 pF
and 25 pF cases. RC 1.2 times longer would take the 600 pF settling at slow_hot towards 5.7 us.
A shorter mirror costs its matching: at L = 7 um the window's spread at slow_hot reaches 0.242
at 0.1 V and 0.212 at VDD - 0.1 V on the schematic, at L = 8 um 0.223 and 0.200.

## Fix

The mirror M19/M20 is 8 um long at the same W/L (M20a and M20b 0.8 um wide), which keeps the
structure and costs the least matching that removes the cycle. The output devices stay as they
were: at 0.75 of their width the extracted buffer overshot 6.6 mV into 600 pF on the rise to
VDD - 0.1 V at fast_hot, which took its full-swing settling from 1.8 to 3.9 us. The drawing
keeps its floorplan: the mirror's fingers stand 2 um higher in their block, and the wiring moved
by under 2 fF on X and under 0.2 fF elsewhere. DRC and LVS are clean.

On the extracted layout the tracking staircase into 30 pF reads within 5 mV at all thirteen
crossings (runs/crossings_track.csv), and the bands hold no stair over 2 mV peak-to-peak at the
locked corners and at ff and -20 C (runs/bands.csv). The phase margin with 2 uA held is 13 to 24
degrees at VDD/2 and 6 to 13 degrees at the worst level. The loop stays lightly damped: 100 mV
kicks into the P band hold no cycle at 27 pF at ff and -20 C, but 25 pF there and 20 pF at tt
still cycle (exploratory runs as above, on the drawn buffer). The faster mirror spreads the
comparator window more, and the model's agreement needed a fitted slope factor
(notes/model-agreement.md).

## A large step still found a cycle at L = 8 um

### What failed

The repair above was judged on 10 mV stairs and 100 mV kicks. A step of 0.2 V or more onto the
P pair's hand-over at ff, bcs passives, -20 C and 3.0 V still threw the extracted buffer into a
limit cycle of about 6 MHz into 30 pF: stepped from 0.1 V or from 2.9 V onto 2.2 V and 2.205 V it
held 0.32 V peak-to-peak for as long as it was simulated, 32.8 to 36.2 mV off on average and
drawing about 80 uA, and 2.195 V cycled at 0.26 V (runs/kicks_p.sp, the two chunks around 2.2 V
at commit a1baf27). A step of 100 mV rested, and so did the levels 10 mV either side. Three
things kept the project's benches from seeing it: the bands move in 10 mV stairs, the track
staircase lands outside the band, and both run Gear at a 20 ns maximum step, which damps a 6 MHz
cycle. The cycle needs a time step of about 1 ns, and it needs the IREF pin driven by a current
source alone: with the benches' 1 pF on the pin the same steps rang for about 5 us and rested,
and with the 1 pF put back on the extracted netlist's IREF node and an ideal source ahead of it,
2.2 V cycled again while 2.205 V rested. The rest state and the cycle lie side by side, and which
one a step reaches is a matter of small differences.

### Cause

The same as above, with less margin than the 100 mV kicks showed. After a 2.1 V step the
buffer overshoots by about 0.73 V and rings at 6 MHz. Counted as the last microsecond with over
10 mV peak-to-peak, the ring at L = 8 um lasted 2.5 to 5.5 us after steps from 0.1 V onto 2.15 V
to 2.25 V with the benches' IREF pin (exploratory runs, not kept in runs/), and with the bare
current source it did not end on some levels.

### Fix

The mirror M19/M20 is 7 um long at the same W/L (M19 two fingers of 0.7 um, M20a and M20b one
each), the lever the table above ranks first. After steps from 0.1 V and 2.9 V onto 2.18 V to
2.22 V, with the bare current source, the ring ends 2 to 3 us after the step; at L = 7.5 um it
ended 2.5 to 3.5 us after steps onto 2.195 V to 2.205 V, and that length was not taken.
A stiffer bias was tried as well: the P tail clamp's gate on VBP instead of VCP, or 1 pF added on
VCP, rested at 2.2 V and 2.205 V but left the 5 us ring as it was, and the area budget has no
room for bias capacitance.

The project's bench for this fault is runs/kicks_p.sp and runs/kicks_n.sp (`make kicks`), with
its rows in runs/crossings.toml. At ff, bcs, -20 C and 3.0 V every level of both hand-over bands
in 5 mV, reached from 0.1 V and from 2.9 V, now rests within 4.20 mV, and no hold shows more
than 0.171 mV peak-to-peak over its last 10 us (runs/kicks.csv). At the other twelve crossings the ten P-band levels around the middle of each one's own
hand-over, and at fast_cold ten levels of the N band, rest within 3.90 mV with 0.885 mV
peak-to-peak at most (runs/kicks_crossings.csv); the rest of those bands has not been run. The mirror's
matching is the price: notes/window-spread.md. The model's agreement needed a slope factor per
comparator: notes/model-agreement.md.
