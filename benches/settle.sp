settle
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STEPS
vdac dac 0 pwl(0 1.65
+ 10u 1.65 10.02u 0.1
+ 20u 0.1 20.02u {vdd-0.1}
+ 30u {vdd-0.1} 30.02u 0.1
+ 40u 0.1 40.02u {vdd/2}
+ 50u {vdd/2} 50.02u {vdd-0.1}
+ 60u {vdd-0.1} 60.02u {vdd/2}
+ 70u {vdd/2} 70.02u 0.1)
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload}

.options method=gear reltol=1e-4

.control
save v(dac) v(vout)
tran 5n 80u 0 20n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(dac) v(vout)
.endc
.end
