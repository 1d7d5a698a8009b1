powerup
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY RAMP
* VDD rises from 0 in 10 us. The string DAC hangs on the same supply, so its mid-scale tap
* follows at half of VDD, and IREF comes from its own source on VDD.
vdd vdd 0 pwl(0 0 10u {vdd})
xiref vdd iref iref_source
vdac dac 0 pwl(0 0 10u {vdd/2})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload}

.options method=gear reltol=1e-4
.control
save v(dac) v(vout) i(vdd)
tran 10n 60u 0 20n
meas tran vout_end avg v(vout) from=55u to=60u
meas tran dac_end avg v(dac) from=55u to=60u
meas tran supply_end avg i(vdd) from=55u to=60u
let err_mv = 1000*abs(vout_end - dac_end)
let iq_ua = -1e6*supply_end
print err_mv iq_ua
.endc
.end
