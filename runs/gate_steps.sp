gate_steps
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STEPS
* the stimulus of benches/steps.sp, so that each rest and return matches the steps bench
vdac dac 0 pwl(0 0.1
+ 26u 0.1 26.02u 0.12
+ 52u 0.12 52.02u 0.1
+ 78u 0.1 78.02u {vdd/2}
+ 104u {vdd/2} 104.02u {vdd/2+0.02}
+ 130u {vdd/2+0.02} 130.02u {vdd/2}
+ 156u {vdd/2} 156.02u {vdd-0.1}
+ 182u {vdd-0.1} 182.02u {vdd-0.12}
+ 208u {vdd-0.12} 208.02u {vdd-0.1}
+ 234u {vdd-0.1} 234.02u 0.1
+ 260u 0.1 260.02u {vdd-0.1})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload}

.options method=gear reltol=1e-4

.control
save v(dac) v(vout) v(xdut.gp) v(xdut.gn)
tran 5n 286u 0 20n
set wr_singlescale
set wr_vecnames
wrdata gate_steps.txt v(dac) v(vout) v(xdut.gp) v(xdut.gn)
.endc
.end
