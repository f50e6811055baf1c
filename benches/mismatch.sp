mismatch: VOUT at 10 mA and the ATEST sense current at 20 and 50 mA

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
* tm_start falls and rises again within the first sense step, so the second
* test starts as soon as the first one ends
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic} {test_at + 11.5u} {vlogic} {test_at + 11.505u} 0
+ {test_at + 12.5u} 0 {test_at + 12.505u} {vlogic})
vload lset 0 pwl(0 10m {test_at + 0.5u} 10m {test_at + 1.5u} 50m {test_at + 13.2u} 50m {test_at + 14.2u} 20m)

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
* A short pass may end the correction here, because 2 mV of residual moves
* VOUT at 10 mA by about 0.1 mV through the loop's gain, and the sense
* readings do not depend on the servo's balance.
set settle_estimate_final = 1
* Short passes go on until one reads under 2 mV. In the first six samples at
* tt the three that had needed a whole pass ended on a second short pass
* instead, 5 us sooner, with VOUT the same to 0.01 mV.
set settle_estimate_switch = 2m
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
* VOUT at 10 mA is read from the last correction pass. The test then runs
* two sequences of 7 clocks a step, with the sense step of the first at 50 mA
* and that of the second at 20 mA. Each load step ends at least 10 us before
* its reading, because the sense current needs up to 6 us after a load step
* to settle, at ss_cold. Each reading lasts from 2.5 us into its 3.5 us step,
* where the clamp has settled, to 50 ns before the step ends. A 20 ns step
* moved the readings by under 0.001% against a 10 ns one, at tt.
alterparam test_at = 0.5u
alterparam tm_count = 7
reset
save v(vout) v(lset) i(vforce) v(xldo.sel0) v(xldo.sel1)
tran 20n 26.1u
wrdata mismatch.dat v(vout) v(lset) i(vforce) v(xldo.sel0) v(xldo.sel1)
.endc

.end
