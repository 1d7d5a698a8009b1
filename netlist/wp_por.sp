* wp_por
.subckt wp_por VDD VDDC READY HOLD VSS

* VDDC DETECTOR
* DETECT is pulled up through a diode and a PMOS whose gate is VDDC, so the pull-up is strong
* while VDDC is at 0 and falls to a few tens of nanoamps once VDDC is up. The capacitor holds
* DETECT at VDD while VDD ramps and the pull-up is not yet conducting.
xmpa DROP DROP VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1         ; one threshold off the pull-up's overdrive
xmpd DETECT VDDC DROP VDD sg13_hv_pmos w=0.3u l=30u ng=1     ; 6 to 77 nA with VDDC at its corner value
xcup DETECT VDD cap_cmim w=5u l=5u                           ; 37 fF, ten times the rest of DETECT
xmnd DETECT VDDC VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1      ; long, so READY rises at VDDC 0.73 to 0.92 V, where the shifters already flip

* OUTPUTS
xmpo READY DETECT VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xmno READY DETECT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmph HOLD READY VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1       ; drives both shifters' clamps
xmnh HOLD READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends wp_por
