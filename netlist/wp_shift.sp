* wp_shift
.subckt wp_shift IN OUT OUTB HOLD VDD VDDC VSS

* INPUT INVERTER
xmpi INB IN VDDC VDDC sg13_hv_pmos w=2u l=0.4u ng=1     ; 3.3 V device at 1.08 V: wide for its small overdrive
xmni INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* CROSS-COUPLED LATCH
* The pull-downs see only VDDC on their gates and must overpower a pull-up with the whole of VDD
* on its gate, so the pull-ups are long and narrow. At ss, -20 C, VDD 3.6 V the shifter still
* flips at VDDC 0.8 V.
xmn1 OUTB IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2     ; 60 times the pull-up's W/L
xmn2 OUT INB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xmp1 OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1     ; weak, so the pull-downs win at VDDC 1.08 V
xmp2 OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1

* CLAMP
* With VDDC at 0 neither pull-down conducts, and the low side of the latch floats near VDD/2,
* where it holds the decode's inverters half on. HOLD pulls OUT low until VDDC is valid.
xmnc OUT HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1     ; seven times xmp2's W/L, with VDD on its gate as well
.ends wp_shift
