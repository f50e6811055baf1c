fb_step: 49 to 50 mA inside the fb test step with ATEST precharged to 1 V, and a stray 1 V force in that step

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic})
vload lset 0 pwl(0 49m {step_at} 49m {step_at + 100n} 50m)

* tester: high impedance with 1 V left on its pin, or forcing 1 V through 50 Ohm
vtester tester 0 1.0
rtester tester atest {tester_r}
.ic v(atest)=1

* the test, the step and the force stay beyond the correction runs
.param test_at = 1
.param step_at = 1
.param tester_r = 1e12
.param load_dc = 49m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 1.25}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

* The step moves VOUT by a fraction of a millivolt under the pump ripple and
* the precharge's own transient, so the fb step runs with and without it
* from one state with one step limit and a tight reltol, and the post script
* subtracts them.
.control
option reltol = 1e-5
alterparam test_at = 0.5u
reset
save v(vout) v(lset) v(xldo.sel0) v(xldo.sel1)
tran 2n 12u 0 2n
wrdata fb_step_quiet.dat v(vout) v(lset) v(xldo.sel0) v(xldo.sel1)

* The fb step starts at 2.1 us. In the sign-off run of commit d3ef438 the
* precharge's transient on VOUT was over by 5 us at tt and ss_hot, and the
* response to the load step settled within 1.1 us. The load step comes at
* 8 us and the record ends 4 us after it.
alterparam step_at = 8u
reset
save v(vout) v(lset) v(xldo.sel0) v(xldo.sel1)
tran 2n 12u 0 2n
wrdata fb_step.dat v(vout) v(lset) v(xldo.sel0) v(xldo.sel1)

* In that run the force's error peaked 0.2 us into the fb step and was
* under 1% of that peak 2 us later at tt and ss_hot, so this record ends
* at 8 us.
option reltol = 1e-3
alterparam step_at = 1
alterparam tester_r = 50
reset
save v(vout) v(xldo.sel0) v(xldo.sel1)
tran 20n 8u
wrdata fb_stray.dat v(vout) v(xldo.sel0) v(xldo.sel1)
.endc

.end
