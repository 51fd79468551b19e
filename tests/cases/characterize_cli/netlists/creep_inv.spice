* creep_inv: an inverter whose extra pull-up follows A through an RC of 100 us, far slower than its edges,
* so the rise after A has been high long is slower than the rise straight after A rose
.subckt creep_inv A VGND VPWR Y
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.18
XH Y N VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.18
R1 A N 10g
C1 N VGND 10f
.ends
