push: VOUT at no load with 1 mA pushed into it, which only the output discharge can take

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 pwl(0 0 {push_at} 0 {push_at + 1u} -1m)

* the push stays beyond the correction runs
.param push_at = 1
.param load_dc = 0
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

* 1 mA lifts 1 uF by 1 mV/us, so the record holds the rise and the catch. It
* ends once VOUT has moved by under 0.5 mV over 10 us, looked at every 5 us
* from 25 us, and at 50 us at the latest.
.control
alterparam push_at = 1u
reset
save v(vout) v(lset)
stop when time > 25u
tran 20n 50u
while 1
  let record_end = time[length(time) - 1]
  let window_start = record_end - 10u
  meas tran window_top max v(vout) from=$&window_start to=$&record_end
  meas tran window_bottom min v(vout) from=$&window_start to=$&record_end
  if window_top - window_bottom < 0.5m or record_end >= 49.9u
    break
  end
  let next_look = record_end + 5u
  delete all
  stop when time > $&next_look
  resume
end
wrdata push.dat v(vout) v(lset)
.endc

.end
