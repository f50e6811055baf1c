load_release: 50 mA released to no load in 1 us, then 50 mA again after a gap

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 pwl(0 50m {release_at} 50m {release_at + 1u} 0 {release_at + 1u + gap} 0 {release_at + 2u + gap} 50m)

* the release stays beyond the correction runs
.param release_at = 1
.param load_dc = 50m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(50m)}
.param vb0 = 0.78
.csparam gap_length = {gap}

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam release_at = 3u
reset
save v(vout) v(lset)

* VOUT's lowest point after the return comes 1.6 to 2.6 us after its step
let stop = 3u + gap_length + 10u
tran 10n $&stop
wrdata load_release.dat v(vout) v(lset)
.endc

.end
