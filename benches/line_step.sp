line_step: VIN from 2.7 to 3.6 V and back in 1 us edges at 50 mA

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 pwl(0 {vlow} {step_at} {vlow} {step_at + 1u} {vhigh} {step_at + 41u} {vhigh} {step_at + 42u} {vlow})
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 50m

* the steps stay beyond the correction runs
.param vlow = 2.7
.param vhigh = 3.6
.param step_at = 1
.param load_dc = 50m
.param vout0 = 1.8
.param vpump0 = {vlow + 1.6}
.param vg0 = {vout0 + 1.25}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 12e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam step_at = 3u
reset
save v(vout) v(vin) v(xldo.vpump)
tran 10n 85u
wrdata line_step.dat v(vout) v(vin) v(xldo.vpump)
.endc

.end
