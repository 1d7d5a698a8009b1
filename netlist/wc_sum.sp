* wc_sum
.subckt wc_sum FN1 FN2A FN2B FP1 FP2A FP2B VBP VCP VCN GP GN VDD VSS

* P SOURCES
xm11 FN1 VBP VDD VDD sg13_hv_pmos w=24u l=4u ng=48     ; 1 uA, copies M3 unit for unit
xm12a FN2A VBP VDD VDD sg13_hv_pmos w=12u l=4u ng=24   ; 0.5 uA, half of M11
xm12b FN2B VBP VDD VDD sg13_hv_pmos w=12u l=4u ng=24   ; 0.5 uA, half of M11

* P CASCODES
xm13 X VCP FN1 VDD sg13_hv_pmos w=12u l=0.5u ng=4      ; small, to keep GP and GN light
xm14 GP VCP FN2A VDD sg13_hv_pmos w=6u l=0.5u ng=2     ; same W/L as M13 at half the current
xm15 GN VCP FN2B VDD sg13_hv_pmos w=6u l=0.5u ng=2     ; same W/L as M13 at half the current

* N CASCODES
xm16 X VCN FP1 VSS sg13_hv_nmos w=12u l=0.5u ng=4      ; gm/ID 29 at 0.66 uA, short for little drain area
xm17 GP VCN FP2A VSS sg13_hv_nmos w=6u l=0.5u ng=2     ; same W/L as M16, small for GP
xm18 GN VCN FP2B VSS sg13_hv_nmos w=6u l=0.5u ng=2     ; same W/L as M16, small for GN

* N MIRROR
* gm/ID 5 at L = 10 um. The kit's mismatch parameters give about 1.6% between M20a and M20b in
* 10 um2 each, and the tables put the mirror pole near 10 MHz. A wider mirror at higher gm/ID
* needs more area for the same matching and is slower.
xm19 FP1 X VSS VSS sg13_hv_nmos w=2u l=10u ng=2        ; 1.7 uA at rest
xm20a FP2A X VSS VSS sg13_hv_nmos w=1u l=10u ng=1      ; half of M19
xm20b FP2B X VSS VSS sg13_hv_nmos w=1u l=10u ng=1      ; half of M19

* FOLD NODE CLAMPS
* The P pair can push up to 1.1 uA into FP2A or FP2B while M20a may sink as little as 0.3 uA. These diodes
* stop the node near 0.8 V instead of at the tail node, so it recovers within the loop's time
* scale. At the 0.4 V rest level they draw under 1 nA at tt and up to 40 nA at fast_hot, which
* moves the comparator window by about 0.1 mV.
xc1 FP1 FP1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1        ; weak inversion at the 0.4 V rest level
xc2 FP2A FP2A VSS VSS sg13_hv_nmos w=1u l=2u ng=1      ; as xc1
xc3 FP2B FP2B VSS VSS sg13_hv_nmos w=1u l=2u ng=1      ; as xc1
.ends wc_sum
