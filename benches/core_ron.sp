core: pass array on-resistance at the dropout edge, gate at the pump rail

* VIN 250 mV over VOUT is the dropout limit at 50 mA, and the gate sits at
* VPUMP = VIN + 1.6 V, so the array must pass 50 mA here, under 5 Ohm
vin vin 0 2.05
vout vout 0 1.8
vg vg 0 3.65
vb vb 0 1.0
vss vss 0 0
visns isns 0 1.0
ven enable 0 2.05
iclamp ib_clamp 0 2u

xdut vin vss vout vg vb isns ib_clamp enable ldo_core

.control
op
let ron_ohm = (v(vin) - v(vout)) / i(vout)
print ron_ohm
.endc
.end
