* wp_decode
.subckt wp_decode EN POL READY RUN STRAIGHT STRAIGHT_B CROSSED CROSSED_B VDD VSS

* ENABLE, HELD LOW UNTIL READY
xmpa1 RUN_B EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xmpa2 RUN_B READY VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xmna1 RUN_B EN RUN_N VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmna2 RUN_N READY VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmpr RUN RUN_B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1      ; drives both buffers' park inputs
xmnr RUN RUN_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* POLARITY INVERTER
* Both paths are decoded from the one shifted POL, never from the shifter's two latch nodes, so
* a latch that powers up undecided can't turn on both.
xmpp POL_B POL VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xmnp POL_B POL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* STRAIGHT = RUN AND NOT POL
xmps1 STRAIGHT_B RUN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1     ; drives two 20 um PMOS gates
xmps2 STRAIGHT_B POL_B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmns1 STRAIGHT_B RUN STRAIGHT_N VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmns2 STRAIGHT_N POL_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmpsd STRAIGHT STRAIGHT_B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  ; drives two 10 um NMOS gates
xmnsd STRAIGHT STRAIGHT_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* CROSSED = RUN AND POL
xmpc1 CROSSED_B RUN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmpc2 CROSSED_B POL VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmnc1 CROSSED_B RUN CROSSED_N VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmnc2 CROSSED_N POL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xmpcd CROSSED CROSSED_B VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xmncd CROSSED CROSSED_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends wp_decode
