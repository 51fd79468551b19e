* on12_mux2_1: select inverter, transmission gates from A0 and A1 onto M, two-inverter output buffer
.subckt on12_mux2_1 A0 A1 S VGND VPWR X
XMSN SB S VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMSP SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XT0N M SB A0 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XT0P M S A0 VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
XT1N M S A1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XT1P M SB A1 VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
XB1N Y1 M VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XB1P Y1 M VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XB2N X Y1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XB2P X Y1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
.ends
