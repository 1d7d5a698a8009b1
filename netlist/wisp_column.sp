* wisp_column
.subckt wisp_column VDD VSS IREF VIN VOUT EN
xbias IREF VBP VCN VCP VDD VSS wc_bias
xpair VIN VOUT1 IREF VBP VCP FN1 FN2A FN2B FP1 FP2A FP2B EN ENB VDD VSS wc_inpair
xsum FN1 FN2A FN2B FP1 FP2A FP2B VBP VCP VCN GP GN VDD VSS wc_sum
xout GP GN VOUT1 VOUT VDD VSS wc_out
xpark EN ENB GP GN VDD VSS wc_park
.ends wisp_column
