* bad_model: an inverter on a device model that the kit does not have
.subckt bad_model A VGND VPWR Y
X1 Y A VGND VGND nokit_nfet w=0.42 l=0.15
X2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
