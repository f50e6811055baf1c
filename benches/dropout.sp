dropout: VIN stepped down from 2.7 V at 50 mA until VOUT has fallen 2%, then back

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* 15 us plateaus 25 mV apart from {first} down to 1.8 V, then the exit step
* back to 2.7 V. VPUMP falls only 3 to 5 mV/us in dropout, so a 25 mV step
* needs up to 8 us, and the last quarter of each plateau is read.
vsupply supply 0 pwl(0 {first} {down_at + 15u} {first}
+ {down_at + 15.2u} 2 {down_at + 30u} 2 {down_at + 30.2u} 1.975 {down_at + 45u} 1.975
+ {down_at + 45.2u} 1.95 {down_at + 60u} 1.95 {down_at + 60.2u} 1.925 {down_at + 75u} 1.925
+ {down_at + 75.2u} 1.9 {down_at + 90u} 1.9 {down_at + 90.2u} 1.875 {down_at + 105u} 1.875
+ {down_at + 105.2u} 1.85 {down_at + 120u} 1.85 {down_at + 120.2u} 1.825 {down_at + 135u} 1.825
+ {down_at + 135.2u} 1.8 {down_at + 150u} 1.8 {down_at + 150.2u} 2.7)
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 50m

* The staircase starts inside the lock-out's hysteresis, where the operating
* point could take either state, so the lock-out starts as VIN coming down
* from 2.7 V leaves it.
.ic v(xldo.xbias.ok)={first} v(xldo.xbias.ok_b)=0

* the steps stay beyond the correction runs
.param first = 2.7
.param down_at = 1
.param load_dc = 50m
.param vout0 = 1.8
.param vpump0 = 4.3
.param vg0 = {vout0 + 1.25}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
* The clock's edges, not this 20 ns step, set most time points. Against a
* 10 ns step the dropout moved by 0.02 mV and the plateau's pump offset error
* by 0.26 mV at tt, for 9% less CPU time.
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
* reference level at 2.7 V
reset
save v(vout) v(vin) v(xldo.vb)
tran 20n 10u
meas tran vout_reference avg v(vout) from=5u to=10u
wrdata dropout_reference.dat v(vout) v(vin) v(xldo.vb)
let vout_limit = 0.98 * vout_reference
set vout_limit = "$&vout_limit"

* The staircase starts at 2.025 V from the settled loop, just above the VIN
* at which the row's 250 mV limit lies, so a dropout at the limit still shows
* its crossing. VPUMP starts below its threshold so that the pump brings it
* up and no plateau starts high.
alterparam first = 2.025
alterparam down_at = 0
alterparam vpump0 = 3.475
reset
save v(vout) v(vin) v(supply) v(xldo.vg) v(xldo.vpump) v(xldo.vb)
tran 20n 170u
wrdata dropout.dat v(vout) v(vin) v(supply) v(xldo.vg) v(xldo.vpump) v(xldo.vb)

* Settled rail at the plateau where VOUT first crosses the 2% line, again
* from below. The loop starts where the staircase left it, because a gate
* still climbing from its 2.7 V level loads the weak pump at this VIN. The
* state is read 1 us after the crossing, because VOUT can cross on the 0.2 us
* edge into that plateau.
meas tran drop_time when v(vout)=$vout_limit fall=1
let hold_from = drop_time + 1u
meas tran drop_supply find v(supply) at=$&hold_from
meas tran drop_vout find v(vout) at=$&hold_from
meas tran drop_vg find v(xldo.vg) at=$&hold_from
meas tran drop_vb find v(xldo.vb) at=$&hold_from
let hold_pump = drop_supply + 1.5
alterparam first = $&drop_supply
alterparam down_at = 1
alterparam vpump0 = $&hold_pump
alterparam vout0 = $&drop_vout
alterparam vg0 = $&drop_vg
alterparam vb0 = $&drop_vb
reset
save v(vin) v(xldo.vpump)
tran 20n 30u
wrdata dropout_hold.dat v(vin) v(xldo.vpump)
.endc

.end
