* GDI mux weak levels against the restoring inverter threshold
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
* The weak levels are set by leakage far below the default abstol of 1 pA,
* so abstol is tightened to keep the Newton loop from stopping early.
.options gmin=1e-18 abstol=1e-20 vntol=1e-10
.temp @TEMP@

* nfet widened so the threshold sits midway between the ss -40C weak levels
.param wskew_n=1.02 wskew_p=0.42

vpwr vpwr 0 0.5
va0 a0 0 0
va1 a1 0 0.5
vsel_hi sel_hi 0 0.5
vsel_lo sel_lo 0 0

.subckt gdi a0 a1 s n vpwr vgnd
xp n s a0 vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn n s a1 vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends

.subckt inverter a y vpwr vgnd wn=0.42 wp=0.42
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

* weak 1 through the nfet (S=1), weak 0 through the pfet (S=0)
xmux_hi a0 a1 sel_hi n_hi vpwr 0 gdi
xmux_lo a0 a1 sel_lo n_lo vpwr 0 gdi

* minimum and skewed restoring inverters on both mux outputs
xrestore_hi n_hi y_hi vpwr 0 inverter
xrestore_lo n_lo y_lo vpwr 0 inverter
xskew_hi n_hi z_hi vpwr 0 inverter wn={wskew_n} wp={wskew_p}
xskew_lo n_lo z_lo vpwr 0 inverter wn={wskew_n} wp={wskew_p}

* thresholds, input tied to output
xvm_min vm_min vm_min vpwr 0 inverter
xvm_skew vm_skew vm_skew vpwr 0 inverter wn={wskew_n} wp={wskew_p}

.control
op
let weak_0 = v(n_lo)
let weak_1 = v(n_hi)
let vm_min = v(vm_min)
let vm_skew = v(vm_skew)
let margin0_min = vm_min - weak_0
let margin1_min = weak_1 - vm_min
let margin0_skew = vm_skew - weak_0
let margin1_skew = weak_1 - vm_skew
let out0_min = v(y_lo)
let out1_min = v(y_hi)
let out0_skew = v(z_lo)
let out1_skew = v(z_hi)
echo "weak_0 = $&weak_0"
echo "weak_1 = $&weak_1"
echo "vm_min = $&vm_min"
echo "margin0_min = $&margin0_min"
echo "margin1_min = $&margin1_min"
echo "out0_min = $&out0_min"
echo "out1_min = $&out1_min"
echo "vm_skew = $&vm_skew"
echo "margin0_skew = $&margin0_skew"
echo "margin1_skew = $&margin1_skew"
echo "out0_skew = $&out0_skew"
echo "out1_skew = $&out1_skew"
.endc
.end
