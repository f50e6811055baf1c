push: VOUT at no load with 1 mA pushed into it, which only the output discharge can take

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 pwl(0 0 {push_at} 0 {push_at + 1u} -1m)

* the push stays beyond the correction runs
.param push_at = 1
.param load_dc = 0
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

* 1 mA lifts 1 uF by 1 mV/us, so the record holds the rise, the catch and
* the level that the discharge holds
.control
alterparam push_at = 1u
reset
save v(vout) v(lset)
tran 10n 50u
wrdata push.dat v(vout) v(lset)
.endc

.end
