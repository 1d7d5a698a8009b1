offset
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC LEVELS
* pre-levels are shorter than the 4 us averaging window, so only the three levels are judged
vdac dac 0 pwl(0 1.65
+ 10u 1.65 10.02u 0.05
+ 13u 0.05 13.02u 0.1
+ 23u 0.1 23.02u 0.15
+ 26u 0.15 26.02u 0.1
+ 36u 0.1 36.02u {vdd/2-0.05}
+ 39u {vdd/2-0.05} 39.02u {vdd/2}
+ 49u {vdd/2} 49.02u {vdd/2+0.05}
+ 52u {vdd/2+0.05} 52.02u {vdd/2}
+ 62u {vdd/2} 62.02u {vdd-0.15}
+ 65u {vdd-0.15} 65.02u {vdd-0.1}
+ 75u {vdd-0.1} 75.02u {vdd-0.05}
+ 78u {vdd-0.05} 78.02u {vdd-0.1})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

.options method=gear reltol=1e-4

.control
save v(dac) v(vout) i(vdd)
tran 10n 88u 0 20n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(dac) v(vout) i(vdd)
.endc
.end
