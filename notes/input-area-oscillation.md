# Larger input pairs made the loop oscillate

## What failed

To narrow the comparator window's spread, the N pair was made four times wider (80 um at
L = 2.5 um) and the P pair 2.6 times. The tracking staircase at tt then held limit cycles of
0.3 to 0.8 V peak-to-peak near 0.3 V and 3.0 V, and 20 mV steps into 30 pF swung rail to rail.
The same area at the input pairs' first W/L (longer L) was worse.

## Cause

The pairs' common sources TN and TP move with the feedback input, and their capacitance is
charged from the pair's own 0.375 uA or 1 uA. The wider devices roughly tripled the source and
junction capacitance on TN, and at L = 10 um the gate-source capacitance of a 19 um device rose
from 20 fF to 289 fF with its transconductance falling from 11 to 7 uS, a transit frequency of
about 4 MHz, inside the loop's band. 500 fF added to TN on the first circuit reproduced the cycle
(tracking 1,198 mV).

## Fix

The pairs keep their first size at L = 2.5 um. An N pair 1.5 times wider was tried as well and
made 20 pF ring at slow_cold. The window's spread was taken from the fold sources and the N
window's width instead (notes/window-spread.md), and the layout keeps the TN and TP routing
short.
