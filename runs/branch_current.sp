branch_current
* written by runs/staircases.py from the stimulus of benches/iq.sp
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC STAIRCASE
* 0 V to VDD and back in 0.1 V steps of 8 us, held at VDD past the top step
vdac dac 0 pwl(0 0.0
+ 8u 0.0 8.02u 0.1
+ 16u 0.1 16.02u 0.2
+ 24u 0.2 24.02u 0.3
+ 32u 0.3 32.02u 0.4
+ 40u 0.4 40.02u 0.5
+ 48u 0.5 48.02u 0.6
+ 56u 0.6 56.02u 0.7
+ 64u 0.7 64.02u 0.8
+ 72u 0.8 72.02u 0.9
+ 80u 0.9 80.02u 1.0
+ 88u 1.0 88.02u 1.1
+ 96u 1.1 96.02u 1.2
+ 104u 1.2 104.02u 1.3
+ 112u 1.3 112.02u 1.4
+ 120u 1.4 120.02u 1.5
+ 128u 1.5 128.02u 1.6
+ 136u 1.6 136.02u 1.7
+ 144u 1.7 144.02u 1.8
+ 152u 1.8 152.02u 1.9
+ 160u 1.9 160.02u 2.0
+ 168u 2.0 168.02u 2.1
+ 176u 2.1 176.02u 2.2
+ 184u 2.2 184.02u 2.3
+ 192u 2.3 192.02u 2.4
+ 200u 2.4 200.02u 2.5
+ 208u 2.5 208.02u 2.6
+ 216u 2.6 216.02u 2.7
+ 224u 2.7 224.02u 2.8
+ 232u 2.8 232.02u 2.9
+ 240u 2.9 240.02u {min(3.0, vdd)}
+ 248u {min(3.0, vdd)} 248.02u {min(3.1, vdd)}
+ 256u {min(3.1, vdd)} 256.02u {min(3.2, vdd)}
+ 264u {min(3.2, vdd)} 264.02u {min(3.3, vdd)}
+ 272u {min(3.3, vdd)} 272.02u {min(3.4, vdd)}
+ 280u {min(3.4, vdd)} 280.02u {min(3.5, vdd)}
+ 288u {min(3.5, vdd)} 288.02u {min(3.6, vdd)}
+ 296u {min(3.6, vdd)} 296.02u {min(3.5, vdd)}
+ 304u {min(3.5, vdd)} 304.02u {min(3.4, vdd)}
+ 312u {min(3.4, vdd)} 312.02u {min(3.3, vdd)}
+ 320u {min(3.3, vdd)} 320.02u {min(3.2, vdd)}
+ 328u {min(3.2, vdd)} 328.02u {min(3.1, vdd)}
+ 336u {min(3.1, vdd)} 336.02u {min(3.0, vdd)}
+ 344u {min(3.0, vdd)} 344.02u 2.9
+ 352u 2.9 352.02u 2.8
+ 360u 2.8 360.02u 2.7
+ 368u 2.7 368.02u 2.6
+ 376u 2.6 376.02u 2.5
+ 384u 2.5 384.02u 2.4
+ 392u 2.4 392.02u 2.3
+ 400u 2.3 400.02u 2.2
+ 408u 2.2 408.02u 2.1
+ 416u 2.1 416.02u 2.0
+ 424u 2.0 424.02u 1.9
+ 432u 1.9 432.02u 1.8
+ 440u 1.8 440.02u 1.7
+ 448u 1.7 448.02u 1.6
+ 456u 1.6 456.02u 1.5
+ 464u 1.5 464.02u 1.4
+ 472u 1.4 472.02u 1.3
+ 480u 1.3 480.02u 1.2
+ 488u 1.2 488.02u 1.1
+ 496u 1.1 496.02u 1.0
+ 504u 1.0 504.02u 0.9
+ 512u 0.9 512.02u 0.8
+ 520u 0.8 520.02u 0.7
+ 528u 0.7 528.02u 0.6
+ 536u 0.6 536.02u 0.5
+ 544u 0.5 544.02u 0.4
+ 552u 0.4 552.02u 0.3
+ 560u 0.3 560.02u 0.2
+ 568u 0.2 568.02u 0.1
+ 576u 0.1 576.02u 0.0)
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 600p

.options method=gear reltol=1e-4

.control
* PROBES
* device values exist by name in the schematic only
save v(dac) i(vdd)
save @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
save @n.xdut.xbias.xm2.nsg13_hv_nmos[ids]
save @n.xdut.xbias.xm3.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xm4.nsg13_hv_nmos[ids]
save @n.xdut.xbias.xm4d.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xm4p.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xm4n.nsg13_hv_nmos[ids]
save @n.xdut.xpair.xm5.nsg13_hv_nmos[ids]
save @n.xdut.xpair.xm10.nsg13_hv_pmos[ids]
save @n.xdut.xpair.xm10s.nsg13_hv_pmos[ids]
save @n.xdut.xsum.xm11.nsg13_hv_pmos[ids]
save @n.xdut.xsum.xm12a.nsg13_hv_pmos[ids]
save @n.xdut.xsum.xm12b.nsg13_hv_pmos[ids]
save @n.xdut.xsum.xm19.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xm20a.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xm20b.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xc1.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xc2.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xc3.nsg13_hv_nmos[ids]
save @n.xdut.xout.xm21.nsg13_hv_pmos[ids]
save @n.xdut.xout.xm22.nsg13_hv_nmos[ids]
save @n.xdut.xout.xm23.nsg13_hv_pmos[ids]
save @n.xdut.xout.xm24.nsg13_hv_nmos[ids]
tran 10n 584u 0 50n

* SHORT NAMES
let m1_ids = @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let m2_ids = @n.xdut.xbias.xm2.nsg13_hv_nmos[ids]
let m3_ids = @n.xdut.xbias.xm3.nsg13_hv_pmos[ids]
let m4_ids = @n.xdut.xbias.xm4.nsg13_hv_nmos[ids]
let m4d_ids = @n.xdut.xbias.xm4d.nsg13_hv_pmos[ids]
let m4p_ids = @n.xdut.xbias.xm4p.nsg13_hv_pmos[ids]
let m4n_ids = @n.xdut.xbias.xm4n.nsg13_hv_nmos[ids]
let m5_ids = @n.xdut.xpair.xm5.nsg13_hv_nmos[ids]
let m10_ids = @n.xdut.xpair.xm10.nsg13_hv_pmos[ids]
let m10s_ids = @n.xdut.xpair.xm10s.nsg13_hv_pmos[ids]
let m11_ids = @n.xdut.xsum.xm11.nsg13_hv_pmos[ids]
let m12a_ids = @n.xdut.xsum.xm12a.nsg13_hv_pmos[ids]
let m12b_ids = @n.xdut.xsum.xm12b.nsg13_hv_pmos[ids]
let m19_ids = @n.xdut.xsum.xm19.nsg13_hv_nmos[ids]
let m20a_ids = @n.xdut.xsum.xm20a.nsg13_hv_nmos[ids]
let m20b_ids = @n.xdut.xsum.xm20b.nsg13_hv_nmos[ids]
let c1_ids = @n.xdut.xsum.xc1.nsg13_hv_nmos[ids]
let c2_ids = @n.xdut.xsum.xc2.nsg13_hv_nmos[ids]
let c3_ids = @n.xdut.xsum.xc3.nsg13_hv_nmos[ids]
let m21_ids = @n.xdut.xout.xm21.nsg13_hv_pmos[ids]
let m22_ids = @n.xdut.xout.xm22.nsg13_hv_nmos[ids]
let m23_ids = @n.xdut.xout.xm23.nsg13_hv_pmos[ids]
let m24_ids = @n.xdut.xout.xm24.nsg13_hv_nmos[ids]

set wr_singlescale
set wr_vecnames
wrdata branch_current.txt v(dac) i(vdd) m1_ids m2_ids m3_ids m4_ids m4d_ids m4p_ids m4n_ids m5_ids m10_ids m10s_ids m11_ids m12a_ids m12b_ids m19_ids m20a_ids m20b_ids c1_ids c2_ids c3_ids m21_ids m22_ids m23_ids m24_ids
.endc
.end
