* on12_gdimux2_1: S falls from the DC point with S high, A0 low and A1 high
.lib "{models}" {process}
.temp {temp}
.option gmin=1e-18 abstol=1e-18 chgtol=1e-18 reltol=1e-3 method=trap gminsteps=0
.include "{netlist}"
vpwr vpwr 0 {vdd}
va0 a0 0 0
va1 a1 0 {vdd}
vs s 0 pulse({vdd} 0 {start} {ramp} {ramp} 1 2)
xdut a0 a1 s 0 vpwr x on12_gdimux2_1
cx x 0 {load}
.tran {step} {stop} 0 {step}
.meas tran f0_delay trig v(s) val={half} fall=1 targ v(x) val={half} fall=1
.end
