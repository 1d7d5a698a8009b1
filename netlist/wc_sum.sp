* wc_sum
.subckt wc_sum FN1 FN2A FN2B FP1 FP2A FP2B VBP VCP VCN GP GN VDD VSS

* P SOURCES
xm11 FN1 VBP VDD VDD sg13_hv_pmos w=24u l=8u ng=4     ; 1 uA, twice M3
xm12a FN2A VBP VDD VDD sg13_hv_pmos w=12u l=8u ng=2    ; 0.5 uA, half of M11, 96 um2 for the window
xm12b FN2B VBP VDD VDD sg13_hv_pmos w=12u l=8u ng=2    ; 0.5 uA, half of M11, 96 um2 for the window

* P CASCODES
xm13 X VCP FN1 VDD sg13_hv_pmos w=12u l=0.5u ng=4      ; small, to keep GP and GN light
xm14 GP VCP FN2A VDD sg13_hv_pmos w=6u l=0.5u ng=2     ; same W/L as M13 at half the current
xm15 GN VCP FN2B VDD sg13_hv_pmos w=6u l=0.5u ng=2     ; same W/L as M13 at half the current

* N CASCODES
xm16 X VCN FP1 VSS sg13_hv_nmos w=12u l=0.5u ng=4      ; gm/ID 29 at 0.66 uA, short for little drain area
xm17 GP VCN FP2A VSS sg13_hv_nmos w=6u l=0.5u ng=2     ; same W/L as M16, small for GP
xm18 GN VCN FP2B VSS sg13_hv_nmos w=6u l=0.5u ng=2     ; same W/L as M16, small for GN

* N MIRROR
* gm/ID 5 at L = 7 um, about 2.3% between M20a and M20b by the kit's mismatch parameters. The
* mirror carries half of the loop's signal, and its gate X is the slowest node inside the loop:
* at L = 8 um a step of 0.2 V or more onto the P pair's hand-over still threw the loop into a
* 0.3 V limit cycle into 30 pF at ff, -20 C and 3.0 V (notes/handover-limit-cycle.md). A shorter
* mirror costs its matching, the largest share of the window's spread at 0.1 V.
xm19 FP1 X VSS VSS sg13_hv_nmos w=1.4u l=7u ng=2       ; 1.7 uA at rest, gm/ID 5
xm20a FP2A X VSS VSS sg13_hv_nmos w=0.7u l=7u ng=1     ; half of M19
xm20b FP2B X VSS VSS sg13_hv_nmos w=0.7u l=7u ng=1     ; half of M19

* FOLD NODE CLAMPS
* The P pair can push up to 1.1 uA into FP2A or FP2B while M20a may sink as little as 0.3 uA.
* These diodes stop the node near 0.8 V instead of at the tail node, so it recovers within the
* loop's time scale. Settled at 0.1 V, VDD/2 and 3.0 V they draw at most 0.8 nA at tt, 3.2 nA at
* slow_hot and 39 nA at fast_hot (xc2, the largest of the three).
xc1 FP1 FP1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1        ; weak inversion at the 0.4 V rest level
xc2 FP2A FP2A VSS VSS sg13_hv_nmos w=1u l=2u ng=1      ; as xc1
xc3 FP2B FP2B VSS VSS sg13_hv_nmos w=1u l=2u ng=1      ; as xc1
.ends wc_sum
