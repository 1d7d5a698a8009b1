track
* written by benches/staircase.py
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STAIRCASE
vdac dac 0 pwl(0 {0.05+0*(vdd-0.1)/16}
+ 6u {0.05+0*(vdd-0.1)/16} 6.02u {0.05+1*(vdd-0.1)/16}
+ 12u {0.05+1*(vdd-0.1)/16} 12.02u {0.05+2*(vdd-0.1)/16}
+ 18u {0.05+2*(vdd-0.1)/16} 18.02u {0.05+3*(vdd-0.1)/16}
+ 24u {0.05+3*(vdd-0.1)/16} 24.02u {0.05+4*(vdd-0.1)/16}
+ 30u {0.05+4*(vdd-0.1)/16} 30.02u {0.05+5*(vdd-0.1)/16}
+ 36u {0.05+5*(vdd-0.1)/16} 36.02u {0.05+6*(vdd-0.1)/16}
+ 42u {0.05+6*(vdd-0.1)/16} 42.02u {0.05+7*(vdd-0.1)/16}
+ 48u {0.05+7*(vdd-0.1)/16} 48.02u {0.05+8*(vdd-0.1)/16}
+ 54u {0.05+8*(vdd-0.1)/16} 54.02u {0.05+9*(vdd-0.1)/16}
+ 60u {0.05+9*(vdd-0.1)/16} 60.02u {0.05+10*(vdd-0.1)/16}
+ 66u {0.05+10*(vdd-0.1)/16} 66.02u {0.05+11*(vdd-0.1)/16}
+ 72u {0.05+11*(vdd-0.1)/16} 72.02u {0.05+12*(vdd-0.1)/16}
+ 78u {0.05+12*(vdd-0.1)/16} 78.02u {0.05+13*(vdd-0.1)/16}
+ 84u {0.05+13*(vdd-0.1)/16} 84.02u {0.05+14*(vdd-0.1)/16}
+ 90u {0.05+14*(vdd-0.1)/16} 90.02u {0.05+15*(vdd-0.1)/16}
+ 96u {0.05+15*(vdd-0.1)/16} 96.02u {0.05+16*(vdd-0.1)/16}
+ 102u {0.05+16*(vdd-0.1)/16} 102.02u {0.05+15*(vdd-0.1)/16}
+ 108u {0.05+15*(vdd-0.1)/16} 108.02u {0.05+14*(vdd-0.1)/16}
+ 114u {0.05+14*(vdd-0.1)/16} 114.02u {0.05+13*(vdd-0.1)/16}
+ 120u {0.05+13*(vdd-0.1)/16} 120.02u {0.05+12*(vdd-0.1)/16}
+ 126u {0.05+12*(vdd-0.1)/16} 126.02u {0.05+11*(vdd-0.1)/16}
+ 132u {0.05+11*(vdd-0.1)/16} 132.02u {0.05+10*(vdd-0.1)/16}
+ 138u {0.05+10*(vdd-0.1)/16} 138.02u {0.05+9*(vdd-0.1)/16}
+ 144u {0.05+9*(vdd-0.1)/16} 144.02u {0.05+8*(vdd-0.1)/16}
+ 150u {0.05+8*(vdd-0.1)/16} 150.02u {0.05+7*(vdd-0.1)/16}
+ 156u {0.05+7*(vdd-0.1)/16} 156.02u {0.05+6*(vdd-0.1)/16}
+ 162u {0.05+6*(vdd-0.1)/16} 162.02u {0.05+5*(vdd-0.1)/16}
+ 168u {0.05+5*(vdd-0.1)/16} 168.02u {0.05+4*(vdd-0.1)/16}
+ 174u {0.05+4*(vdd-0.1)/16} 174.02u {0.05+3*(vdd-0.1)/16}
+ 180u {0.05+3*(vdd-0.1)/16} 180.02u {0.05+2*(vdd-0.1)/16}
+ 186u {0.05+2*(vdd-0.1)/16} 186.02u {0.05+1*(vdd-0.1)/16}
+ 192u {0.05+1*(vdd-0.1)/16} 192.02u {0.05+0*(vdd-0.1)/16})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

.options method=gear reltol=1e-4

.control
save v(dac) v(vout)
tran 10n 198u 0 20n
set wr_singlescale
set wr_vecnames
wrdata track.txt v(dac) v(vout)
.endc
.end
