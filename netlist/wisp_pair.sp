* wisp_pair
.subckt wisp_pair VDD VSS VDDC IREFP IREFN VINP VINN COL_ODD COL_EVEN CLK RST_N POL LD

* SEQUENCER AND SUPPLY CROSSING
xseq CLK RST_N LD POL EN_CORE POL_CORE VDDC VSS pol_seq
xshiften EN_CORE EN_33 EN_33B HOLD VDD VDDC VSS wp_shift
xshiftpol POL_CORE POL_33 POL_33B HOLD VDD VDDC VSS wp_shift
xpor VDD VDDC READY HOLD VSS wp_por
xdecode EN_33 POL_33 READY RUN STRAIGHT STRAIGHT_B CROSSED CROSSED_B VDD VSS wp_decode

* BUFFERS
xpositive VDD VSS IREFP VINP OUTP RUN wisp_column
xnegative VDD VSS IREFN VINN OUTN RUN wisp_column

* HOLD CAPACITORS
* A parked output floats, and at 85 C the off output devices leak about 0.5 nA into it. On the
* routing alone that is 0.5 mV/us; these hold it to about a quarter of that while reset holds.
xholdp OUTP VSS cap_cmim w=45u l=45u      ; 3 pF, 2,000 um2
xholdn OUTN VSS cap_cmim w=45u l=45u

* ROUTING: POL LOW IS STRAIGHT
xpositiveodd OUTP COL_ODD STRAIGHT STRAIGHT_B VDD VSS wp_switch
xnegativeeven OUTN COL_EVEN STRAIGHT STRAIGHT_B VDD VSS wp_switch
xpositiveeven OUTP COL_EVEN CROSSED CROSSED_B VDD VSS wp_switch
xnegativeodd OUTN COL_ODD CROSSED CROSSED_B VDD VSS wp_switch

xwires OUTP OUTN VSS wp_wires
.ends wisp_pair
