# The extracted buffer held a limit cycle where the P pair hands over

## What failed

The first drawing of the buffer passed DRC and LVS, but its extracted netlist held tracking
limit cycles of 0.8 to 1.2 V peak-to-peak at about 3.3 MHz at tt (2.45 V and 2.65 V),
slow_cold (2.04 V and 2.23 V) and fast_hot (2.89 V). The schematic was clean at every corner.

## Cause

Near VDD the P pair runs out of headroom and its tail clamp M10s takes the tail. When VOUT1
dips below VIN there, the whole 2 uA tail returns into M9 at once, the mirror gate X slews up
and pulls GP down hard, and the output overshoots by several hundred millivolts. Whether that
settles or turns into a relaxation cycle depends on the fold nodes. A 10 mV step there settled;
a 50 mV step started a cycle that sustained itself.

The extraction put 42 to 63 fF on each fold node, mostly as coupling between neighbours: FP2A
to FP2B 34 fF, FP1 to FP2B 20 fF, FN1 to FN2A and FN1 to TN 18 fF each, FN2A to FN2B 16 fF.
These come from the split-drain tracks that run the length of the pair rows at the minimum
space. Changing only those couplings in the extracted netlist gave:

| mutual fold-node coupling | tracking at tt / slow_cold / fast_hot / slow_hot |
|---|---|
| as drawn | 217 / 321 / 152 / 5.1 mV |
| half | 5.2 / 38 / 2.8 / 5.8 mV |
| a quarter | 5.2 / 4.4 / 2.7 / 5.3 mV |
| moved to ground (a shield) | 95 / 158 / 184 / 5.3 mV |

## Circuit changes tried

- A faster mirror (L = 3 to 5 um) damps the handover, but with its matching the smallest
  comparator window of 30 samples fell to 1.6 mV (L = 5 um) or below zero (L = 4 um and 3 um).
- Twice the fold current (2, 1 and 1 uA) with the P tail at 1 uA passed tracking on the
  extracted netlist at every corner, but 9 to 11 of 30 offset samples then rested with both
  output stages on (up to 198 uA): the sources' and mirror's current errors grow with their
  current while the comparators' skew current stays with the tails.
- On the schematic with the extracted capacitance moved to ground, a softer tail clamp (series
  resistor, a clamp gated from VCN, no clamp at all), 1 pF on the bias nodes and output devices
  of half or twice the size did not remove the cycle.

## Fix

The circuit stays as it was. The layout keeps the tracks of different fold nets apart instead
of beside each other, so their mutual capacitance is at most a quarter of the first drawing's.
