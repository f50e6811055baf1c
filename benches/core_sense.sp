core_sense: sense current of the drawn core against load/1000 at 20 and 50 mA

* KLU keeps the operating point short on the resistance extraction
.options klu

* VOUT is held at 1.8 V and the gate is set by a fixture loop on the array's
* current, so both loads are read at the operating point that the regulator
* holds. The sense line is held at the tester's 1 V.
vin vin 0 {vdd}
venable enable vin 0
vout vout 0 1.8
vb vb 0 1.0
vss vss 0 0
visns isns 0 1.0
iclamp ib_clamp 0 2u
bgate vg 0 v = 2.9 + 1e3 * ({load} - i(vout))

.param load = 50m

xdut vin vss vout vg vb isns ib_clamp enable ldo_core

.control
op
let array_50ma_a = i(vout)
let sense_error_50ma_pct = 100 * (1000 * i(visns) / i(vout) - 1)
let gate_50ma_v = v(vg)
print array_50ma_a sense_error_50ma_pct gate_50ma_v

alterparam load = 20m
reset
op
let array_20ma_a = i(vout)
let sense_error_20ma_pct = 100 * (1000 * i(visns) / i(vout) - 1)
let gate_20ma_v = v(vg)
print array_20ma_a sense_error_20ma_pct gate_20ma_v
.endc
.end
