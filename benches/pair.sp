pair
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
* 5 MHz, rising at every multiple of 200 ns. LD, POL and the DAC taps move on falling edges:
* each line starts with a strobe around the rising edge at 1 us + 10 us k, which drops EN, and
* POL and the DAC levels change 100 ns later, inside the dead time.
* Every 1.2 V input is driven through 1 kohm with 2 ns edges and carries 50 fF of routing.
vclk clkdrive 0 pulse(0 {vddc} 0 2n 2n 98n 200n)
rclk clkdrive clk 1k
cwclk clk 0 50f
vrst rstdrive 0 pwl(0 0 0.3u 0 0.302u {vddc})
rrst rstdrive rst_n 1k
cwrst rst_n 0 50f
vld lddrive 0 pwl(0 0 0.9u 0 0.902u {vddc} 1.1u {vddc} 1.102u 0
+ 10.9u 0 10.902u {vddc} 11.1u {vddc} 11.102u 0
+ 20.9u 0 20.902u {vddc} 21.1u {vddc} 21.102u 0
+ 30.9u 0 30.902u {vddc} 31.1u {vddc} 31.102u 0
+ 40.9u 0 40.902u {vddc} 41.1u {vddc} 41.102u 0
+ 50.9u 0 50.902u {vddc} 51.1u {vddc} 51.102u 0)
rld lddrive ld 1k
cwld ld 0 50f
vpol poldrive 0 pwl(0 0 11.1u 0 11.102u {vddc} 21.1u {vddc} 21.102u 0 31.1u 0 31.102u {vddc}
+ 41.1u {vddc} 41.102u 0 51.1u 0 51.102u {vddc})
rpol poldrive pol 1k
cwpol pol 0 50f

* DAC TAPS
* Dot inversion: POL alternates every line, so each column swaps between the taps' ranges and
* the first two lines swing both columns from rail to rail.
vdacp dacp 0 pwl(0 {vdd-0.1} 21.1u {vdd-0.1} 21.12u {vdd/2+0.5} 31.1u {vdd/2+0.5} 31.12u {vdd/2}
+ 41.1u {vdd/2} 41.12u {vdd-0.1} 51.1u {vdd-0.1} 51.12u {vdd/2+vdd/256})
vdacn dacn 0 pwl(0 0.1 21.1u 0.1 21.12u {vdd/2} 31.1u {vdd/2} 31.12u 0.1
+ 41.1u 0.1 41.12u {vdd/2-0.5} 51.1u {vdd/2-0.5} 51.12u {vdd/2-vdd/256})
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
save v(dacp) v(dacn) v(poldrive) v(col_odd) v(col_even) v(xdut.run) v(xdut.outp) v(xdut.outn) i(vdd)
tran 5n 61.1u 0 10n
set wr_singlescale
set wr_vecnames
wrdata pair.txt v(dacp) v(dacn) v(poldrive) v(col_odd) v(col_even) v(xdut.run) v(xdut.outp) v(xdut.outn) i(vdd)
.endc
.end
