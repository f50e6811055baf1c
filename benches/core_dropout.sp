core_dropout: VIN over VOUT of the drawn core at 50 mA at the dropout row's 2% point

* KLU keeps the operating point short on the resistance extraction
.options klu

* VOUT is held 2% low and the gate sits at the pump's rail over VIN, as the
* whole regulator leaves them there at ss_hot. A fixture loop sets VIN so
* that the array passes 50 mA.
.param vout_drop = 1.764
.param gate_over_vin = 1.61
.param load = 50m

vout vout 0 {vout_drop}
bsupply vin 0 v = 1.9 + 1e3 * ({load} - i(vout))
vgate vg vin {gate_over_vin}
venable enable vin 0
vb vb 0 1.0
vss vss 0 0
visns isns 0 1.0
iclamp ib_clamp 0 2u

xdut vin vss vout vg vb isns ib_clamp enable ldo_core

.control
op
let array_a = i(vout)
let headroom_mv = 1000 * (v(vin) - v(vout))
print array_a headroom_mv
.endc
.end
