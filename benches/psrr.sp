psrr: rejection of 50 mV at 100 kHz on VIN at 50 mA, pump running

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 sin({vdd} {ripple_in} 100k)
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 50m

.param ripple_in = 0
.param load_dc = 50m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 1.25}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam ripple_in = 50m
reset
save v(vout) v(vin)
tran 10n 50u
wrdata psrr.dat v(vout) v(vin)
.endc

.end
