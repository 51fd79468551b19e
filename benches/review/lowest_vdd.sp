* on12_inv_1 lowest working supply
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.options gmin=1e-15 abstol=1e-20 vntol=1e-10
.temp @TEMP@

vpwr vpwr 0 0.5
vin a 0 0
xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=@WP@ l=0.15

* Step the supply down from 500 mV in 10 mV steps. A supply passes when the
* transfer curve has |gain| above 1 and the output is within 10% of both rails.
* vdd_min is the last pass before the first failure.
.control
let millivolts = 500
let vdd_min = 0
let gain_at_min = 0
let voh_at_min = 0
let vol_at_min = 0
let still_passing = 1
while millivolts ge 10
  let vdd = millivolts / 1000
  let vstep = vdd / 1000
  alter vpwr dc = $&vdd
  dc vin 0 $&vdd $&vstep
  let gain_max = vecmax(abs(deriv(v(y))))
  let last = length(v(y)) - 1
  let voh = v(y)[0]
  let vol = v(y)[last]
  let pass = (gain_max gt 1) and (voh gt 0.9 * vdd) and (vol lt 0.1 * vdd)
  echo "step vdd $&vdd gain $&gain_max voh $&voh vol $&vol pass $&pass"
  if still_passing and pass
    let vdd_min = vdd
    let gain_at_min = gain_max
    let voh_at_min = voh
    let vol_at_min = vol
  else
    let still_passing = 0
  end
  let millivolts = millivolts - 10
end
echo "vdd_min = $&vdd_min"
echo "gain_at_min = $&gain_at_min"
echo "voh_at_min = $&voh_at_min"
echo "vol_at_min = $&vol_at_min"
.endc
.end
