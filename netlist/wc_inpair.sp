* wc_inpair
.subckt wc_inpair INP INN VBN VBP VCN VCP FN1 FN2A FN2B FP1 FP2A FP2B VDD VSS

* N PAIR
xm5 TN VBN VSS VSS sg13_hv_nmos w=3u l=10u ng=1        ; 0.5 uA tail, half of M1
xm7 FN1 INN TN VSS sg13_hv_nmos w=20u l=2.5u ng=80      ; weak inversion, 25 um2 for offset
xm6a FN2A INP TN VSS sg13_hv_nmos w=8.75u l=2.5u ng=35     ; M6 halves, one a comparator
xm6b FN2B INP TN VSS sg13_hv_nmos w=11.25u l=2.5u ng=45

* P PAIR
xm10 TP VBP VDD VDD sg13_hv_pmos w=48u l=4u ng=96      ; 1 uA tail, twice M3
xm9 FP1 INN TP VDD sg13_hv_pmos w=20u l=2.5u ng=80      ; weak inversion, 25 um2 for offset
xm8a FP2A INP TP VDD sg13_hv_pmos w=10.75u l=2.5u ng=43     ; M8 halves, one a comparator
xm8b FP2B INP TP VDD sg13_hv_pmos w=9.25u l=2.5u ng=37
xm10s VSS VCP TP VDD sg13_hv_pmos w=10u l=1u ng=2
.ends wc_inpair
