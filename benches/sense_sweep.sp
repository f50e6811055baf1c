sense_sweep: the ATEST sense current at seven loads within one sense step

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* With tm_count = 160 each step lasts 80 us, and the sense step starts about
* 163 us after tm_start. The load climbs through seven levels of 11 us inside it.
vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic})
vload lset 0 pwl(0 2m {sense_at} 2m
+ {sense_at + 11u} 2m {sense_at + 12u} 5m {sense_at + 22u} 5m {sense_at + 23u} 10m
+ {sense_at + 33u} 10m {sense_at + 34u} 20m {sense_at + 44u} 20m {sense_at + 45u} 30m
+ {sense_at + 55u} 30m {sense_at + 56u} 40m {sense_at + 66u} 40m {sense_at + 67u} 50m)

vforce force 0 1.0
rforce force atest 50

.param test_at = 1
.param sense_at = {test_at + 164u}
.param load_dc = 2m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.75}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 40e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam test_at = 0.5u
alterparam tm_count = 160
reset
save v(vout) v(lset) i(vforce) v(xldo.sel0) v(xldo.sel1)
tran 10n 246u
wrdata sense_sweep.dat v(vout) v(lset) i(vforce) v(xldo.sel0) v(xldo.sel1)
.endc

.end
