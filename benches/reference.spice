.subckt reference ibias vdd vss
* BIAS GENERATOR
* The chip's generator forces a bandgap voltage across a poly resistor of the kind used in the
* column, so the reference current follows 1/R over corners and temperature. The copy into ibias
* is a bench element, outside the column.
Vbandgap bandgap vss 1.2
XRref bandgap sense vss sky130_fd_pr__res_high_po_0p35 l=1205.1 $ 1.200 MOhm, 1 uA at tt and 27 C
Vsense sense vss 0
Fcopy vdd ibias Vsense 1
.ends reference
