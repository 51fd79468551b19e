* Switching threshold ladder for inverter sizing
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.options gmin=@GMIN@ abstol=1e-20 vntol=1e-10
.temp @TEMP@

.param wn0=@WN@ wp0=@WP@ dwn=@DWN@ dwp=@DWP@

vpwr vpwr 0 0.5

* input tied to output, so each operating point is the switching threshold
.subckt inverter a y vpwr vgnd wn=0.42 wp=0.42
xn y a vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends

xinv0 m0 m0 vpwr 0 inverter wn={wn0+0*dwn} wp={wp0+0*dwp}
xinv1 m1 m1 vpwr 0 inverter wn={wn0+1*dwn} wp={wp0+1*dwp}
xinv2 m2 m2 vpwr 0 inverter wn={wn0+2*dwn} wp={wp0+2*dwp}
xinv3 m3 m3 vpwr 0 inverter wn={wn0+3*dwn} wp={wp0+3*dwp}
xinv4 m4 m4 vpwr 0 inverter wn={wn0+4*dwn} wp={wp0+4*dwp}
xinv5 m5 m5 vpwr 0 inverter wn={wn0+5*dwn} wp={wp0+5*dwp}
xinv6 m6 m6 vpwr 0 inverter wn={wn0+6*dwn} wp={wp0+6*dwp}
xinv7 m7 m7 vpwr 0 inverter wn={wn0+7*dwn} wp={wp0+7*dwp}
xinv8 m8 m8 vpwr 0 inverter wn={wn0+8*dwn} wp={wp0+8*dwp}
xinv9 m9 m9 vpwr 0 inverter wn={wn0+9*dwn} wp={wp0+9*dwp}
xinv10 m10 m10 vpwr 0 inverter wn={wn0+10*dwn} wp={wp0+10*dwp}
xinv11 m11 m11 vpwr 0 inverter wn={wn0+11*dwn} wp={wp0+11*dwp}
xinv12 m12 m12 vpwr 0 inverter wn={wn0+12*dwn} wp={wp0+12*dwp}
xinv13 m13 m13 vpwr 0 inverter wn={wn0+13*dwn} wp={wp0+13*dwp}
xinv14 m14 m14 vpwr 0 inverter wn={wn0+14*dwn} wp={wp0+14*dwp}
xinv15 m15 m15 vpwr 0 inverter wn={wn0+15*dwn} wp={wp0+15*dwp}
xinv16 m16 m16 vpwr 0 inverter wn={wn0+16*dwn} wp={wp0+16*dwp}
xinv17 m17 m17 vpwr 0 inverter wn={wn0+17*dwn} wp={wp0+17*dwp}
xinv18 m18 m18 vpwr 0 inverter wn={wn0+18*dwn} wp={wp0+18*dwp}
xinv19 m19 m19 vpwr 0 inverter wn={wn0+19*dwn} wp={wp0+19*dwp}
xinv20 m20 m20 vpwr 0 inverter wn={wn0+20*dwn} wp={wp0+20*dwp}

.control
op
let k = 0
while k < 21
  let wn = @WN@ + k * @DWN@
  let wp = @WP@ + k * @DWP@
  set tag = $&k
  let vm = v(m$tag)
  echo "wn_$tag = $&wn"
  echo "wp_$tag = $&wp"
  echo "vm_$tag = $&vm"
  let k = k + 1
end
.endc
.end
