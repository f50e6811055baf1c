reenable: en low for 20 us from the settled circuit, VOUT until it is back within 2%, and rst_n against its rails

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* At no load the record goes on with a 0 to 50 mA step 150 us after en
* returns and then a second 20 us disable at 50 mA. At 10 mA it ends after
* the first re-enable.
vsupply supply 0 {vdd}
ven en_drive 0 pwl(0 {vlogic} {off_at} {vlogic} {off_at + 5n} 0 {off_at + 20u} 0 {off_at + 20.005u} {vlogic}
+ {second_off_at} {vlogic} {second_off_at + 5n} 0 {second_off_at + 20u} 0 {second_off_at + 20.005u} {vlogic})
vstart start_drive 0 0
vload lset 0 pwl(0 {iload} {step_at} {iload} {step_at + 1u} {step_load})

* en falls beyond the correction runs
.param iload = 0
.param off_at = 1
.param step_at = {off_at + 170u}
.param second_off_at = {step_at + 25u}
.param step_load = {iload < 1u ? 50m : iload}
.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78
.csparam load_first = {iload}

.control
set settle_limit = 12
set settle_length = 8e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam off_at = 5u

* the second disable only at no load, after the 50 mA step
set last_off = 5e-6
if load_first > 1u
  alterparam second_off_at = 1
else
  set last_off = 200e-6
end
let value = $last_off + 40u
set first_look = "$&value"
let value = $last_off + 171u
set last_look = "$&value"
reset
save v(vout) v(en) v(lset) v(xldo.rst_n)

* The record ends once VOUT has stayed within 2% of 1.8 V for 10 us,
* looked at every 5 us from 20 us after en returns, and just beyond 150 us
* after en returns at the latest, where the figure has failed whatever
* follows. The servo's tail after a re-enable stays within 10 mV.
stop when time > $first_look
tran 10n $last_look
while 1
  let outside = abs(v(vout) - 1.8) gt 36m
  let last_outside = vecmax(time * outside)
  let record_end = time[length(time) - 1]
  if record_end - last_outside >= 10u or record_end >= $last_look - 0.1u
    break
  end
  let next_look = record_end + 5u
  delete all
  stop when time > $&next_look
  resume
end
wrdata reenable.dat v(vout) v(en) v(lset) v(xldo.rst_n)
.endc

.end
