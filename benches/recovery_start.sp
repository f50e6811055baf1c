recovery_start: start-up at 50 mA, then the time until VOUT is within 0.2% of its final value

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 pwl(0 {vlogic * running} 2u {vlogic * running} 2.005u {vlogic})
vstart start_drive 0 0
vload lset 0 {iload}

* running = 1 gives the settled run whose VOUT is the final value,
* running = 0 the start from en low
.param running = 1
.param iload = 50m
.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78

.control
set settle_limit = 12
set settle_length = 40e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
reset
save v(vout)
tran 10n 20u
wrdata recovery_final.dat v(vout)

alterparam running = 0
alterparam latched = 0
alterparam vout0 = 0
alterparam vg0 = 0
alterparam vb0 = 0
alterparam vpump0 = {vdd - 0.5}
reset
save v(vout) v(en)
tran 20n 800u
wrdata recovery_start.dat v(vout) v(en)
.endc

.end
