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
vclk clkdrive 0 pulse(0 {vddc} 0 1n 1n 99n 200n)
rclk clkdrive clk 1k
vrst rstdrive 0 pwl(0 0 0.3u 0 0.301u {vddc})
rrst rstdrive rst_n 1k
vld lddrive 0 pwl(0 0 0.9u 0 0.901u {vddc} 1.1u {vddc} 1.101u 0
+ 10.9u 0 10.901u {vddc} 11.1u {vddc} 11.101u 0
+ 20.9u 0 20.901u {vddc} 21.1u {vddc} 21.101u 0
+ 30.9u 0 30.901u {vddc} 31.1u {vddc} 31.101u 0
+ 40.9u 0 40.901u {vddc} 41.1u {vddc} 41.101u 0
+ 50.9u 0 50.901u {vddc} 51.1u {vddc} 51.101u 0)
rld lddrive ld 1k
vpol poldrive 0 pwl(0 0 11.1u 0 11.101u {vddc} 21.1u {vddc} 21.101u 0 31.1u 0 31.101u {vddc}
+ 41.1u {vddc} 41.101u 0 51.1u 0 51.101u {vddc})
rpol poldrive pol 1k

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
* point fails without a path to ground. 1 Tohm on every node moves a parked 1 pF output by
* 3 uV/us, a fiftieth of its leakage drift at tt.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(dacp) v(dacn) v(poldrive) v(col_odd) v(col_even) v(xdut.run) v(xdut.outp) v(xdut.outn) i(vdd)
tran 5n 61.1u 0 20n
set wr_singlescale
set wr_vecnames
wrdata pair.txt v(dacp) v(dacn) v(poldrive) v(col_odd) v(col_even) v(xdut.run) v(xdut.outp) v(xdut.outn) i(vdd)
.endc
.end
