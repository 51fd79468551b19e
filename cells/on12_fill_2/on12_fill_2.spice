* on12_fill_2: wells, implants and rails only
.subckt on12_fill_2 VGND VPWR
.ends
