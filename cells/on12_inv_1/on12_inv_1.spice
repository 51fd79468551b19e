* on12_inv_1: inverter, nfet_01v8_lvt pull-down and pfet_01v8 pull-up
.subckt on12_inv_1 A VGND VPWR Y
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
.ends
