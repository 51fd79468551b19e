* on12_inv_1 pfet width versus switching threshold at 0.5 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.options gmin=1e-15 abstol=1e-20 vntol=1e-10
.temp @TEMP@

vpwr vpwr 0 0.5

* Each inverter has its input tied to its output, so the operating point is
* exactly the DC switching threshold (VIN = VOUT).
.subckt inverter a y vpwr vgnd wn=0.42 wp=0.42
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

xinv042 m042 m042 vpwr 0 inverter wp=0.42
xinv064 m064 m064 vpwr 0 inverter wp=0.64
xinv084 m084 m084 vpwr 0 inverter wp=0.84
xinv100 m100 m100 vpwr 0 inverter wp=1.0
xinv126 m126 m126 vpwr 0 inverter wp=1.26

* swept copy of the 0.42 inverter as a check on the tied-input method
vin a 0 0
xswept a y042 vpwr 0 inverter wp=0.42

* on-current at |Vgs| = |Vds| = 0.5 V
vsense_n vpwr dn 0
xnon dn vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
vsense_p dp 0 0
xpon dp 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
op
let vm_wp042 = v(m042)
let vm_wp064 = v(m064)
let vm_wp084 = v(m084)
let vm_wp100 = v(m100)
let vm_wp126 = v(m126)
let ion_n = i(vsense_n)
let ion_p = i(vsense_p)
let ratio_p_n = (ion_p / 1.0) / (ion_n / 0.42)
echo "vm_wp042 = $&vm_wp042"
echo "vm_wp064 = $&vm_wp064"
echo "vm_wp084 = $&vm_wp084"
echo "vm_wp100 = $&vm_wp100"
echo "vm_wp126 = $&vm_wp126"
echo "ion_n = $&ion_n"
echo "ion_p = $&ion_p"
echo "ratio_p_n = $&ratio_p_n"

dc vin 0 0.5 0.0001
meas dc vm_sweep_wp042 when v(y042)=v(a)
.endc
.end
