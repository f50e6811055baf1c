stability_light: 0.1 to 1 mA load steps with 100 ns edges

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 pwl(0 0.1m {up_at} 0.1m {up_at + 100n} 1m {up_at + 40u} 1m {up_at + 40.1u} 0.1m)

* the steps stay beyond the correction runs
.param up_at = 1
.param load_dc = 0.1m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62}
.param vb0 = 0.78

* In the sign-off run of commit d3ef438 the first whole pass read 2 to 5 mV
* of residual at three corners, and a second one confirmed the correction,
* so a short estimate pass takes the first.
.control
set settle_limit = 12
set settle_estimate_limit = 1
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam up_at = 5u
reset
save v(vout) v(lset)
tran 20n 85u
wrdata stability_light.dat v(vout) v(lset)
.endc

.end
