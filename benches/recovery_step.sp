recovery_step: 1 to 50 mA in 1 us, then the time until VOUT is back within 0.2%

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 pwl(0 1m {step_at} 1m {step_at + 1u} 50m)

* the step stays beyond the correction runs
.param step_at = 1
.param load_dc = 1m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.71}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 30e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam step_at = 5u
reset
save v(vout) v(lset)
tran 20n 800u
wrdata recovery_step.dat v(vout) v(lset)
.endc

.end
