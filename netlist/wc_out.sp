* wc_out
.subckt wc_out GP GN VOUT1 VOUT VDD VSS

* FIRST STAGE
xm21 VOUT1 GP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xm22 VOUT1 GN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* SECOND STAGE
xm23 VOUT GP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=4    ; eight times M21
xm24 VOUT GN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4   ; eight times M22

* COMPENSATION
xrc VOUT1 VOUT VSS rsil w=0.5u l=700u                  ; about 10 kohm
.ends wc_out
