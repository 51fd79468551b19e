* wrong_sense: an inverter, characterised against a card that calls it a buffer
.subckt wrong_sense A VGND VPWR Y
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
.ends
