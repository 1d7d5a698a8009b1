* wc_bias
.subckt wc_bias IREF VBN VBP VCN VCP VDD VSS

* N REFERENCE
xm1 IREF IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1     ; 1 uA diode, long L for matching
xm2 VBP VBN VSS VSS sg13_hv_nmos w=4u l=10u ng=1       ; 0.5 uA into the P diode
xr1 IREF VBN VSS rsil w=0.5u l=2u                      ; gate link

* P REFERENCE
xm3 VBP VBP VDD VDD sg13_hv_pmos w=24u l=4u ng=48      ; 0.5 uA diode, same units as M11

* CASCODE BIASES
xm4 VCP VBN VSS VSS sg13_hv_nmos w=1u l=10u ng=1       ; 0.25 uA
xm4d VCP VCP VDD VDD sg13_hv_pmos w=1u l=3u ng=1    ; long diode, one overdrive above the sources
xm4p VCN VBP VDD VDD sg13_hv_pmos w=6u l=4u ng=12     ; 0.25 uA
xm4n VCN VCN VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1    ; long diode, one overdrive above the mirror
.ends wc_bias
