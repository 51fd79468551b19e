* on12_tap_1: ntap to VPWR and ptap to VGND, no devices
.subckt on12_tap_1 VGND VPWR
.ends
