* Corner letter check, n_lvt and pfet on-current at 0.5 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.options gmin=1e-15 abstol=1e-20 vntol=1e-10
.temp @TEMP@

vpwr vpwr 0 0.5

* one micron devices, |Vgs| = |Vds| = 0.5 V
vsense_n vpwr dn 0
xn dn vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
vsense_p dp 0 0
xp dp 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
op
let ion_n = i(vsense_n)
let ion_p = i(vsense_p)
echo "ion_n = $&ion_n"
echo "ion_p = $&ion_p"
.endc
.end
