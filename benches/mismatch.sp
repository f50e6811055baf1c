mismatch: VOUT at 10 mA and the ATEST sense current at 20 and 50 mA

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic})
vload lset 0 pwl(0 10m {test_at + 0.5u} 10m {test_at + 1.5u} 50m {test_at + 30.8u} 50m {test_at + 31.8u} 20m)

* tester forcing 1 V on ATEST
vforce force 0 1.0
rforce force atest 50

* the test stays beyond the correction runs
.param test_at = 1
.param load_dc = 10m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.98}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_estimate_limit = 3
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
* VOUT at 10 mA is read from the last correction pass. In the test the load
* is at 50 mA before the sense step and falls to 20 mA inside it, because the
* sense current needs up to 6 us after a load step to settle, at ss_cold, and
* the 50 mA reading then needs none. 25 clocks a step hold both readings.
alterparam test_at = 0.5u
alterparam tm_count = 25
reset
save v(vout) v(lset) i(vforce) v(xldo.sel0) v(xldo.sel1)
tran 10n 40.1u
wrdata mismatch.dat v(vout) v(lset) i(vforce) v(xldo.sel0) v(xldo.sel1)
.endc

.end
