* tg_mux2: select inverter, transmission gates from A0 and A1 into M, two-inverter output buffer
.subckt tg_mux2 A0 A1 S VGND VPWR Y
XNS SB S VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XPS SB S VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XN0 M SB A0 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP0 M S A0 VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XN1 M S A1 VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP1 M SB A1 VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XN2 MB M VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP2 MB M VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
XN3 Y MB VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
XP3 Y MB VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
.ends
