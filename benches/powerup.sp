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
tran 10n 230u
wrdata powerup.dat v(vin) v(vout) v(xldo.rst_n) v(xldo.started) v(xldo.sel0) v(xldo.sel1) v(tm_fail) v(xldo.vpump) v(xldo.xpump.f1) v(xldo.xpump.f2)
.endc

.end
