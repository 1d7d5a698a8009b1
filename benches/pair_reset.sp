pair_reset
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

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddc vddc 0 {vddc}
xirefp vdd irefp iref_source
xirefn vdd irefn iref_source

* CLOCK AND CONTROLS
* One line from the strobe at 1 us, then reset is asserted again at 11.1 us, in the middle of
* a line and off the sequence, and held past the end of the record.
* Every 1.2 V input is driven through 1 kohm with 2 ns edges and carries 50 fF of routing.
vclk clkdrive 0 pulse(0 {vddc} 0 2n 2n 98n 200n)
rclk clkdrive clk 1k
cwclk clk 0 50f
vrst rstdrive 0 pwl(0 0 0.3u 0 0.302u {vddc} 11.1u {vddc} 11.102u 0)
rrst rstdrive rst_n 1k
cwrst rst_n 0 50f
vld lddrive 0 pwl(0 0 0.9u 0 0.902u {vddc} 1.1u {vddc} 1.102u 0)
rld lddrive ld 1k
cwld ld 0 50f
rpol pol 0 1k
cwpol pol 0 50f

* DAC TAPS
* Both taps step to mid-scale 1 us into the reset, so each parked buffer takes the step's
* coupling on its own output.
vdacp dacp 0 pwl(0 {vdd-0.1} 12.1u {vdd-0.1} 12.12u {vdd/2})
vdacn dacn 0 pwl(0 0.1 12.1u 0.1 12.12u {vdd/2})
xtapp dacp vinp 0 dac_tap
xtapn dacn vinn 0 dac_tap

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
save v(xdut.outp) v(xdut.outn) v(col_odd) v(col_even) i(vdd) i(vddc)
tran 10n 37.1u 0 15n

* 15 us to 25 us after the DAC step
meas tran ring_positive pp v(xdut.outp) from=27.1u to=37.1u
meas tran ring_negative pp v(xdut.outn) from=27.1u to=37.1u
meas tran ring_odd pp v(col_odd) from=27.1u to=37.1u
meas tran ring_even pp v(col_even) from=27.1u to=37.1u
let drawn = -(i(vdd) + i(vddc))
meas tran held avg drawn from=27.1u to=37.1u
let rings = vector(4)
let rings[0] = ring_positive
let rings[1] = ring_negative
let rings[2] = ring_odd
let rings[3] = ring_even
let ring_mv = 1000*vecmax(rings)
let iq_ua = 1e6*held
print ring_mv iq_ua
.endc
.end
