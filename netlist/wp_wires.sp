* wp_wires
.subckt wp_wires OUTP OUTN VSS

* ESTIMATED WIRE LOADS
* The pair is not drawn. Each buffer output runs to two transmission gates across the pair's
* width; about 1 pF is taken for that routing, the load a parked buffer is left on.
cwoutp OUTP VSS 1p
cwoutn OUTN VSS 1p
.ends wp_wires
