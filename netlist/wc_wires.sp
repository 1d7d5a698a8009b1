* wc_wires
.subckt wc_wires VIN VOUT1 GP GN FN1 FN2 FP1 FP2 VSS
cvin VIN VSS 10f
cvout1 VOUT1 VSS 15f
cgp GP VSS 5f
cgn GN VSS 5f
cfn1 FN1 VSS 3f
cfn2 FN2 VSS 3f
cfp1 FP1 VSS 3f
cfp2 FP2 VSS 3f
.ends wc_wires
