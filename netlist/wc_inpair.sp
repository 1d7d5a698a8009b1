* wc_inpair
.subckt wc_inpair INP INN VBN VBP VCP FN1 FN2A FN2B FP1 FP2A FP2B EN ENB VDD VSS

* N PAIR
xm5 TN VBN TNS VSS sg13_hv_nmos w=3u l=10u ng=1            ; 0.75 uA, below M11 so FN1 never starves
xm5e TNS EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        ; park: opens the N tail at the rail, under 1 mV drop
xm7 FN1 INN TN VSS sg13_hv_nmos w=20.16u l=2.5u ng=14         ; 14 fingers of 1.44 um, 50 um2, gm/ID 26
xm6a FN2A INP TN VSS sg13_hv_nmos w=8.64u l=2.5u ng=6       ; 6 fingers, the GP comparator's half
xm6b FN2B INP TN VSS sg13_hv_nmos w=11.52u l=2.5u ng=8      ; 8 fingers, the GN comparator's half

* P PAIR
xm10 TP VBP TPS VDD sg13_hv_pmos w=24u l=4u ng=4           ; 2 uA, W/L four times M3's at half its L to save area
xm10e TPS ENB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1        ; park: opens the P tail at the rail, under 1 mV drop
xm9 FP1 INN TP VDD sg13_hv_pmos w=20.02u l=2.5u ng=26        ; 26 fingers of 0.77 um, 50 um2, gm/ID 15
xm8a FP2A INP TP VDD sg13_hv_pmos w=10.78u l=2.5u ng=14     ; 14 fingers, the GP comparator's half
xm8b FP2B INP TP VDD sg13_hv_pmos w=9.24u l=2.5u ng=12      ; 12 fingers, the GN comparator's half

* P TAIL CLAMP
* Takes over the tail current once the P pair runs out of headroom near VDD. Without it the
* tail node charges to VDD and dumps that charge into the fold nodes on the way back, which
* kept a 30 pF load in a limit cycle at 2.65 V.
xm10s VSS VCP TP VDD sg13_hv_pmos w=10u l=1u ng=2          ; weak inversion at 2 uA, clamps TP near VDD - 0.15 V
.ends wc_inpair
