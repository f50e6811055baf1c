weak_pump_sag: pump loaded below its threshold after start-up, then a test sequence

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* bench load switched onto VPUMP, and tm_start after it
sweak xldo.vpump weak_node sag_control 0 bench_switch
rweak weak_node 0 {rweak}
vsag sag_control 0 pwl(0 0 {sag_at} 0 {sag_at + 100n} 1)
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.param rweak = 75k

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {sag_at + 5u} 0 {sag_at + 5.005u} {vlogic})
vload lset 0 1m

* the load and tm_start stay beyond the correction runs
.param sag_at = 1
.param load_dc = 1m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(1m)}
.param vb0 = 0.78

.control
set settle_limit = 12
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam sag_at = 5u
reset
save v(vout) v(xldo.vpump) v(xldo.rail_ok) v(xldo.rail_high) v(xldo.rst_n) v(tm_start) v(tm_fail)

* the record ends 5 us after tm_fail rises, and at 150 us at the latest
stop when v(tm_fail) > 0.9
tran 10n 150u
let record_end = time[length(time) - 1]
if record_end < 149.9u
  let tail_end = record_end + 5u
  delete all
  stop when time > $&tail_end
  resume
end
wrdata weak_pump.dat v(vout) v(xldo.vpump) v(xldo.rail_ok) v(xldo.rail_high) v(xldo.rst_n) v(tm_start) v(tm_fail)
.endc

.end
