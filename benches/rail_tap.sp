rail_tap: ATEST in the rail test step, precharged by the fb step, tester at high impedance

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic})

* full load, where the pump bursts most often
vload lset 0 50m

* the tester's pin keeps the 1 V of an earlier force
.ic v(atest)=1

* the test stays beyond the correction runs
.param test_at = 1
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

* 32 clocks a step is the least that reads fb, and the run ends just after
* the rail step
.control
alterparam test_at = 0.5u
alterparam tm_count = 32
reset
save v(atest) v(xldo.rail_tap) v(xldo.sel0) v(xldo.sel1)
tran 10n 36u
wrdata rail_tap.dat v(atest) v(xldo.rail_tap) v(xldo.sel0) v(xldo.sel1)
.endc

.end
