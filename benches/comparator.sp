comparator
.include netlist/wc_bias.sp
.include netlist/wc_inpair.sp
.include netlist/wc_sum.sp
.include netlist/wc_out.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* OPEN LOOP
* INN is held at the level and INP swept around it. VOUT is held at INN's level, where the closed
* loop rests, and VOUT1 reaches it through RC. With both output stages off a floating VOUT has no
* operating point but the one that ngspice's transient fallback leaves behind.
vinn inn 0 0.1
vinp inp inn 0
vhold vout inn 0
xbias iref vbp vcn vcp vdd 0 wc_bias
xpair inp inn iref vbp vcp fn1 fn2a fn2b fp1 fp2a fp2b vdd 0 vdd 0 wc_inpair
xsum fn1 fn2a fn2b fp1 fp2a fp2b vbp vcp vcn gp gn vdd 0 wc_sum
xout gp gn vout1 vout vdd 0 wc_out

.options method=gear reltol=1e-4
.csparam supply={vdd}
.control
* A step of 0 deselects the transient operating point, and strict error handling ends the run
* with exit 1 where gmin and source stepping fail, so no window comes from a point that is not one.
optran 1 1 1 0 10u 0
set strict_errorhandling

* window: INP - INN where GP falls through VDD/2, less where GN rises through it
dc vinp -30m 30m 0.05m
meas dc gp_low when v(gp)='supply/2' cross=1
meas dc gn_low when v(gn)='supply/2' cross=1
let window_low_mv = 1000*(gp_low - gn_low)
print window_low_mv
alter vinn dc = supply/2
dc vinp -30m 30m 0.05m
meas dc gp_mid when v(gp)='supply/2' cross=1
meas dc gn_mid when v(gn)='supply/2' cross=1
let window_mid_mv = 1000*(gp_mid - gn_mid)
print window_mid_mv
alter vinn dc = supply - 0.1
dc vinp -30m 30m 0.05m
meas dc gp_top when v(gp)='supply/2' cross=1
meas dc gn_top when v(gn)='supply/2' cross=1
let window_top_mv = 1000*(gp_top - gn_top)
print window_top_mv
.endc
.end
