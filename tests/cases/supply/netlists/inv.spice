* inv: minimum inverter for tests of the supply search
.subckt inv A VGND VPWR Y
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ends
