* Floating read bus level against gmin
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
* Femtoamp leakage sets the bus, so abstol is tightened well below the default 1 pA.
.options gmin=1e-15 abstol=1e-20 vntol=1e-10
.temp @TEMP@

vpwr vpwr 0 0.5

* The sense sources split the bus, so i(vsense_down) is the total current
* into the five pull-down drains and i(vsense_up) the current out of the two pull-ups.
vsense_down bus bus_down 0
vsense_up bus_up bus 0

* read ports, off
xread1 bus_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xread2 bus_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xread3 bus_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xread4 bus_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xread5 bus_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* pull-ups, off
xpullup_hvt bus_up vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xpullup bus_up vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* Forced copy of the bus. At ss -40C the floating .op level moves by up to
* 0.3 mV with the tolerances and the order of the gmin steps, so we also take
* the level where the swept pull-up and pull-down currents cross.
vforce forced 0 0
vforce_down forced forced_down 0
vforce_up forced_up forced 0
xforce_read1 forced_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xforce_read2 forced_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xforce_read3 forced_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xforce_read4 forced_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xforce_read5 forced_down 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xforce_pullup_hvt forced_up vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xforce_pullup forced_up vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.nodeset v(bus)=0.45

.control
option gmin=1e-15
op
let level_op_g15 = v(bus)
let i_down_op_g15 = i(vsense_down)
echo "level_op_g15 = $&level_op_g15"
echo "i_down_op_g15 = $&i_down_op_g15"
dc vforce 0 0.5 0.0001
let net = i(vforce_up) - i(vforce_down)
let i_down = i(vforce_down)
meas dc level_cross_g15 when net=0
meas dc i_down_cross_g15 find i_down when net=0

option gmin=1e-18
op
let level_op_g18 = v(bus)
let i_down_op_g18 = i(vsense_down)
echo "level_op_g18 = $&level_op_g18"
echo "i_down_op_g18 = $&i_down_op_g18"
dc vforce 0 0.5 0.0001
let net = i(vforce_up) - i(vforce_down)
let i_down = i(vforce_down)
meas dc level_cross_g18 when net=0
meas dc i_down_cross_g18 find i_down when net=0

option gmin=1e-19
op
let level_op_g19 = v(bus)
let i_down_op_g19 = i(vsense_down)
echo "level_op_g19 = $&level_op_g19"
echo "i_down_op_g19 = $&i_down_op_g19"
dc vforce 0 0.5 0.0001
let net = i(vforce_up) - i(vforce_down)
let i_down = i(vforce_down)
meas dc level_cross_g19 when net=0
meas dc i_down_cross_g19 find i_down when net=0
.endc
.end
