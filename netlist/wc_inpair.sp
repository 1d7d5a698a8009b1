* wc_inpair
.subckt wc_inpair INP INN VBN VBP VCP FN1 FN2A FN2B FP1 FP2A FP2B VDD VSS

* N PAIR
xm5 TN VBN VSS VSS sg13_hv_nmos w=3u l=10u ng=1            ; 0.75 uA, below M11 so FN1 never starves
xm7 FN1 INN TN VSS sg13_hv_nmos w=20u l=2.5u ng=80         ; 80 units of 0.25 um, gm/ID 26, 50 um2 for offset
xm6a FN2A INP TN VSS sg13_hv_nmos w=8.75u l=2.5u ng=35     ; 35 units, the GP comparator's half
xm6b FN2B INP TN VSS sg13_hv_nmos w=11.25u l=2.5u ng=45    ; 45 units, the GN comparator's half

* P PAIR
xm10 TP VBP VDD VDD sg13_hv_pmos w=48u l=4u ng=96          ; 2 uA, twice M3, for gm at the lower rail
xm9 FP1 INN TP VDD sg13_hv_pmos w=20u l=2.5u ng=80         ; 80 units of 0.25 um, gm/ID 23, 50 um2 for offset
xm8a FP2A INP TP VDD sg13_hv_pmos w=10.75u l=2.5u ng=43    ; 43 units, the GP comparator's half
xm8b FP2B INP TP VDD sg13_hv_pmos w=9.25u l=2.5u ng=37     ; 37 units, the GN comparator's half

* P TAIL CLAMP
* Takes over the tail current once the P pair runs out of headroom near VDD. Without it the
* tail node charges to VDD and dumps that charge into the fold nodes on the way back, which
* kept a 30 pF load in a limit cycle at 2.65 V.
xm10s VSS VCP TP VDD sg13_hv_pmos w=10u l=1u ng=2          ; weak inversion at 2 uA, clamps TP near VDD - 0.15 V
.ends wc_inpair
