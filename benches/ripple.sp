ripple: pump ripple on VOUT at 50 mA

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 50m

.param load_dc = 50m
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

.control
reset
save v(vout) v(xldo.vpump)
tran 5n 20u
wrdata ripple.dat v(vout) v(xldo.vpump)
.endc

.end
