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
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam release_at = 1u
reset
save v(vout) v(lset)

* VOUT's lowest point after the return came 1.5 to 2.4 us after its step
* started in the sign-off run of commit d3ef438. The record ends once that
* point lies 1 us back, looked at every 1 us from 3 us after the step, and
* 10 us after it at the latest.
let return_at = 2u + gap_length
let first_look = return_at + 3u
let stop = return_at + 10u
set return_time = "$&return_at"
set stop_time = "$&stop"
stop when time > $&first_look
tran 20n $&stop
while 1
  let after = time gt $return_time
  let lowest = vecmin(v(vout) + 10 * (1 - after))
  let lowest_at = vecmax(time * after * (v(vout) le lowest))
  let record_end = time[length(time) - 1]
  if record_end - lowest_at >= 1u or record_end >= $stop_time - 10n
    break
  end
  let next_look = record_end + 1u
  delete all
  stop when time > $&next_look
  resume
end
wrdata load_release.dat v(vout) v(lset)
.endc

.end
