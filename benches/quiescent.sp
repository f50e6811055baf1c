quiescent: current from VIN at no load with the pump running

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 0

.param load_dc = 0
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62}
.param vb0 = 0.78

.control
set settle_limit = 12
set settle_length = 8e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
reset
save i(vsupply)
tran 10n 20u
wrdata quiescent.dat i(vsupply)
.endc

.end
