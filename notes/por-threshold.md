# The first power-on reset released below the shifters' working VDDC

## What failed

With a 0.45 um long detector NMOS, the power-on reset released at VDDC 0.50 V to 0.75 V over
the corners. A shifter at slow_cold does not flip at 0.75 V, so for part of the VDDC ramp the
reset let EN through while its shifter could not follow the sequencer. While VDD ramped with
VDDC at 0, READY also rose with VDD to 0.55 V before the detector's pull-up conducted.

## Cause

The detector releases where its NMOS, with VDDC on its gate, outruns the pull-up, and a short
NMOS does so close to its own threshold. The pull-up, a diode and a PMOS in series, needs about
two thresholds of VDD before it conducts, so early in the ramp DETECT stayed at 0 and READY's
inverter followed VDD.

## Fix

- The detector NMOS is 10 um long. READY rises at VDDC 0.73 V to 0.92 V over the locked corners
  and the crossings (DC sweep), and at each corner's threshold a shifter flips within 20 ns.
  At ss, -20 C and VDD 3.6 V it rises at 0.92 V, 0.16 V below the lowest valid VDDC.
- 37 fF from DETECT to VDD (cap_cmim) holds DETECT up while VDD ramps, so READY stays below
  0.4 V.
