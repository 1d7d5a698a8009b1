pair_powerup
.include netlist/wisp_pair.sp
.include netlist/wp_shift.sp
.include netlist/wp_por.sp
.include netlist/wp_decode.sp
.include netlist/wp_switch.sp
.include netlist/wp_wires.sp
.include netlist/wisp_column.sp
.include build/logic/pol_seq.spice
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY RAMPS
* VDD rises in 10 us while VDDC stays at 0 until 50 us, the order that leaves the level
* shifters undecided. The string DAC hangs on VDD, so its taps follow it, and both IREF
* sources come from VDD.
vdd vdd 0 pwl(0 0 10u {vdd})
vddc vddc 0 pwl(0 0 50u 0 60u {vddc})
xirefp vdd irefp iref_source
xirefn vdd irefn iref_source
vdacp dacp 0 pwl(0 0 10u {0.75*vdd})
vdacn dacn 0 pwl(0 0 10u {0.25*vdd})
xtapp dacp vinp 0 dac_tap
xtapn dacn vinn 0 dac_tap

* SHIFTER STATES
* 10 fF from VDD on one latch node tips a shifter that way while VDD ramps with VDDC at 0: EN's
* always to high, the state that the power-on reset must hold off, and POL's to pol_latch (0 or
* 1, from the row).
cenhigh vdd xdut.en_33 10f
cpolhigh vdd xdut.pol_33 {pol_latch > 0.5 ? 10f : 0.01f}
cpollow vdd xdut.pol_33b {pol_latch > 0.5 ? 0.01f : 10f}

* CONTROLS
* The clock's driver sits on VDDC, so the clock comes up with it. Reset is released at 64.1 us
* and the first strobe comes at 65 us with POL low.
* Every 1.2 V input is driven through 1 kohm with 2 ns edges and carries 50 fF of routing.
vclock clock 0 pulse(0 1 0 2n 2n 98n 200n)
bclk clkdrive 0 v = v(clock)*v(vddc)
rclk clkdrive clk 1k
cwclk clk 0 50f
vrst rstdrive 0 pwl(0 0 64.1u 0 64.102u {vddc})
rrst rstdrive rst_n 1k
cwrst rst_n 0 50f
vld lddrive 0 pwl(0 0 64.9u 0 64.902u {vddc} 65.1u {vddc} 65.102u 0)
rld lddrive ld 1k
cwld ld 0 50f
rpol pol 0 1k
cwpol pol 0 50f

* PAIR AND COLUMNS
xdut vdd 0 vddc irefp irefn vinp vinn col_odd col_even clk rst_n pol ld wisp_pair
codd col_odd 0 {cload}
ceven col_even 0 {cload}

* With EN low the columns, the parked outputs and each buffer's RC float, and the operating
* point fails without a path to ground. 1 Tohm on every node draws about 3 pA from a parked
* output, a sixtieth of its leakage at tt. With the sequencer's cells switching beside the
* buffers, Newton failed at clock edges (timestep too small) at slow_hot until abstol and vntol
* were relaxed to 10 pA and 10 uV, far below every figure judged here.
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-11 vntol=1e-5
.control
save v(dacp) v(dacn) v(col_odd) v(col_even) v(xdut.run) i(vdd) i(vddc)
+ @n.xdut.xpositiveodd.xmn.nsg13_hv_nmos[ids] @n.xdut.xpositiveodd.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xnegativeeven.xmn.nsg13_hv_nmos[ids] @n.xdut.xnegativeeven.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xpositiveeven.xmn.nsg13_hv_nmos[ids] @n.xdut.xpositiveeven.xmp.nsg13_hv_pmos[ids]
+ @n.xdut.xnegativeodd.xmn.nsg13_hv_nmos[ids] @n.xdut.xnegativeodd.xmp.nsg13_hv_pmos[ids]
tran 10n 85u 0 15n

* current through the four switches, EN held low until the strobe
let switches = abs(@n.xdut.xpositiveodd.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xpositiveodd.xmp.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xnegativeeven.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xnegativeeven.xmp.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xpositiveeven.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xpositiveeven.xmp.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xnegativeodd.xmn.nsg13_hv_nmos[ids]) + abs(@n.xdut.xnegativeodd.xmp.nsg13_hv_pmos[ids])
meas tran switch_peak max switches from=0 to=65u
meas tran run_peak max v(xdut.run) from=0 to=65u

* supply after VDDC is valid: parked in reset, then running once the columns have settled
let drawn = -(i(vdd) + i(vddc))
meas tran core_off avg drawn from=20u to=50u
meas tran parked avg drawn from=62.5u to=64u
meas tran running avg drawn from=80u to=85u
meas tran odd_end avg v(col_odd) from=80u to=85u
meas tran even_end avg v(col_even) from=80u to=85u
meas tran positive_end avg v(dacp) from=80u to=85u
meas tran negative_end avg v(dacn) from=80u to=85u

let switch_ua = 1e6*switch_peak
let iq_core_off_ua = 1e6*core_off
let iq_parked_ua = 1e6*parked
let iq_running_ua = 1e6*running
let draws = vector(2)
let draws[0] = parked
let draws[1] = running
let iq_ua = 1e6*vecmax(draws)
let errors = vector(2)
let errors[0] = abs(odd_end - positive_end)
let errors[1] = abs(even_end - negative_end)
let err_mv = 1000*vecmax(errors)
print switch_ua run_peak iq_core_off_ua iq_parked_ua iq_running_ua iq_ua err_mv
.endc
.end
