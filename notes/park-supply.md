# Park drew more than the idle current, and its hold figure caught the DAC

## What failed

The first park input pulled GP to VDD and GN to VSS and nothing else. In the park bench at tt
the supply rose from 6.8 uA to 8.2 uA once the DAC moved to the next line's level while parked,
above the 8 uA limit. The output also moved by 15.7 mV while parked, and by 2.6 mV at fast_hot
with the DAC still.

## Cause

- With the loop open and the input at the other rail, the P pair put its whole 2 uA tail into
  FP1, so the mirror halves sank 1.5 uA each and M17 pulled that through the GP park switch.
- The DAC step moved the tail node TN by 2 V, and the input devices' capacitance coupled 15 mV
  of it into VOUT1 and the floating 1 pF output.
- At fast_hot the off output devices leak about 0.4 nA into the 1 pF output, 0.37 mV/us.

## Fix

- EN low also opens both input tails at their rail ends (M5e, M10e). The summing stage then
  balances whatever the input does, each park switch carries only its branch's mismatch, and
  the parked supply is 4.6 uA at tt whether the DAC moves or not.
- The hold window spans 0.5 us to 2.5 us after EN falls, five of the pair's 400 ns dead times,
  where a limit cycle of the unloaded buffer would show, and ends before the DAC moves. The drift
  is printed beside it. Neither the drift nor the DAC coupling reaches the column, which the
  pair's gate disconnects.
