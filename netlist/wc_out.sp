* wc_out
.subckt wc_out GP GN VOUT1 VOUT VDD VSS

* FIRST STAGE
xm21 VOUT1 GP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1    ; one ninth of the drive flows through RC
xm22 VOUT1 GN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   ; one ninth of the drive flows through RC

* SECOND STAGE
xm23 VOUT GP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4    ; m = 8, 1.6 mA at ss 85 C with |VDS| 1 V (9.8 um per mA)
xm24 VOUT GN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4    ; m = 8, 2.5 mA at ss 85 C with VDS 1 V

* COMPENSATION
* RC CL / (1 + m) is 0.67 us at 600 pF for the final approach and 33 ns at 30 pF, the most
* that settling leaves for damping the light load.
xrc VOUT1 VOUT VSS rsil w=0.5u l=700u                  ; 10 kohm
.ends wc_out
