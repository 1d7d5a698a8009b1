* wc_sum
.subckt wc_sum FN1 FN2 FP1 FP2 VBP VCP VCN GP GN VDD VSS

* P SOURCES
xm11 FN1 VBP VDD VDD sg13_hv_pmos w=6u l=4u ng=1       ; 0.5 uA, gm/ID near 10 leaves 0.2 V headroom
xm12 FN2 VBP VDD VDD sg13_hv_pmos w=6u l=4u ng=1

* P CASCODES
xm13 X VCP FN1 VDD sg13_hv_pmos w=48u l=2u ng=48       ; 48 unit fingers
xm14 GP VCP FN2 VDD sg13_hv_pmos w=25u l=2u ng=25      ; half of M13 plus one finger
xm15 GN VCP FN2 VDD sg13_hv_pmos w=23u l=2u ng=23      ; half of M13 minus one finger

* N CASCODES
xm16 X VCN FP1 VSS sg13_hv_nmos w=48u l=2u ng=48       ; 48 unit fingers
xm17 GP VCN FP2 VSS sg13_hv_nmos w=23u l=2u ng=23      ; half of M16 minus one finger
xm18 GN VCN FP2 VSS sg13_hv_nmos w=25u l=2u ng=25      ; half of M16 plus one finger

* N MIRROR
xm19 FP1 X VSS VSS sg13_hv_nmos w=4u l=6u ng=1         ; gm/ID near 10 leaves 0.2 V headroom
xm20 FP2 X VSS VSS sg13_hv_nmos w=4u l=6u ng=1
.ends wc_sum
