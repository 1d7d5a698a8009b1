kicks_p
* written by runs/staircases.py
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.param iref=1u
.param far=1.045

* SUPPLY AND REFERENCE
* IREF from a current source alone. The 30 pF cycle at the P hand-over was first reached this
* way; with benches/iref_source.sp on the pin the same steps happened to rest.
vdd vdd 0 {vdd}
iref vdd iref {iref}

* DAC STEPS
* VDD - far up to VDD - far + 0.045 V, 10 levels in 5 mV, each from 0.1 V and then from VDD - 0.1 V: 5 us at the launch level, 30 us at the level; the band runs from VDD - 1.045 V to VDD - 0.600 V
vdac dac 0 pwl(0 0.1
+ 5u 0.1 5.02u {vdd-far+0.000}
+ 35u {vdd-far+0.000} 35.02u {vdd-0.1}
+ 40u {vdd-0.1} 40.02u {vdd-far+0.000}
+ 70u {vdd-far+0.000} 70.02u 0.1
+ 75u 0.1 75.02u {vdd-far+0.005}
+ 105u {vdd-far+0.005} 105.02u {vdd-0.1}
+ 110u {vdd-0.1} 110.02u {vdd-far+0.005}
+ 140u {vdd-far+0.005} 140.02u 0.1
+ 145u 0.1 145.02u {vdd-far+0.010}
+ 175u {vdd-far+0.010} 175.02u {vdd-0.1}
+ 180u {vdd-0.1} 180.02u {vdd-far+0.010}
+ 210u {vdd-far+0.010} 210.02u 0.1
+ 215u 0.1 215.02u {vdd-far+0.015}
+ 245u {vdd-far+0.015} 245.02u {vdd-0.1}
+ 250u {vdd-0.1} 250.02u {vdd-far+0.015}
+ 280u {vdd-far+0.015} 280.02u 0.1
+ 285u 0.1 285.02u {vdd-far+0.020}
+ 315u {vdd-far+0.020} 315.02u {vdd-0.1}
+ 320u {vdd-0.1} 320.02u {vdd-far+0.020}
+ 350u {vdd-far+0.020} 350.02u 0.1
+ 355u 0.1 355.02u {vdd-far+0.025}
+ 385u {vdd-far+0.025} 385.02u {vdd-0.1}
+ 390u {vdd-0.1} 390.02u {vdd-far+0.025}
+ 420u {vdd-far+0.025} 420.02u 0.1
+ 425u 0.1 425.02u {vdd-far+0.030}
+ 455u {vdd-far+0.030} 455.02u {vdd-0.1}
+ 460u {vdd-0.1} 460.02u {vdd-far+0.030}
+ 490u {vdd-far+0.030} 490.02u 0.1
+ 495u 0.1 495.02u {vdd-far+0.035}
+ 525u {vdd-far+0.035} 525.02u {vdd-0.1}
+ 530u {vdd-0.1} 530.02u {vdd-far+0.035}
+ 560u {vdd-far+0.035} 560.02u 0.1
+ 565u 0.1 565.02u {vdd-far+0.040}
+ 595u {vdd-far+0.040} 595.02u {vdd-0.1}
+ 600u {vdd-0.1} 600.02u {vdd-far+0.040}
+ 630u {vdd-far+0.040} 630.02u 0.1
+ 635u 0.1 635.02u {vdd-far+0.045}
+ 665u {vdd-far+0.045} 665.02u {vdd-0.1}
+ 670u {vdd-0.1} 670.02u {vdd-far+0.045})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

* A maximum step of 1 ns resolves a cycle of 6 MHz with about 170 points a period; coarser steps
* can damp such a cycle numerically.
.options method=trap

.control
save v(dac) v(vout)
tran 1n 700u 0 1n
set wr_singlescale
set wr_vecnames
wrdata kicks_p.txt v(dac) v(vout)
.endc
.end
