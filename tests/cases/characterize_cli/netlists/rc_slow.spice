* rc_slow: rc_buf under another name, for a pilot that starts at half the window
.subckt rc_slow A VGND VPWR Y
R1 A Y 650meg
C1 Y VGND 0.1f
.ends
