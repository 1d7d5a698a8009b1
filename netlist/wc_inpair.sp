* wc_inpair
.subckt wc_inpair INP INN VBN VBP FN1 FN2 FP1 FP2 VDD VSS

* N PAIR
xm5 TN VBN VSS VSS sg13_hv_nmos w=2u l=10u ng=1        ; 0.5 uA tail, half of M1
xm6 FN2 INP TN VSS sg13_hv_nmos w=10u l=2.5u ng=2      ; weak inversion, 25 um2 for offset
xm7 FN1 INN TN VSS sg13_hv_nmos w=10u l=2.5u ng=2

* P PAIR
xm10 TP VBP VDD VDD sg13_hv_pmos w=12u l=4u ng=2       ; 1 uA tail, twice M3
xm8 FP2 INP TP VDD sg13_hv_pmos w=10u l=2.5u ng=2      ; weak inversion, 25 um2 for offset
xm9 FP1 INN TP VDD sg13_hv_pmos w=10u l=2.5u ng=2
.ends wc_inpair
