# Parked outputs drifted while reset held

## What failed

In the reset bench at fast_hot the negative buffer's parked output moved by 4.66 mV from 15 us
to 25 us after the DAC step, against the 2 mV ringing limit, and the positive one by 2.17 mV.
At tt the positive one moved by 1.73 mV.

## Cause

It is not ringing but a steady drift. A parked output floats on about 1 pF of routing, and the
off output devices leak into it: at 85 C about 0.5 nA, mostly from M23 with 3.5 V across it
when the output rests at 0.1 V. At tt the 3.2 V output leaks 0.2 nA through M24.

## Fix

Each buffer output in the pair carries a 3 pF MIM capacitor (cap_cmim, 45 by 45 um), so the
drift at fast_hot is 1.51 mV. The switch's charge now lands on 4 pF, and the largest swing of a
parked output in the dead time fell from 35 mV to 10 mV at tt. The two capacitors take
4,000 um2, more than the drawn buffer's 3,325 um2. 20 mV steps through the switch with the
capacitor on the output rang at most 1.2 mV into 30 pF and 600 pF at every corner in the runs of
runs/switch_steps.py (`make switch`), whose record is not committed.
