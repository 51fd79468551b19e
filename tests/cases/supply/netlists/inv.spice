* inv: minimum inverter for tests of the supply search
.subckt inv A VGND VPWR Y
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.35
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.18
.ends
