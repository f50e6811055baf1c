clamp: sense current at ATEST after a 20 to 50 mA load step in the sense step

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic})
vload lset 0 pwl(0 20m {step_at} 20m {step_at + 100n} 50m)

* tester forcing 1 V on ATEST
vforce force 0 1.0
rforce force atest 50

* the test and the step stay beyond the correction runs
.param test_at = 1
.param step_at = 1
.param load_dc = 20m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 1.02}
.param vb0 = 0.78

* In the sign-off run of commit d3ef438 the first whole pass read 4 to 8 mV
* of residual at every corner, and one or two more confirmed the correction,
* so a short estimate pass takes the first.
.control
set settle_limit = 10
set settle_estimate_limit = 1
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
* 23 clocks a step put the sense step from about 27 to 38 us, which holds the
* settled sense before the load step and 6.5 us after it
alterparam test_at = 1u
alterparam step_at = 31u
alterparam tm_count = 23
reset
save i(vforce) v(lset)
tran 10n 37.5u
wrdata clamp.dat i(vforce) v(lset)
.endc

.end
