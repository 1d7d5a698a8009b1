* wp_switch
.subckt wp_switch A B ON ONB VDD VSS

* TRANSMISSION GATE
* Its on-resistance sits between the buffer and the column, outside the loop. 20 mV steps through
* it into 30 pF and 600 pF hold at most 1.3 mV of ringing at every corner with half and with this
* width, so the width is set by the column's time constant alone.
xmn A ON B VSS sg13_hv_nmos w=10u l=0.45u ng=2      ; the column's time constant sets it
xmp A ONB B VDD sg13_hv_pmos w=20u l=0.4u ng=4      ; twice xmn for the holes' lower mobility
.ends wp_switch
