* offset capacitor charge correction

* The pumped rail has no operating point, so every run starts from these
* values. The loop below moves C_off's charge (vg0 - vb0) until the mean
* current of the servo and start path into vg is zero, because the servo
* settles in hundreds of microseconds and a bench cannot wait for it.
* Sources hold the four nodes through the operating point and let go after
* 1 ns, as .ic would. A pass moves them with alter and needs no reset, which
* would parse the kit's models again for about 1.7 s.
vhold_vout hold_vout 0 {vout0}
vhold_vpump hold_vpump 0 {vpump0}
vhold_vg hold_vg 0 {vg0}
vhold_vb hold_vb 0 {vb0}
shold_vout vout hold_vout hold 0 hold_switch
shold_vpump xldo.vpump hold_vpump hold 0 hold_switch
shold_vg xldo.vg hold_vg hold 0 hold_switch
shold_vb xldo.vb hold_vb hold 0 hold_switch
vhold hold 0 pwl(0 1 1n 1 1.1n 0)
.model hold_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)

* first gate estimate, from a bench copy of the pass array that is diode
* connected at the load and divider current of this corner
ireplica 0 replica_gate {load_dc + 30u}
xreplica replica_gate replica_gate replica_source replica_source sky130_fd_pr__nfet_g5v0d10v5
+ W=4.5 L=1 nf=1 ad=1.3 as=1.3 pd=9.6 ps=9.6 mult=999 m=999
vreplica replica_source 0 1.8

* rail_ok and started latches, set while running
.param latched = 1
.ic v(xldo.xpump.q)={vdd * latched} v(xldo.xpump.qb)={vdd * (1 - latched)}
.ic v(xldo.started)={vdd * latched} v(xldo.started_n)={vdd * (1 - latched)}

.control
set wr_singlescale
set wr_vecnames

* servo output devices, start path output and design values
set servo_up = @m.xldo.xservo.xmpu2.msky130_fd_pr__pfet_g5v0d10v5[id]
set servo_start = @m.xldo.xservo.xmps2.msky130_fd_pr__pfet_g5v0d10v5[id]
set servo_down = @m.xldo.xservo.xmna2.msky130_fd_pr__nfet_g5v0d10v5[id]
set servo_gm_design = 0.34e-6
set loop_gain_dc = 16.7
set settle_pass = 0
set settled = 0
set estimate_passes = 0
set vb_previous = 0
set current_previous = 0

* short estimate passes, none unless a bench asks
if $?settle_estimate_limit = 0
  set settle_estimate_limit = 0
end
if $?settle_estimate_length = 0
  set settle_estimate_length = 3e-6
end
if $?settle_estimate_final = 0
  set settle_estimate_final = 0
end
if $?settle_estimate_switch = 0
  set settle_estimate_switch = 5m
end
set estimating = 0
if $settle_estimate_limit > 0
  set estimating = 1
end

* probe of the replica gate and vset, which dc currents set at once
save v(vout) v(xldo.vset) v(replica_gate)
tran 10n 1u
meas tran vout_probe find v(vout) at=1u
meas tran vset_probe find v(xldo.vset) at=1u
meas tran replica_probe find v(replica_gate) at=1u
let vg_start = vout_probe + replica_probe - 1.8
alter vhold_vg dc = $&vg_start
alter vhold_vb dc = $&vset_probe

* A bench may start with up to settle_estimate_limit short passes, which
* read the residual from the servo current in their last third. In the
* mismatch runs that came within about 10% of a whole pass's figure, where
* the samples' offsets put the first guess up to 20 mV off. Once a short
* pass reads under settle_estimate_switch, 5 mV unless a bench sets it, its
* correction leaves a whole pass well under the 2 mV that it must show to end
* the correction. A bench that sets
* settle_estimate_final lets a short pass under 2 mV end it.
while $settle_pass < $settle_limit
  set pass_length = $settle_length
  set average_share = 0.5
  if $estimating
    set pass_length = $settle_estimate_length
    set average_share = 0.6667
  end

  save v(vout) v(xldo.vb) v(xldo.vset) v(xldo.vg) v(xldo.vpump) $servo_up $servo_start $servo_down
  tran $settle_step $pass_length
  let servo_net = $servo_up + $servo_start - $servo_down
  let average_from = $average_share * $pass_length

  meas tran vb_end avg v(xldo.vb) from=$&average_from to=$pass_length
  meas tran vset_end avg v(xldo.vset) from=$&average_from to=$pass_length
  meas tran vpump_end avg v(xldo.vpump) from=$&average_from to=$pass_length
  meas tran servo_current avg servo_net from=$&average_from to=$pass_length
  meas tran vout_end avg v(vout) from=$&average_from to=$pass_length

  * the next pass starts where this one ended, so it starts no new transient
  meas tran vb_last find v(xldo.vb) at=$pass_length
  meas tran vg_last find v(xldo.vg) at=$pass_length
  meas tran vout_last find v(vout) at=$pass_length

  * servo transconductance from the last two passes, else the design value
  let servo_gm = $servo_gm_design
  let vb_change = vb_end - $vb_previous
  if $settle_pass > 0 and abs(vb_change) > 0.5m
    let gm_seen = (servo_current - $current_previous) / vb_change
    if gm_seen > 0.1 * $servo_gm_design and gm_seen < 10 * $servo_gm_design
      let servo_gm = gm_seen
    end
  end
  let residual = servo_current / servo_gm
  if abs(residual) > 0.3
    let residual = 0.3 * residual / abs(residual)
  end

  set vb_previous = "$&vb_end"
  set current_previous = "$&servo_current"
  let next_pass = $settle_pass + 1
  set settle_pass = "$&next_pass"

  if $estimating
    let next_estimate = $estimate_passes + 1
    set estimate_passes = "$&next_estimate"
    if $settle_estimate_final and abs(residual) < 2m
      set settled = 1
      let vout_next = vout_last
      let vg_next = vg_last
      let vb_next = vb_last
      break
    end
    if abs(residual) < $settle_estimate_switch or $estimate_passes >= $settle_estimate_limit
      set estimating = 0
    end
  else
    if abs(residual) < 2m
      set settled = 1
      let vout_next = vout_last
      let vg_next = vg_last
      let vb_next = vb_last
      break
    end
  end

  * C_off loses the residual, and VOUT and the gate rise by its share through the EA
  let vb_next = vb_last - residual
  let vout_next = vout_last + residual / $loop_gain_dc
  let vg_next = vg_last + residual / $loop_gain_dc
  alter vhold_vout dc = $&vout_next
  alter vhold_vg dc = $&vg_next
  alter vhold_vb dc = $&vb_next
  alter vhold_vpump dc = $&vpump_end
end

* the measured runs start where the correction ended, or from its last step
alterparam vout0 = $&vout_next
alterparam vg0 = $&vg_next
alterparam vb0 = $&vb_next
alterparam vpump0 = $&vpump_end

let vb_minus_vset = vb_end - vset_end
echo settled $settled > settle.txt
echo passes $settle_pass >> settle.txt
echo vb_minus_vset $&vb_minus_vset >> settle.txt
echo servo_current $&servo_current >> settle.txt
echo residual $&residual >> settle.txt
echo vout_settled $&vout_end >> settle.txt
.endc
