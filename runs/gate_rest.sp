gate_rest
.include netlist/wisp_column.sp
.include netlist/wc_bias.sp
.include netlist/wc_inpair.sp
.include netlist/wc_sum.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
xiref vdd iref iref_source
xiref_open vdd iref_open iref_source

* DAC STEPS
* the stimulus of benches/steps.sp, so that each rest matches the steps bench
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

* OPEN-LOOP COPY
* Both inputs sit on the DAC level and both gates are held at VDD/2, so every branch device is
* saturated and each comparator's top minus bottom current is its rest margin at zero input. The
* mirror's own clamp and junctions are read as well, to take their share out of M20a and M20b.
xopen_bias iref_open open_vbp open_vcn open_vcp vdd 0 wc_bias
xopen_pair dac dac iref_open open_vbp open_vcp open_fn1 open_fn2a open_fn2b open_fp1 open_fp2a open_fp2b
+ vdd 0 vdd 0 wc_inpair
xopen_sum open_fn1 open_fn2a open_fn2b open_fp1 open_fp2a open_fp2b open_vbp open_vcp open_vcn
+ open_gp open_gn vdd 0 wc_sum
vopen_gp open_gp 0 {vdd/2}
vopen_gn open_gn 0 {vdd/2}

.options method=gear reltol=1e-4

.control
* PROBES
* device values exist by name in the schematic only
save v(dac) v(vout) v(xdut.gp) v(xdut.gn)
save @n.xdut.xpark.xmpg.nsg13_hv_pmos[ide]
save @n.xdut.xpark.xmng.nsg13_hv_nmos[ide]
save @n.xdut.xsum.xc1.nsg13_hv_nmos[ide]
save @n.xdut.xsum.xc2.nsg13_hv_nmos[ide]
save @n.xdut.xsum.xc3.nsg13_hv_nmos[ide]
save @n.xdut.xsum.xm14.nsg13_hv_pmos[ijd]
save @n.xdut.xsum.xm14.nsg13_hv_pmos[ijs]
save @n.xdut.xsum.xm15.nsg13_hv_pmos[ijd]
save @n.xdut.xsum.xm15.nsg13_hv_pmos[ijs]
save @n.xdut.xsum.xm17.nsg13_hv_nmos[ijd]
save @n.xdut.xsum.xm17.nsg13_hv_nmos[ijs]
save @n.xdut.xsum.xm18.nsg13_hv_nmos[ijd]
save @n.xdut.xsum.xm18.nsg13_hv_nmos[ijs]
save @n.xdut.xsum.xm12a.nsg13_hv_pmos[ijd]
save @n.xdut.xsum.xm12b.nsg13_hv_pmos[ijd]
save @n.xdut.xpair.xm6a.nsg13_hv_nmos[ijd]
save @n.xdut.xpair.xm6b.nsg13_hv_nmos[ijd]
save @n.xdut.xpair.xm8a.nsg13_hv_pmos[ijd]
save @n.xdut.xpair.xm8b.nsg13_hv_pmos[ijd]
save @n.xdut.xsum.xm20a.nsg13_hv_nmos[ijd]
save @n.xdut.xsum.xm20a.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xm20b.nsg13_hv_nmos[ijd]
save @n.xdut.xsum.xm20b.nsg13_hv_nmos[ids]
save @n.xdut.xpair.xm9.nsg13_hv_pmos[ijd]
save @n.xdut.xsum.xm19.nsg13_hv_nmos[ijd]
save @n.xdut.xsum.xm19.nsg13_hv_nmos[ids]
save @n.xdut.xsum.xm16.nsg13_hv_nmos[ijd]
save @n.xdut.xsum.xm16.nsg13_hv_nmos[ijs]
save @n.xdut.xsum.xm13.nsg13_hv_pmos[ijd]
save @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
save @n.xopen_sum.xm12a.nsg13_hv_pmos[ids]
save @n.xopen_pair.xm6a.nsg13_hv_nmos[ids]
save @n.xopen_sum.xm20a.nsg13_hv_nmos[ids]
save @n.xopen_pair.xm8a.nsg13_hv_pmos[ids]
save @n.xopen_sum.xm12b.nsg13_hv_pmos[ids]
save @n.xopen_pair.xm6b.nsg13_hv_nmos[ids]
save @n.xopen_sum.xm20b.nsg13_hv_nmos[ids]
save @n.xopen_pair.xm8b.nsg13_hv_pmos[ids]
save @n.xopen_sum.xm19.nsg13_hv_nmos[ids]
save @n.xopen_sum.xc1.nsg13_hv_nmos[ide]
save @n.xopen_pair.xm9.nsg13_hv_pmos[ijd]
save @n.xopen_sum.xm19.nsg13_hv_nmos[ijd]
save @n.xopen_sum.xm16.nsg13_hv_nmos[ijd]
save @n.xopen_sum.xm16.nsg13_hv_nmos[ijs]
save @n.xopen_sum.xm13.nsg13_hv_pmos[ijd]

* the run stops before the full-swing steps, whose rests are not read
tran 5n 234u 0 20n

* SHORT NAMES
let mpg_ide = @n.xdut.xpark.xmpg.nsg13_hv_pmos[ide]
let mng_ide = @n.xdut.xpark.xmng.nsg13_hv_nmos[ide]
let c1_ide = @n.xdut.xsum.xc1.nsg13_hv_nmos[ide]
let c2_ide = @n.xdut.xsum.xc2.nsg13_hv_nmos[ide]
let c3_ide = @n.xdut.xsum.xc3.nsg13_hv_nmos[ide]
let m14_ijd = @n.xdut.xsum.xm14.nsg13_hv_pmos[ijd]
let m14_ijs = @n.xdut.xsum.xm14.nsg13_hv_pmos[ijs]
let m15_ijd = @n.xdut.xsum.xm15.nsg13_hv_pmos[ijd]
let m15_ijs = @n.xdut.xsum.xm15.nsg13_hv_pmos[ijs]
let m17_ijd = @n.xdut.xsum.xm17.nsg13_hv_nmos[ijd]
let m17_ijs = @n.xdut.xsum.xm17.nsg13_hv_nmos[ijs]
let m18_ijd = @n.xdut.xsum.xm18.nsg13_hv_nmos[ijd]
let m18_ijs = @n.xdut.xsum.xm18.nsg13_hv_nmos[ijs]
let m12a_ijd = @n.xdut.xsum.xm12a.nsg13_hv_pmos[ijd]
let m12b_ijd = @n.xdut.xsum.xm12b.nsg13_hv_pmos[ijd]
let m6a_ijd = @n.xdut.xpair.xm6a.nsg13_hv_nmos[ijd]
let m6b_ijd = @n.xdut.xpair.xm6b.nsg13_hv_nmos[ijd]
let m8a_ijd = @n.xdut.xpair.xm8a.nsg13_hv_pmos[ijd]
let m8b_ijd = @n.xdut.xpair.xm8b.nsg13_hv_pmos[ijd]
let m20a_ijd = @n.xdut.xsum.xm20a.nsg13_hv_nmos[ijd]
let m20a_ids = @n.xdut.xsum.xm20a.nsg13_hv_nmos[ids]
let m20b_ijd = @n.xdut.xsum.xm20b.nsg13_hv_nmos[ijd]
let m20b_ids = @n.xdut.xsum.xm20b.nsg13_hv_nmos[ids]
let m9_ijd = @n.xdut.xpair.xm9.nsg13_hv_pmos[ijd]
let m19_ijd = @n.xdut.xsum.xm19.nsg13_hv_nmos[ijd]
let m19_ids = @n.xdut.xsum.xm19.nsg13_hv_nmos[ids]
let m16_ijd = @n.xdut.xsum.xm16.nsg13_hv_nmos[ijd]
let m16_ijs = @n.xdut.xsum.xm16.nsg13_hv_nmos[ijs]
let m13_ijd = @n.xdut.xsum.xm13.nsg13_hv_pmos[ijd]
let m1_ids = @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
let open_m12a_ids = @n.xopen_sum.xm12a.nsg13_hv_pmos[ids]
let open_m6a_ids = @n.xopen_pair.xm6a.nsg13_hv_nmos[ids]
let open_m20a_ids = @n.xopen_sum.xm20a.nsg13_hv_nmos[ids]
let open_m8a_ids = @n.xopen_pair.xm8a.nsg13_hv_pmos[ids]
let open_m12b_ids = @n.xopen_sum.xm12b.nsg13_hv_pmos[ids]
let open_m6b_ids = @n.xopen_pair.xm6b.nsg13_hv_nmos[ids]
let open_m20b_ids = @n.xopen_sum.xm20b.nsg13_hv_nmos[ids]
let open_m8b_ids = @n.xopen_pair.xm8b.nsg13_hv_pmos[ids]
let open_m19_ids = @n.xopen_sum.xm19.nsg13_hv_nmos[ids]
let open_c1_ide = @n.xopen_sum.xc1.nsg13_hv_nmos[ide]
let open_m9_ijd = @n.xopen_pair.xm9.nsg13_hv_pmos[ijd]
let open_m19_ijd = @n.xopen_sum.xm19.nsg13_hv_nmos[ijd]
let open_m16_ijd = @n.xopen_sum.xm16.nsg13_hv_nmos[ijd]
let open_m16_ijs = @n.xopen_sum.xm16.nsg13_hv_nmos[ijs]
let open_m13_ijd = @n.xopen_sum.xm13.nsg13_hv_pmos[ijd]

* REFERENCE CHECK
meas tran reference_a avg m1_ids from=20u to=25u
let reference_ua = 1e6*reference_a
print reference_ua

set wr_singlescale
set wr_vecnames
wrdata gate_rest.txt v(dac) v(vout) v(xdut.gp) v(xdut.gn) mpg_ide mng_ide c1_ide c2_ide c3_ide m14_ijd m14_ijs m15_ijd m15_ijs m17_ijd m17_ijs m18_ijd m18_ijs m12a_ijd m12b_ijd m6a_ijd m6b_ijd m8a_ijd m8b_ijd m20a_ijd m20a_ids m20b_ijd m20b_ids m9_ijd m19_ijd m19_ids m16_ijd m16_ijs m13_ijd open_m12a_ids open_m6a_ids open_m20a_ids open_m8a_ids open_m12b_ids open_m6b_ids open_m20b_ids open_m8b_ids open_m19_ids open_c1_ide open_m9_ijd open_m19_ijd open_m16_ijd open_m16_ijs open_m13_ijd
.endc
.end
