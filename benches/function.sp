function: VOUT error at 0, 10 and 50 mA, whole circuit with the pump running

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 pwl(0 {vlogic} {glitch_at} {vlogic} {glitch_at + 5n} 0 {glitch_at + 100n} 0 {glitch_at + 105n} {vlogic})
vstart start_drive 0 0
vload lset 0 {iload}

* a 100 ns low pulse on en in the measured run, which the deglitch must ride out
.param glitch_at = 1
.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78

* 8 us passes at every load. At no load, where the loop's crossover is near
* 1 kHz, they read VOUT 0.1 mV higher than 40 us passes did at tt and ss_hot,
* against a limit of 36 mV.
.csparam pass_length = 8u

* The level is read over the record's last 10 us. At no load and ss_hot a
* 14 us record read 0.03 mV below a 20 us one, so that record keeps 20 us.
.csparam record_length = {iload < 5m ? 20u : 14u}

* In the sign-off run of commit d3ef438 the first whole pass read 3 to 10 mV
* of residual in nine of the twelve runs, and one or two more confirmed the
* correction, so a short estimate pass takes the first.
.control
set settle_limit = 12
set settle_estimate_limit = 1
set settle_length = "$&pass_length"
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

.control
alterparam glitch_at = 2u
reset
save v(vout)
tran 20n $&record_length
wrdata function.dat v(vout)
.endc

.end
