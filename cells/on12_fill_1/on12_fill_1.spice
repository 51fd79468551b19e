* on12_fill_1: wells, implants and rails only
.subckt on12_fill_1 VGND VPWR
.ends
