bias_hv: bias and loop at rest at 1 mA, for the slow, cold and 3.6 V crossing

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 1m

.param load_dc = 1m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(1m)}
.param vb0 = 0.78

.control
set settle_limit = 12
set settle_length = 8e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
reset
save v(vout) v(xldo.vb) v(xldo.xbias.st)
tran 10n 20u
wrdata bias_hv.dat v(vout) v(xldo.vb) v(xldo.xbias.st)
.endc

.end
