stability_heavy: 49 to 50 mA load steps with 100 ns edges, less a run without them

.include $ROOT/spice/alyservoldo.spice
.include $ROOT/benches/fixture.sp

vsupply supply 0 {vdd}
ven en_drive 0 {vlogic}
vstart start_drive 0 0
vload lset 0 pwl(0 49m {up_at} 49m {up_at + 100n} 50m {up_at + 4u} 50m {up_at + 4.1u} 49m)

* the steps stay beyond the correction runs and the quiet run
.param up_at = 1
.param load_dc = 49m
.param vout0 = 1.8
.param vpump0 = {vdd + 1.6}
.param vg0 = {vout0 + 1.25}
.param vb0 = 0.78

.control
set settle_limit = 10
set settle_length = 8e-6
set settle_step = 20n
.endc
.include $ROOT/benches/settle.ctl

* The step moves VOUT by a fraction of a millivolt under the pump ripple, so
* both runs start from one state with one step limit and a tight reltol and
* the post script subtracts them. The response settled within 1.1 us at
* every corner in the sign-off run of commit d3ef438, and each step holds
* 4 us, so the 2 us that set the next step's floor come after it has
* settled.
.control
option reltol = 1e-5
reset
save v(vout) v(lset)
tran 2n 10u 0 2n
wrdata stability_heavy_quiet.dat v(vout) v(lset)

alterparam up_at = 2u
reset
save v(vout) v(lset)
tran 2n 10u 0 2n
wrdata stability_heavy.dat v(vout) v(lset)
.endc

.end
