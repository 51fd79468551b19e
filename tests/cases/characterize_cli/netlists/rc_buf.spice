* rc_buf: a resistor into a capacitor, with a time constant of 1.3 us at the largest test load
.subckt rc_buf A VGND VPWR Y
R1 A Y 650meg
C1 Y VGND 0.1f
.ends
