* rc_buf: a resistor into a capacitor, with a time constant of 1.3 us at the largest test load
* R2 leaks 0.5 pA in every state, so that no state's leakage is zero
.subckt rc_buf A VGND VPWR Y
R1 A Y 650meg
C1 Y VGND 0.1f
R2 VPWR VGND 1e12
.ends
