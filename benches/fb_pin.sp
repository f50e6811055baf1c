fb_pin: VOUT and ATEST through the fb test step with the tester's pin left at 0 V or at VOUT + 0.3 V

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 pwl(0 0 {test_at} 0 {test_at + 5n} {vlogic})
vload lset 0 {iload}

* The tester holds its pin at the level through 50 Ohm, then lets go before
* tm_start rises, so the pin keeps only its charge on 10 pF.
btester_level tester_level 0 v = {pin_high} * (v(vout) + 0.3)
rtester tester_level tester 50
stester tester atest tester_on 0 tester_switch
vtester_on tester_on 0 pwl(0 1 {test_at - 0.2u} 1 {test_at - 0.19u} 0)
.model tester_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* the test stays beyond the correction runs
.param pin_high = 0
.param test_at = 1
.param load_dc = {iload}
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 0.62 + 2.8 * sqrt(iload)}
.param vb0 = 0.78

* In the sign-off run of commit d3ef438 the first whole pass at no load read
* 2.6 to 4.5 mV of residual and a second one confirmed the correction, so a
* short estimate pass takes the first there. At 50 mA one whole pass was
* enough at tt and ff_cold.
.csparam estimate_limit = {iload < 5m ? 1 : 0}

.control
set settle_limit = 10
set settle_estimate_limit = "$&estimate_limit"
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

* The fb step starts 1.6 us after tm_start and lasts 32 clocks, so the
* record ends about 2 us after it.
.control
alterparam test_at = 0.5u
reset
save v(vout) v(atest) v(xldo.xea.fb) v(xldo.sel0) v(xldo.sel1)
tran 20n 20u
wrdata fb_pin.dat v(vout) v(atest) v(xldo.xea.fb) v(xldo.sel0) v(xldo.sel1)
.endc

.end
