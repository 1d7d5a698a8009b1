settle
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STEPS
* 10 us lines. Full swing both ways and mid-scale from and to either end, then each end level
* reached from 0.1 V and from VDD - 0.1 V. Every change of the tap is judged as an edge.
vdac dac 0 pwl(0 0.1
+ 10u 0.1 10.02u {vdd-0.1}
+ 20u {vdd-0.1} 20.02u 0.1
+ 30u 0.1 30.02u {vdd/2}
+ 40u {vdd/2} 40.02u {vdd-0.1}
+ 50u {vdd-0.1} 50.02u {vdd/2}
+ 60u {vdd/2} 60.02u 0.1
+ 70u 0.1 70.02u 0.5
+ 80u 0.5 80.02u {vdd-0.1}
+ 90u {vdd-0.1} 90.02u 0.5
+ 100u 0.5 100.02u 0.1
+ 110u 0.1 110.02u 1.0
+ 120u 1.0 120.02u {vdd-0.1}
+ 130u {vdd-0.1} 130.02u 1.0
+ 140u 1.0 140.02u 0.1
+ 150u 0.1 150.02u 1.5
+ 160u 1.5 160.02u {vdd-0.1}
+ 170u {vdd-0.1} 170.02u 1.5
+ 180u 1.5 180.02u 0.1
+ 190u 0.1 190.02u 2.0
+ 200u 2.0 200.02u {vdd-0.1}
+ 210u {vdd-0.1} 210.02u 2.0
+ 220u 2.0 220.02u 0.1
+ 230u 0.1 230.02u 2.2
+ 240u 2.2 240.02u {vdd-0.1}
+ 250u {vdd-0.1} 250.02u 2.2
+ 260u 2.2 260.02u 0.1
+ 270u 0.1 270.02u 2.5
+ 280u 2.5 280.02u {vdd-0.1}
+ 290u {vdd-0.1} 290.02u 2.5
+ 300u 2.5 300.02u 0.1
+ 310u 0.1 310.02u {vdd-0.6}
+ 320u {vdd-0.6} 320.02u {vdd-0.1}
+ 330u {vdd-0.1} 330.02u {vdd-0.6}
+ 340u {vdd-0.6} 340.02u 0.1)
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {cload}

.options method=gear reltol=1e-4

.control
save v(dac) v(vout)
tran 5n 350u 0 20n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(dac) v(vout)
.endc
.end
