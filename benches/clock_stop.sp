clock_stop: clk held low for 100 us at 50 mA

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 50m

* the chip's clock driver stopped low, modelled as a 10 Ohm pull-down on the
* far side of the clock's 1 kOhm
vstop stop 0 pwl(0 0 {stop_at} 0 {stop_at + 5n} 1 {stop_at + 100u} 1 {stop_at + 100.005u} 0)
sstop clk 0 stop 0 stop_switch
.model stop_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

* the stop stays beyond the correction runs
.param stop_at = 1
.param load_dc = 50m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 1.25}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 20e-6
set settle_step = 10n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam stop_at = 5u
reset
save v(vout) v(xldo.vpump) v(clk)
tran 10n 130u
wrdata clock_stop.dat v(vout) v(xldo.vpump) v(clk)
.endc

.end
