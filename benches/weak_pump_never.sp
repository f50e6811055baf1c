weak_pump_never: start with a pump that never reaches its threshold, then a test sequence

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* The bench load holds VPUMP below the skip comparator's threshold from the
* start, so rail_ok comes from the timer alone.
rweak xldo.vpump 0 {rweak}
.param rweak = 75k

vsupply supply 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.005u {vlogic})
vload lset 0 1m

* tm_start rises every 10 us from 80 us, so a test starts soon after rst_n
* is released, at 79 us at tt, since rail_ok comes from the 45 us timer
* here. A test that misses the 80 us edge starts at 90 us, within the record.
vstart start_drive 0 pulse(0 {vlogic} 80u 5n 5n 5u 10u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xldo.vpump) v(xldo.rail_ok) v(xldo.rail_high) v(xldo.rst_n) v(tm_start) v(tm_fail)

* the record ends 5 us after tm_fail rises, and at 245 us at the latest
stop when v(tm_fail) > 0.9
tran 10n 245u
let record_end = time[length(time) - 1]
if record_end < 244.9u
  let tail_end = record_end + 5u
  delete all
  stop when time > $&tail_end
  resume
end
wrdata weak_pump.dat v(vout) v(xldo.vpump) v(xldo.rail_ok) v(xldo.rail_high) v(xldo.rst_n) v(tm_start) v(tm_fail)
.endc

.end
