powerup: VIN ramped from zero in 100 us with en high and the clock running

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

* Every node starts from the operating point at VIN = 0, with no initial
* condition and no C_off correction.
vsupply supply 0 pwl(0 0 100u {vdd})
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 0

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xldo.rst_n) v(xldo.started) v(xldo.sel0) v(xldo.sel1) v(tm_fail) v(xldo.vpump) v(xldo.xpump.f1) v(xldo.xpump.f2)

* The record ends once VOUT has stayed within 2% of 1.8 V for 40 us, looked
* at every 10 us from 150 us, and at 230 us at the latest. The settling
* figure itself is judged against the record's last 10 us.
stop when time > 150u
tran 10n 230u
while 1
  let outside = abs(v(vout) - 1.8) gt 36m
  let last_outside = vecmax(time * outside)
  let record_end = time[length(time) - 1]
  if record_end - last_outside >= 40u or record_end >= 229.9u
    break
  end
  let next_look = record_end + 10u
  delete all
  stop when time > $&next_look
  resume
end
wrdata powerup.dat v(vin) v(vout) v(xldo.rst_n) v(xldo.started) v(xldo.sel0) v(xldo.sel1) v(tm_fail) v(xldo.vpump) v(xldo.xpump.f1) v(xldo.xpump.f2)
.endc

.end
