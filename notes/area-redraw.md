# The drawn buffer within 3,000 um2

At ec2e839 the drawn buffer takes 90.86 by 36.60 um (3,325.5 um2), against an area budget of
3,000 um2. We redrew it three times with the same netlist, the same fingers and the same
matching structures. A floorplan of 2,997.2 um2 passes DRC and LVS and meets every locked row
that today's layout meets, but it puts 0.6 fF more wiring capacitance on VOUT1 than today's
layout, and up to 0.15 fF more on X, FN1, FN2B, TN, TP and four couplings between fold nodes.
These increases are under 1.1 % of each net's wiring, and the benches below move by no more
than 0.4 points of overshoot and 0.2 mV of tracking, so the buffer is drawn with attempt 3
(commit e0529e7, taken back after a revert in 7a7556f).

## What sets the area

- The width is set by the N pair row (30 fingers of L = 2.5 um, 87.9 um of diffusion) and the
  fold-source row (10 fingers of L = 8 um). Each row end needs 0.54 um to the next tie
  (thick-oxide extension and space, TGO.a and TGO.b) and the tie itself.
- On the well side the height is two 6 um rows (the fold sources, and M3, M4p and M10), the two
  P pair rows and the ntap rows. On the substrate side it is the N pair, its tie row and the
  10.68 um of the upright L = 10 um devices in the mirror block, beside which the N devices and
  RC fit.
- The white space in the P band and between M5 and the N cascodes lies beside these stacks, so
  it does not shrink the bounding box. Every micron has to come from the spaces between rows.

## Attempts

Attempt 1 takes every space to the kit's minimum:
- the substrate tie row is 0.3 um high and 0.16 um under the N pair's VOUT1 gate bar (0.86 um
  today), and the mirror block and the N devices move up with it;
- the mirror's bottom rail is removed, and its sources reach the left tie column in Metal1, so
  the block is tied by the row above it and by that column;
- RC has a 0.7 um segment pitch instead of 0.8 um. Four segments at 0.7 um pass the kit's deck
  alone, while 0.6 um fails Gat.b, CntB.b and M1.b;
- the W = 6 um rows of the P band stand 0.43 um over the ntap row (pSD.i1 and pSD.d1), 0.37 um
  below the band's other rows, whose gate bars keep their clearance to the ntap row;
- the fold-source dummies are contacted below, so the rail sits 0.62 um over the row (TGO.c and
  TGO.b), and the ntap rows are 0.52 um high, the least for which the nBuLay of the kit's ntap1
  cell is 1 um wide (NBL.a);
- the well ties beside the P rows stand inside the well, 0.62 um from its edge (NW.e1), the
  substrate tie columns are 0.3 um wide, and the mirror's gaps are at Gat.b and Gat.b1.

Attempt 2 is attempt 1 with the tie row lowered until VOUT1 comes back.

Attempt 3 (e0529e7) is attempt 1 with VOUT1 routed again:
- the N pair's VOUT1 bar is contacted once, at the feedback column, and M22 and RC reach it in
  Metal5 over the tie row instead of through a 26 um Metal1 strap on the bar;
- VOUT1 takes RC's upper end and VOUT its lower end, so VOUT1's Metal3 line is 6 um shorter;
- GN's Metal4 line runs 0.2 um higher, the N fold lines change to Metal5 at y = 7.15 um, and the
  mirror's fold drops keep 0.63 um from FN1's towers on the N pair.

| attempt | area | what broke |
|---|---|---|
| 1 | 2,997.2 um2 (89.71 by 33.41 um) | VOUT1 +4.1 fF, TN +0.18 fF, X +0.10 fF, and GN, FN1, FN2B, TP and eight fold couplings up to +0.05 fF |
| 2, tie row 0.36 um under the bar | 3,015.2 um2 | area; VOUT1 +1.5 fF, GN and X above today's |
| 2, tie row 0.56 um under the bar | 3,033.1 um2 | area; VOUT1 +0.7 fF, GN, X and FP1 above today's |
| 2, tie row 0.76 um under the bar | 3,051.0 um2 | area; VOUT1 +0.2 fF, GN, X and FP1 above today's |
| 3 | 2,997.2 um2 (89.71 by 33.41 um) | VOUT1 +0.61 fF, X +0.15 fF, FN1 +0.11 fF, FN2B, TN, TP and four fold couplings up to +0.04 fF |

Every attempt passes the kit's DRC and signoff's LVS match. Attempt 3 ends SIGNOFF PASS in the
drawn configuration, faults check included, and the rules script gives it an LU.b margin of
9.07 um.

## Parasitics

Each figure is the sum of every capacitor on the net in the extracted netlist, in fF.

| net | today | attempt 1 | attempt 3 |
|---|---|---|---|
| GP | 22.36 | 22.34 | 22.35 |
| GN | 17.94 | 17.98 | 17.58 |
| VOUT1 | 58.41 | 62.52 | 59.02 |
| FN1 | 22.28 | 22.29 | 22.39 |
| FN2A | 13.58 | 13.52 | 13.47 |
| FN2B | 18.55 | 18.60 | 18.59 |
| FP1 | 19.23 | 19.17 | 19.16 |
| FP2A | 14.35 | 14.00 | 13.98 |
| FP2B | 13.17 | 12.80 | 12.75 |
| X (xsum_x) | 25.06 | 25.16 | 25.21 |
| TN | 11.16 | 11.34 | 11.19 |
| TP | 16.84 | 16.86 | 16.86 |
| all wiring | 436.8 | 452.5 | 449.0 |

In attempt 3 four couplings between fold nets are above today's: FN1 to FP2A 0.611 fF (0.569),
FN1 to FP1 1.419 fF (1.407), FN2A to FP2A 0.163 fF (0.150) and FN2A to FP1 0.288 fF (0.287).
The other eleven are at or below today's.

Of VOUT1's excess in attempt 3, 0.3 fF is capacitance to VSS from the tie row, 0.16 um from the
87 um poly bar of M7's gates. The rest came with the new routing (FP2A +0.28, VOUT +0.19,
GN +0.13, FN1 +0.13, VBP +0.12 and IREF +0.10 fF, less VIN -0.32 and TN -0.22 fF), and we did
not trace it further. Attempt 2 shows the price of the tie row alone: 18 um2 for every 0.2 um.

## Bench results

Transistor benches on the extracted netlists, one bench and corner a run. "Today" is ec2e839
run the same way, and matches the datasheet.

| figure | corner | today | attempt 1 | attempt 3 |
|---|---|---|---|---|
| track.err_mv | tt / slow_cold / slow_hot / fast_hot | 4.05 / 4.20 / 5.76 / 2.76 | 3.85 / 4.12 / 5.79 / 2.76 | 4.03 / 4.16 / 5.75 / 2.76 |
| line.err_mv, 30 pF | same | 4.51 / 4.22 / 4.63 / 2.54 | 4.51 / 4.22 / 4.63 / 2.54 | 4.51 / 4.22 / 4.63 / 2.54 |
| line.err_mv, 600 pF | same | 4.62 / 4.23 / 5.44 / 3.46 | 4.62 / 4.23 / 5.44 / 3.46 | 4.62 / 4.23 / 5.44 / 3.46 |
| settle.t_us, 600 pF | same | 3.77 / 3.58 / 4.88 / 4.09 | 3.77 / 3.58 / 4.88 / 4.09 | 3.77 / 3.58 / 4.88 / 4.09 |
| steps.overshoot_pct, 30 pF | same | 43.56 / 45.36 / 24.85 / 70.61 | 43.91 / 45.41 / 25.21 / 70.80 | 43.88 / 45.12 / 24.95 / 70.72 |
| steps.ring_mv, 30 pF | same | 0.29 / 0.00 / 0.76 / 0.00 | 0.30 / 0.00 / 0.75 / 0.00 | 0.29 / 0.00 / 0.75 / 0.00 |
| steps.overshoot_pct, 1000 pF | same | 0.01 / 0.00 / 0.02 / 0.10 | 0.01 / 0.00 / 0.02 / 0.10 | 0.01 / 0.00 / 0.02 / 0.10 |
| steps.ring_mv, 1000 pF | same | 0.06 / 0.00 / 0.19 / 1.08 | 0.06 / 0.00 / 0.19 / 1.08 | 0.06 / 0.00 / 0.19 / 1.08 |
| iq.max_ua | tt | 5.91 | 5.91 | 5.91 |
| offset.abs_mv, 30 samples | tt | 9.02 | 8.80 | 8.83 |

Every locked row that today's layout meets is met in both attempts, and the 30 pF overshoot,
which misses today, moves by at most 0.36 points. The comparator bench runs on the block
schematics and was not run. The model, power-up, park and pair benches were not run on the
attempts.

## Where this leaves the budget

The buffer is drawn with attempt 3, within the budget by 2.8 um2, with its own picture and the
RC fault patch that matches its resistor code. Its wiring figures above today's are the price:
0.61 fF on VOUT1 at most and up to 0.04 fF on four fold couplings. The whole CI run that follows
this change judges every row on it, including the model, power-up, park and pair benches that
were not run on the attempts.

## How the figures were made

- Area: the bounding box of build/gds/wisp_column.gds after `make layout`, which is signoff's
  wisp_column.area_um2. For e0529e7, `signoff run signoff/wisp_column_drawn.toml` gave
  2,997.2 um2 and 449.0 fF of wiring (wisp_column.wiring_fF).
- Per-net capacitance: `signoff extract signoff/wisp_column_drawn.toml`, then the sum over
  build/extracted/wisp_column.spice of every capacitor on a net, or between two nets for a
  coupling, by a short script that is not kept. The wiring row is the sum of all of them.
- Benches: `signoff sim signoff/wisp_column.toml BENCH --corner CORNER -j 1 --out DIR`, with
  `--at cload=30p` and `600p` for line, `30p` and `1000p` for steps, `600p` for settle and
  `--samples 30` for offset, on each layout in turn.
- Attempt 1 is e0529e7 with the Metal1 strap on the VOUT1 bar and RC's ends as at ec2e839, GN's
  line at y = -4.65 um, the fold lines' change at y = 7.08 um and the drops 0.55 um from FN1's
  towers. Attempt 2 is attempt 1 with the tie row's centre at y = -0.45, -0.65 and -0.85 um.
- The RC pitch: the kit's `run_drc.py --no_density --mp=1` on an rsil of four 10 um segments at
  0.6, 0.7 and 0.75 um.
