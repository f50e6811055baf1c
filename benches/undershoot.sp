undershoot: 1 to 50 mA load step with 1 us edges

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
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam step_at = 3u
reset
save v(vout) v(lset) v(xldo.vb) v(xldo.rail_ok)
tran 5n 15u
wrdata undershoot.dat v(vout) v(lset) v(xldo.vb) v(xldo.rail_ok)
.endc

.end
