pair_control
.include netlist/wp_shift.sp
.include netlist/wp_por.sp
.include netlist/wp_decode.sp
.include netlist/wp_switch.sp

* SUPPLIES
vdd vdd 0 {vdd}
vddc vddc 0 {vddc}

* SEQUENCER OUTPUTS
* EN and POL as the sequencer's cells drive them, through 1 kohm with 1 ns edges. Every 2 us
* the state moves on: straight, off, POL high while off, crossed, off, POL low while off.
ven endrive 0 pwl(0 0 2u 0 2.001u {vddc} 4u {vddc} 4.001u 0 8u 0 8.001u {vddc} 10u {vddc} 10.001u 0)
ren endrive en_core 1k
vpol poldrive 0 pwl(0 0 6u 0 6.001u {vddc} 12u {vddc} 12.001u 0)
rpol poldrive pol_core 1k

* CONTROL
xshiften en_core en_33 en_33b hold vdd vddc 0 wp_shift
xshiftpol pol_core pol_33 pol_33b hold vdd vddc 0 wp_shift
xpor vdd vddc ready hold 0 wp_por
xdecode en_33 pol_33 ready run straight straight_b crossed crossed_b vdd 0 wp_decode

* NEXT STAGE: THE FOUR SWITCHES' GATES
vmid mid 0 {vdd/2}
xpositiveodd mid mid straight straight_b vdd 0 wp_switch
xnegativeeven mid mid straight straight_b vdd 0 wp_switch
xpositiveeven mid mid crossed crossed_b vdd 0 wp_switch
xnegativeodd mid mid crossed crossed_b vdd 0 wp_switch

.csparam supply={vdd}
.csparam core={vddc}
.options method=gear reltol=1e-4
.control
save v(en_core) v(pol_core) v(run) v(straight) v(straight_b) v(crossed) v(crossed_b) v(pol_33) v(ready) i(vdd) i(vddc)
tran 0.2n 14u 0 5n

* from the core-side edge to the gate drive that it moves
meas tran straight_on trig v(en_core) val='core/2' rise=1 targ v(straight) val='supply/2' rise=1
meas tran straight_off trig v(en_core) val='core/2' fall=1 targ v(straight) val='supply/2' fall=1
meas tran crossed_on trig v(en_core) val='core/2' rise=2 targ v(crossed) val='supply/2' rise=1
meas tran crossed_off trig v(en_core) val='core/2' fall=2 targ v(crossed) val='supply/2' fall=1
meas tran pol_up trig v(pol_core) val='core/2' rise=1 targ v(pol_33) val='supply/2' rise=1
meas tran pol_down trig v(pol_core) val='core/2' fall=1 targ v(pol_33) val='supply/2' fall=1
let delays = vector(6)
let delays[0] = straight_on
let delays[1] = straight_off
let delays[2] = crossed_on
let delays[3] = crossed_off
let delays[4] = pol_up
let delays[5] = pol_down
let delay_ns = 1e9*vecmax(delays)

* both paths at once, anywhere in the run
let both = 0.5*(v(straight) + v(crossed) - abs(v(straight) - v(crossed)))
meas tran overlap_v max both

* static draw of the whole control from both supplies, settled in each state
let drawn = -(i(vdd) + i(vddc))
meas tran state_off avg drawn from=1.5u to=2u
meas tran state_straight avg drawn from=3.5u to=4u
meas tran state_pol avg drawn from=7.5u to=8u
meas tran state_crossed avg drawn from=9.5u to=10u
meas tran state_back avg drawn from=13.5u to=14u
let draws = vector(5)
let draws[0] = state_off
let draws[1] = state_straight
let draws[2] = state_pol
let draws[3] = state_crossed
let draws[4] = state_back
let static_ua = 1e6*vecmax(draws)
print delay_ns overlap_v static_ua
.endc
.end
