restart: en low for 20 us at 50 mA, then the time until VOUT is back within 2%

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 pwl(0 {vlogic} {off_at} {vlogic} {off_at + 5n} 0 {off_at + 20u} 0 {off_at + 20.005u} {vlogic})
vstart start_drive 0 0
vload lset 0 {iload}

* en falls beyond the correction runs
.param off_at = 1
.param iload = 50m
.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 30e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam off_at = 5u
reset
save v(vout) v(en)
tran 10n 185u
wrdata restart.dat v(vout) v(en)
.endc

.end
