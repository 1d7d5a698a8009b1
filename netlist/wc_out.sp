* wc_out
.subckt wc_out GP GN VOUT1 VOUT VDD VSS

* FIRST STAGE
xm21 VOUT1 GP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1    ; one ninth of the drive flows through RC
xm22 VOUT1 GN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; one ninth of the drive flows through RC

* SECOND STAGE
* Settling at slow_hot is set by RC CL / (1 + m), not by slew: for M23 from 16 um down to
* 6 um the 600 pF figure stays within 4.66 to 4.78 us (runs/output_sizing.csv).
xm23 VOUT GP VDD VDD sg13_hv_pmos w=8u l=0.4u ng=4     ; m = 8, 0.8 mA at ss 85 C with |VDS| 1 V (9.8 um per mA)
xm24 VOUT GN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2    ; m = 8, 1.25 mA at ss 85 C with VDS 1 V

* COMPENSATION
* RC CL / (1 + m) is 0.67 us at 600 pF for the final approach and 33 ns at 30 pF, the most
* that settling leaves for damping the light load.
xrc VOUT1 VOUT VSS rsil w=0.5u l=700u                  ; 10 kohm
.ends wc_out
