* wc_sum
.subckt wc_sum FN1 FN2A FN2B FP1 FP2A FP2B VBP VCP VCN GP GN VDD VSS

* P SOURCES
xm11 FN1 VBP VDD VDD sg13_hv_pmos w=24u l=4u ng=48     ; 0.5 uA in 48 unit fingers, as M3
xm12a FN2A VBP VDD VDD sg13_hv_pmos w=12u l=4u ng=24 ; half of M11 plus one finger, GP rests high
xm12b FN2B VBP VDD VDD sg13_hv_pmos w=12u l=4u ng=24 ; half of M11 less one finger, GN rests low

* P CASCODES
xm13 X VCP FN1 VDD sg13_hv_pmos w=12u l=0.5u ng=4
xm14 GP VCP FN2A VDD sg13_hv_pmos w=6u l=0.5u ng=2     ; half of M13
xm15 GN VCP FN2B VDD sg13_hv_pmos w=6u l=0.5u ng=2

* N CASCODES
xm16 X VCN FP1 VSS sg13_hv_nmos w=12u l=0.5u ng=4
xm17 GP VCN FP2A VSS sg13_hv_nmos w=6u l=0.5u ng=2     ; half of M16
xm18 GN VCN FP2B VSS sg13_hv_nmos w=6u l=0.5u ng=2

* N MIRROR
xm19 FP1 X VSS VSS sg13_hv_nmos w=2u l=10u ng=2       ; 48 unit fingers
xm20a FP2A X VSS VSS sg13_hv_nmos w=1u l=10u ng=1     ; half of M19
xm20b FP2B X VSS VSS sg13_hv_nmos w=1u l=10u ng=1
.ends wc_sum
