* wc_bias
.subckt wc_bias IREF VBP VCN VCP VDD VSS

* N REFERENCE
xm1 IREF IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1     ; 1 uA at gm/ID 8, long L so the tails copy it closely
xm2 VBP IREF VSS VSS sg13_hv_nmos w=2u l=10u ng=1      ; half of M1, 0.5 uA into M3

* P REFERENCE
xm3 VBP VBP VDD VDD sg13_hv_pmos w=12u l=8u ng=2       ; 0.5 uA, half of M11 at the same L, so the fold sources copy it

* CASCODE BIASES
xm4 VCP IREF VSS VSS sg13_hv_nmos w=1u l=10u ng=1      ; 0.25 uA
xm4d VCP VCP VDD VDD sg13_hv_pmos w=1u l=3u ng=1       ; W/L 1/3 puts VCP 0.85 V below VDD
xm4p VCN VBP VDD VDD sg13_hv_pmos w=6u l=8u ng=1       ; 0.25 uA, half of M3
xm4n VCN VCN VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1    ; gm/ID 4, so the fold nodes sit 0.4 V up for the mirror
.ends wc_bias
