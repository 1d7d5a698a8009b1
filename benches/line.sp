line
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC LINES
* 10 us lines: full swing both ways, mid-scale, then one LSB (vdd/256) near each rail
vdac dac 0 pwl(0 1.65
+ 10u 1.65 10.02u 0.1
+ 20u 0.1 20.02u {vdd-0.1}
+ 30u {vdd-0.1} 30.02u 0.1
+ 40u 0.1 40.02u 1.65
+ 50u 1.65 50.02u {1.65+vdd/256}
+ 60u {1.65+vdd/256} 60.02u {vdd-0.1}
+ 70u {vdd-0.1} 70.02u {vdd-0.1-vdd/256}
+ 80u {vdd-0.1-vdd/256} 80.02u 0.1
+ 90u 0.1 90.02u {0.1+vdd/256})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload}

.options method=gear reltol=1e-4
.control
save v(dac) v(vout)
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata line.txt v(dac) v(vout)
.endc
.end
