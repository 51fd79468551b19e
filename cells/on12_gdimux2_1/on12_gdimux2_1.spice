* on12_gdimux2_1: X = S ? A1 : A0, GDI stage onto N, S-steered restoring stage onto NB, output inverter
.subckt on12_gdimux2_1 A0 A1 S VGND VPWR X
XGP N S A0 VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.16
XGN N S A1 VGND sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35
XRP NB N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
XRN NB N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XSP1 NB N DP VPWR sky130_fd_pr__pfet_01v8 w=1.8 l=0.16
XSP2 DP S VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.8 l=0.16
XSN1 NB N DN VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XSN2 DN S VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
XON X NB VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XOP X NB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
.ends
