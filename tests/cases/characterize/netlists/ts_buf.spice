* ts_buf: buffered A into Z through one transmission gate, which is on while EN is high
.subckt ts_buf A EN VGND VPWR Z
XN1 AB A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP1 AB A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XN2 D AB VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP2 D AB VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XN3 ENB EN VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP3 ENB EN VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XNT Z EN D VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XPT Z ENB D VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
.ends
