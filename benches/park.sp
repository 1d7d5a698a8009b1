park
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xiref vdd iref iref_source

* DAC AND ENABLE
* Each line parks the buffer for 10 us. The DAC moves to the next level 2 us before EN rises,
* so the column still holds the old level when EN rises: 0.1 V to VDD - 0.1 V, then back.
vdac dac 0 pwl(0 0.1 28u 0.1 28.02u {vdd-0.1} 48u {vdd-0.1} 48.02u 0.1)
xtap dac vin 0 dac_tap
ven endrive 0 pwl(0 {vdd} 20u {vdd} 20.02u 0 30u 0 30.02u {vdd} 40u {vdd} 40.02u 0 50u 0 50.02u {vdd})
venb enbdrive 0 pwl(0 0 20u 0 20.02u {vdd} 30u {vdd} 30.02u 0 40u 0 40.02u {vdd} 50u {vdd} 50.02u 0)
ren endrive en 1k
renb enbdrive enb 1k

* BUFFER AND COLUMN
* VOUT carries 1 pF of its own routing. The column is reached through a transmission gate
* that opens with EN, as in the polarity pair.
xdut vdd 0 iref vin vout en wisp_column
cvout vout 0 1p
xtgn vout en col 0 sg13_hv_nmos w=10u l=0.45u ng=2
xtgp vout enb col vdd sg13_hv_pmos w=20u l=0.4u ng=4
ccol col 0 600p

.options method=gear reltol=1e-4
.control
save v(en) v(vout) v(col) i(vdd)
tran 5n 60u 0 20n
* The hold windows span five of the pair's 400 ns dead times, where a limit cycle of the
* unloaded buffer would show. Later the off output devices' leakage moves the floating VOUT by a
* few tenths of a millivolt per microsecond at fast_hot, printed as drift, and the DAC step
* couples about 15 mV into it through the input devices. The open gate keeps both from the column.
meas tran held_first pp v(vout) from=20.5u to=22.5u
meas tran held_second pp v(vout) from=40.5u to=42.5u
meas tran drift_from find v(vout) at=22.5u
meas tran drift_to find v(vout) at=28u
meas tran steady_first avg i(vdd) from=24u to=28u
meas tran steady_second avg i(vdd) from=44u to=48u
meas tran apart_first avg i(vdd) from=29u to=30u
meas tran apart_second avg i(vdd) from=49u to=50u
let holds = vector(2)
let holds[0] = held_first
let holds[1] = held_second
let pp_mv = 1000*vecmax(holds)
let draws = vector(4)
let draws[0] = steady_first
let draws[1] = steady_second
let draws[2] = apart_first
let draws[3] = apart_second
let iq_ua = -1e6*vecmin(draws)
let drift_mv_per_us = 1000*abs(drift_to - drift_from)/5.5
print pp_mv iq_ua drift_mv_per_us
set wr_singlescale
set wr_vecnames
wrdata park.txt v(en) v(col)
.endc
.end
