* wc_inpair
.subckt wc_inpair INP INN VBN VBP FN1 FN2A FN2B FP1 FP2A FP2B VDD VSS

* N PAIR
xm5 TN VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1        ; 0.5 uA tail, half of M1
xm7 FN1 INN TN VSS sg13_hv_nmos w=10u l=2.5u ng=2      ; weak inversion, 25 um2 for offset
xm6a FN2A INP TN VSS sg13_hv_nmos w=5u l=2.5u ng=1     ; M6 halves, one a comparator
xm6b FN2B INP TN VSS sg13_hv_nmos w=5u l=2.5u ng=1

* P PAIR
xm10 TP VBP VDD VDD sg13_hv_pmos w=48u l=4u ng=96      ; 1 uA tail, twice M3
xm9 FP1 INN TP VDD sg13_hv_pmos w=10u l=2.5u ng=2      ; weak inversion, 25 um2 for offset
xm8a FP2A INP TP VDD sg13_hv_pmos w=5u l=2.5u ng=1     ; M8 halves, one a comparator
xm8b FP2B INP TP VDD sg13_hv_pmos w=5u l=2.5u ng=1
.ends wc_inpair
