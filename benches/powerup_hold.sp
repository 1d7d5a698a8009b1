powerup_hold
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY RAMP
* VDD rises at 1.8 V/ms to 1.8 V, stays there for 0.5 ms and goes on at the same rate to its
* corner's level. Below about 2 V the bias mirrors can form a loop of gain near one, which the
* hold gives time to show. The mid-scale tap and IREF follow VDD as in the fast power-up.
.param hold_start=1m rise_start=1.5m top={1.5m + (vdd - 1.8)/1.8k}
vdd vdd 0 pwl(0 0 {hold_start} 1.8 {rise_start} 1.8 {top} {vdd})
xiref vdd iref iref_source
vdac dac 0 pwl(0 0 {hold_start} 0.9 {rise_start} 0.9 {top} {vdd/2})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload}

.options method=gear reltol=1e-4
.csparam hold_start={hold_start}
.csparam rise_start={rise_start}
.csparam top={top}
.control
save v(dac) v(vout) i(vdd) @cload[i]
let stop = top + 50u
let settled = top + 45u
tran 100n $&stop 0 100n

* peaks of the supply current, IREF included
meas tran ramp_low min i(vdd) from=0 to=$&hold_start
meas tran hold_low min i(vdd) from=$&hold_start to=$&rise_start
meas tran rise_low min i(vdd) from=$&rise_start to=$&top
meas tran all_low min i(vdd) from=0 to=$&stop
let ramp_peak_ua = -1e6*ramp_low
let hold_peak_ua = -1e6*hold_low
let rise_peak_ua = -1e6*rise_low
let peak_ua = -1e6*all_low
print ramp_peak_ua hold_peak_ua rise_peak_ua peak_ua

* The buffer's own current leaves out what it sources into the column. At tt the output wakes at
* about 1 V of VDD and charges 600 pF from near 0 V to the tap, about 10 uA for 20 us.
let column = @cload[i]
let own = -i(vdd) - column*(column gt 0)
meas tran own_high max own from=0 to=$&stop
let own_peak_ua = 1e6*own_high
print own_peak_ua

* level and current 45 to 50 us after VDD arrives
meas tran vout_end avg v(vout) from=$&settled to=$&stop
meas tran dac_end avg v(dac) from=$&settled to=$&stop
meas tran supply_end avg i(vdd) from=$&settled to=$&stop
let err_mv = 1000*abs(vout_end - dac_end)
let iq_ua = -1e6*supply_end
print err_mv iq_ua
.endc
.end
