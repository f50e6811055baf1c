low_vin: VOUT with VIN held at 2.0 V, below the specified range, at a settled load

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 {iload}

* VIN 2.0 V lies inside the lock-out's hysteresis, where the operating point
* could take either state. The lock-out starts as VIN coming down from above
* 2.4 V leaves it, running, which is the case of a dropout.
.ic v(xldo.xbias.ok)={vdd} v(xldo.xbias.ok_b)=0

.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

* A limit cycle of the start path against the gate pull-down recurs at about
* 250 kHz, so 20 us hold five periods and the last 15 us are read.
.control
reset
save v(vout) v(vin) v(xldo.ea_high) v(xldo.vb) v(xldo.vset)
tran 20n 20u
wrdata low_vin.dat v(vout) v(vin) v(xldo.ea_high) v(xldo.vb) v(xldo.vset)
.endc

.end
