* wc_park
.subckt wc_park EN ENB GP GN VDD VSS

* ENABLE INVERTER
xmi1 ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1       ; drives two small gates, no static current
xmi2 ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* PARK SWITCHES
* EN low holds GP at VDD and GN at VSS, so both output stages are off and VOUT floats. The
* input pairs' tails open at the same time (M5e, M10e), so the summing stage balances and each
* switch carries only the mismatch of its branch whatever the input does.
xmpg GP EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1      ; small, adds under 2 fF to GP
xmng GN ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    ; small, adds under 2 fF to GN
.ends wc_park
