* wisp_column, a hand-written stand-in for the extracted netlist
.subckt wisp_column VDD VSS IREF VIN VOUT EN
X0 VOUT1 gp VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.4u pre_layout=0
X1 VOUT gp VDD VDD sg13_hv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.4u pre_layout=0
X2 VDD gp VOUT VDD sg13_hv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.4u pre_layout=0
X3 VOUT gp VDD VDD sg13_hv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.4u pre_layout=0
X4 VDD gp VOUT VDD sg13_hv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.4u pre_layout=0
X5 VOUT1 gn VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.45u pre_layout=0
X6 VOUT gn VSS VSS sg13_hv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.45u pre_layout=0
X7 VSS gn VOUT VSS sg13_hv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.45u pre_layout=0
X8 VSS VSS VSS VSS sg13_hv_nmos ad=0.4p pd=2u as=0 ps=0 w=2u l=0.45u pre_layout=0
X9 gp EN VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.4u pre_layout=0
X10 vout1 net_a VSS rsil l=70u w=0.5u
X11 net_b net_a VSS rsil l=70u w=0.5u
X12 net_b VOUT VSS rsil l=70u w=0.5u
X13 net_c net_d VSS rsil l=70u w=0.5u
Cw0 VOUT VSS 1e-15
.ends wisp_column
