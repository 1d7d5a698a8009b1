* wc_wires
.subckt wc_wires VIN VOUT1 GP GN FN1 FN2A FN2B FP1 FP2A FP2B VSS
cvin VIN VSS 10f      ; input route across the pair quads
cvout1 VOUT1 VSS 15f  ; feedback route from the output stages back to the pairs
cgp GP VSS 5f         ; summing stage to the output gates
cgn GN VSS 5f
cfn1 FN1 VSS 3f       ; short fold routes inside the summing stage
cfn2a FN2A VSS 3f
cfn2b FN2B VSS 3f
cfp1 FP1 VSS 3f
cfp2a FP2A VSS 3f
cfp2b FP2B VSS 3f
.ends wc_wires
