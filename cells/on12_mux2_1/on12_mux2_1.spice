* on12_mux2_1: X = S ? A1 : A0, select inverter, two transmission gates onto M and a buffer of two inverters
.subckt on12_mux2_1 A0 A1 S VGND VPWR X
XMSN SB S VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XMSP SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XT0N A0 SB M VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XT0P A0 S M VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XT1N A1 S M VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XT1P A1 SB M VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XB1N Y1 M VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XB1P Y1 M VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
XB2N X Y1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XB2P X Y1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
.ends
