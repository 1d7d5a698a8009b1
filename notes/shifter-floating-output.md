# A shifter without VDDC left the decode half on

## What failed

In the power-up bench at tt, with VDD up and VDDC still at 0, the pair drew 64 uA from VDD,
against 8.6 uA once parked with VDDC valid. POL's shifter sat with one output at VDD and the
other at 1.58 V.

## Cause

With VDDC at 0 neither pull-down of a shifter conducts. The latch pulls one side to VDD through
its PMOS, and nothing holds the other side but leakage, so it settles near VDD/2. The decode's
POL inverter then conducts from rail to rail. The power-on reset still held RUN low, so no
switch turned on, but every column pair would draw this while the core supply is off.

## Fix

The power-on reset drives HOLD, its READY inverted, and each shifter has an NMOS clamp from OUT
to VSS on HOLD. Until VDDC is valid both shifted signals are held low and their latches are
decided. The pair draws 8.0 uA with VDDC at 0 at tt, and the pair_powerup_core_off row holds
it at every corner.
