"""Liberty from ngspice runs on extracted netlists."""
