startup: time from en rising until VOUT stays within 2% of its settled value

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* The flying nodes' peak is read here. With the trapezoidal rule the pump's
* phase latch rings from point to point at a 10 ns step, flips twice within
* a few nanoseconds and lifts a flying node 0.4 V above its true peak, which
* a 0.5 ns step does not show. Gear's rule damps that ringing.
.options method=gear

vsupply supply 0 {vdd}
ven en_drive 0 pwl(0 {vlogic * running} 2u {vlogic * running} 2.005u {vlogic})
vstart start_drive 0 0
* The load folds to zero below 0.3 V. An ideal sink would pull the 1 uF
* below ground while the regulator is off, which no real load does.
bload lset 0 v = {iload} * min(max(v(vout), 0) / 0.3, 1)

* running = 1 gives the correction passes, whose last VOUT is the final value,
* running = 0 the start from en low with VPUMP at VIN, where the bleed holds
* a disabled rail
.param running = 1
.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78

* The passes give only VOUT's final level, so they last 8 us at every load,
* and a first pass of 3 us ends the correction once its residual is under
* 2 mV. Against 12 us passes that level moved by 0.03 mV at ss_hot and no
* load, and 12 us passes had held it within 0.2 mV of 40 us passes at tt and
* ss_cold. The short first pass and 20 ns steps left it unchanged to 0.01 mV
* at tt, at no load and 50 mA and at VIN 3.3 and 3.6 V.
.csparam pass_length = 8u

.control
set settle_limit = 12
set settle_length = "$&pass_length"
set settle_estimate_limit = 3
set settle_estimate_final = 1
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam running = 0
alterparam latched = 0
alterparam vout0 = 0
alterparam vg0 = 0
alterparam vb0 = 0
alterparam vpump0 = {vdd}
set final_level = "$&vout_end"
reset
save v(vout) v(en) v(xldo.sel0) v(xldo.sel1) v(tm_fail) v(xldo.vpump) v(xldo.xpump.f1) v(xldo.xpump.f2) v(vin) v(xldo.rail_ok)

* The record ends once VOUT has stayed within 2% of the passes' level for
* 15 us, looked at every 5 us from 40 us, and at 130 us at the latest.
stop when time > 40u
tran 10n 130u
while 1
  let outside = abs(v(vout) - $final_level) gt (0.02 * $final_level)
  let last_outside = vecmax(time * outside)
  let record_end = time[length(time) - 1]
  if record_end - last_outside >= 15u or record_end >= 129.9u
    break
  end
  let next_look = record_end + 5u
  delete all
  stop when time > $&next_look
  resume
end
wrdata startup.dat v(vout) v(en) v(xldo.sel0) v(xldo.sel1) v(tm_fail) v(xldo.vpump) v(xldo.xpump.f1) v(xldo.xpump.f2) v(vin) v(xldo.rail_ok)
.endc

.end
