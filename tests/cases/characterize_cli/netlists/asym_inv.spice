* asym_inv: an inverter whose input also charges 10 fF through a switch that closes above 0.3 V and opens
* below 0.2 V, so a rising A takes the whole 0.5 V swing of X and a falling A only 0.3 V of it
.subckt asym_inv A VGND VPWR Y
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.18
S1 A X A VGND latch
C1 X VGND 10f
.model latch sw vt=0.25 vh=0.05 ron=1k roff=1e15
.ends
