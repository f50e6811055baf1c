# alyservoldo: 1.8 V, 50 mA NMOS-pass LDO for SKY130

alyservoldo is a linear regulator IP for the auxiliary rails of a SKY130 power-management chip. It makes 1.8 V at up to 50 mA from VIN of 2.7 to 3.6 V, with at most 250 mV of dropout at full load. The pass device is an NMOS source follower whose gate a charge pump lifts above VIN through a floating offset capacitor, so the regulator answers a load step with the speed of a follower and needs only 1 uF at its output. A production tester reads the feedback node, the pumped rail and the load current through one analog pin.

## Features

- 1.8 V output from a 1.2 V reference, 0 to 50 mA, stable with 1 uF and 20 mOhm ESR
- NMOS pass array of 1000 thick-oxide fingers in a deep n-well, body at VOUT
- cross-coupled charge pump on the chip's 2 MHz clock, held 1.6 V above VIN by a pulse-skip comparator, so that no device sees more than 5.5 V
- fast path through a floating offset capacitor, with a slow servo amplifier setting its charge
- start path and gate pull-down for start-up, dropout and load release
- undervoltage lock-out on VIN with hysteresis, and a sequencer reset held until VOUT is up
- load current sensed at 1:1000 by one finger of the array, with a clamp amplifier
- ATEST test mux with a synthesisable sequencer, and tm_fail when the pump never reports its rail
- no trim, so every figure in this sheet is untrimmed
- a real-number SystemVerilog model for chip simulations, with the first microsecond of a load step and the delay from en to a ready output

## Block diagram

```
 vref ─10k─┐
           ▼                 VIN domain                                   VPUMP domain
 vout ─┬─ divider (res_high_po) ─ fb ─► ldo_ea: folded cascode ─► native follower ─ vb ─┤C_off├─ vg ─► pass array ─► vout
       │                   │                 └ replica ─► vset ─► ldo_servo (push-pull on VPUMP) ┘     sense finger ─► clamp ─► isns
       │                   └ 200k ─ fb_tap              vb vs vset: start path up, pull-down with floor down
 clk ─► ldo_pump: receiver, pulse-skip comparator, drivers, cross-coupled stage ─► VPUMP, rail_ok, rail_high
 en  ─► ldo_bias: receiver, 1 us deglitch, VIN lock-out, constant-gm reference ─► bias sinks
 clk, tm_start, tm_count, rail_high, rst_n ─► sky130_fd_sc_hd buffers on VOUT ─► ldo_seq ─► sel1, sel0, tm_fail
 fb_tap, rail_tap (VPUMP/5), isns ─► ldo_mux on VOUT ─► atest
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.7 to 3.6 V | input rail, pump supply and deep n-well |
| vss | ground | 0 V | |
| vref | input | 1.2 V, source up to 10 kOhm | reference, drives gates only |
| vout | output | 1.8 V, 0 to 50 mA | regulated output, also supplies the test logic |
| en | input | 1.8 V CMOS | enable, received and deglitched (1 us) on VIN |
| clk | input | 2 MHz, 1.8 V CMOS | pump and sequencer clock |
| tm_start | input | 1.8 V CMOS | a rising edge, after tm_start was seen low, starts a test sequence |
| tm_count[7:0] | input | 1.8 V CMOS | clocks per test step, 0 means 256, at least 32 for the fb step |
| atest | analog | 0 V to VOUT + 0.3 V | tester pin, high impedance for the fb and rail steps, forced to 1 V for the sense step |
| tm_fail | output | 1.8 V CMOS on VOUT | the pump did not report its rail within the time-out |

## Operating conditions

| Condition | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| VIN | 2.7 | 3.3 | 3.6 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Load current | 0 | | 50 | mA |
| Output capacitor | | 1, with 20 mOhm ESR | | uF |
| vref | | 1.2, through up to 10 kOhm | | V |
| clk frequency | | 2 | | MHz |
| Logic input high level (en, clk, tm_start, tm_count) | 1.62 | 1.8 | 1.98 | V |

## Electrical characteristics

The table gives every row that the sign-off judges, with its corners, its least, typical and greatest figure over them, and its limit. The corners are tt (3.3 V, 27 C), ss_hot (ss, 2.7 V, 125 C, resistors and capacitors high), ss_cold (ss, 2.7 V, -40 C, high) and ff_cold (ff, 3.6 V, -40 C, low). Typical is the mean of the tt figures, and for a mismatch row the mean of its two 3-sigma bounds at tt. A row's figures over 16 fixed-seed mismatch samples are the bounds of mean plus or minus 3 sigma. Rows judged at fewer corners, or at a VIN or temperature of their own, say so in the corners column or in their conditions. In every whole-circuit row ldo_core is simulated from its drawn layout, extracted with capacitance only and identical fingers merged, and the other cells from their schematics.

<!-- characteristics: written by doc/datasheet.py -->
| Parameter | Corners | Least | Typical | Greatest | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| VOUT error at 0, 10 and 50 mA, whole circuit (typical) | tt | 0.003594 | 0.007839 | 0.0139 | at most 2 | % | core extracted, other cells schematic |
| VOUT error at 0, 10 and 50 mA, whole circuit | tt, ss_hot, ss_cold, ff_cold | 0.002302 | 0.007839 | 0.0281 | at most 2 | % | core extracted, other cells schematic |
| dropout at 50 mA, VOUT 2% low, VIN stepped down from 2.7 V (extracted) | tt, ss_hot, ss_cold, ff_cold | 75.81 | 112.3 | 159.2 | at most 250 | mV | core extracted, other cells schematic |
| undershoot, 1 to 50 mA in 1 us (extracted) | tt, ss_hot, ss_cold, ff_cold | 15.27 | 21.13 | 30.25 | at most 80 | mV | core extracted, other cells schematic |
| VOUT at 10 mA, mean plus or minus 3 sigma (schematic) | tt, ss_hot, ss_cold, ff_cold | 1.79 | 1.801 | 1.811 | 1.7784 to 1.8216 | V | core extracted, other cells schematic |
| ATEST sense current error against load/1000 at 50 mA, mean plus or minus 3 sigma (extracted) | tt, ss_hot, ss_cold, ff_cold | -9.591 | -1.893 | 4.824 | -15 to 15 | % | core extracted, other cells schematic |
| ATEST sense current error against load/1000 at 20 mA, mean plus or minus 3 sigma (extracted) | tt, ss_hot, ss_cold, ff_cold | -15.99 | -2.788 | 8.583 | -30 to 30 | % | core extracted, other cells schematic |
| pump ripple on VOUT peak to peak at 50 mA (extracted) | tt, ss_hot, ss_cold, ff_cold | 0.003308 | 0.004782 | 0.006236 | at most 2 | mV | core extracted, other cells schematic |
| no-load current from VIN with the pump running (schematic) | tt | 128.3 | 128.3 | 128.3 | at most 250 | uA | core extracted, other cells schematic |
| model undershoot against the transistors, 1 to 50 mA in 1 us | tt, ss_hot, ss_cold, ff_cold | 4.459 | 5.279 | 8.653 | -15 to 15 | % | model against the transistors, core extracted |
| each opposite VOUT peak against the one before, 0.1 to 1 mA steps with 100 ns edges | tt, ss_hot, ss_cold, ff_cold | 0 | 0 | 0.07892 | at most 0.25 |  | core extracted, other cells schematic |
| each opposite VOUT peak against the one before, 49 to 50 mA steps with 100 ns edges | tt, ss_hot, ss_cold, ff_cold | 0 | 0 | 0 | at most 0.25 |  | core extracted, other cells schematic |
| each opposite peak of the ATEST sense current against the one before, after a load step in the sense phase | tt, ss_hot, ss_cold, ff_cold | 0.05307 | 0.08186 | 0.08962 | at most 0.25 |  | core extracted, other cells schematic |
| time from enable until VOUT stays within 2% of its final value, at no load and at 50 mA | tt, ss_hot, ss_cold, ff_cold | 31.02 | 40.72 | 83.89 | at most 150 | us | core extracted, other cells schematic |
| failed checks of the self-checking sequencer bench around the model | tt | 0 | 0 | 0 | at most 0 |  | RTL in Icarus, with the model |
| unknown outputs after reset in Icarus | tt | 0 | 0 | 0 | at most 0 |  | RTL in Icarus, with the model |
| setup slack at the slow corner with a 5% derate, routed | tt | 395.9 | 395.9 | 395.9 | at least 0 | ns | routed sequencer |
| hold slack at the slow corner with a 5% derate, routed | tt | 0.3135 | 0.3135 | 0.3135 | at least 0 | ns | routed sequencer |
| setup slack at the fast corner with a 5% derate, routed | tt | 398.7 | 398.7 | 398.7 | at least 0 | ns | routed sequencer |
| hold slack at the fast corner with a 5% derate, routed | tt | 0.1028 | 0.1028 | 0.1028 | at least 0 | ns | routed sequencer |
| routing DRC and antenna violations of the routed sequencer | tt | 0 | 0 | 0 | at most 0 |  | routed sequencer |
| rejection of 50 mV at 100 kHz on VIN, 50 mA, pump running (stretch) | tt | 56.31 | 56.31 | 56.31 | at least 40 | dB | core extracted, other cells schematic |
| lowest VOUT after a 0 to 50 mA step in 1 us, 150 us after en returns from 20 us low at no load | tt, ss_cold | 1.765 | 1.765 | 1.766 | at least 1.72 | V | core extracted, other cells schematic |
| time from en's return after 20 us low until VOUT stays within 2% of its level before en fell, at 10 mA, and at 50 mA in the no-load run after its step | tt, ss_cold | 4.978 | 15.96 | 58.59 | at most 150 | us | core extracted, other cells schematic |
| lowest rst_n through two disables and re-enables, into the sequencer's standard-cell buffer | tt, ss_cold | -0.004744 | -0.003649 | -0.003206 | at least -0.3 | V | core extracted, other cells schematic |
| highest rst_n above VOUT through two disables and re-enables | tt, ss_cold | 0.003552 | 0.003618 | 0.003621 | at most 0.3 | V | core extracted, other cells schematic |
| tm_fail against VOUT after a test sequence, with VPUMP loaded below its threshold from enable | tt | 1 | 1 | 1 | at least 0.9 |  | core extracted, other cells schematic |
| time from the end of a 100 us VIN ramp with en high until VOUT stays within 2% of its level at the record's end, no load | tt, ss_cold | 19.18 | 19.18 | 60.36 | at most 150 | us | core extracted, other cells schematic |
| VOUT at rst_n's release as a fraction of its level, power-up from zero with en high | tt, ss_cold | 0.9563 | 0.964 | 0.964 | at least 0.9 |  | core extracted, other cells schematic |
| lowest rst_n during power-up from zero with en high | tt, ss_cold | -6.199e-06 | -6.199e-06 | -7.275e-10 | at least -0.3 | V | core extracted, other cells schematic |
| highest rst_n above VOUT during power-up from zero with en high | tt, ss_cold | 0.07193 | 0.07257 | 0.07257 | at most 0.3 | V | core extracted, other cells schematic |
| peak of sel0, sel1 and tm_fail during power-up from zero with en high | tt, ss_cold | 0.01392 | 0.01392 | 0.03519 | at most 0.3 | V | core extracted, other cells schematic |
| time from a release of 50 mA to no load until VOUT stays within 2% of 1.8 V | tt, ss_hot, ss_cold, ff_cold | 0 | 0 | 0 | at most 50 | us | core extracted, other cells schematic |
| lowest VOUT after 50 mA returns 100 us after a release to no load | tt, ss_hot, ss_cold, ff_cold | 1.764 | 1.775 | 1.782 | at least 1.72 | V | core extracted, other cells schematic |
| tm_fail against VOUT after a test sequence, with VPUMP loaded below its threshold after start-up | tt | 1 | 1 | 1 | at least 0.9 |  | core extracted, other cells schematic |
| highest select or tm_fail level from en rising until VOUT settles, at no load and at 50 mA | tt, ss_hot, ss_cold, ff_cold | 0.0002621 | 0.0003115 | 0.0004306 | at most 0.3 | V | core extracted, other cells schematic |
| each opposite VOUT peak against the one before, 49 to 50 mA in the fb test step with ATEST precharged to 1 V | tt, ss_hot | 0 | 0 | 0 | at most 0.25 |  | core extracted, other cells schematic |
| VOUT change in the fb test step while the tester forces 1 V on ATEST | tt, ss_hot | 1.209 | 1.469 | 1.469 | at most 20 | mV | core extracted, other cells schematic |
| VOUT against 1.8 V from the start of the fb test step to 1.9 us after its end, with the tester's pin left at 0 V or at VOUT + 0.3 V, high impedance with 10 pF | tt, ff_cold | 0.01239 | 0.03745 | 0.09337 | at most 2 | % | core extracted, other cells schematic |
| ATEST against fb over the last clock of the fb test step, 50 mA, the tester's pin left at 0 V. The reading moved by under 0.01 mV between the loads and pin levels of fb_pin_vout at every corner | tt, ss_cold | -1.698 | -0.3806 | -0.3806 | -10 to 10 | mV | core extracted, other cells schematic |
| highest VOUT against 1.8 V at no load with 1 mA pushed into it, which only the output discharge can take | tt, ss_hot | 0.8257 | 0.8257 | 1.082 | at most 2 | % | core extracted, other cells schematic |
| current into fb_tap with the mux open and ATEST at VOUT + 0.3 V. fb_tap is the test buffer's output and is off then, so the leak does not reach fb, and the row holds the open mux's isolation of its tap input | ff_cold | -0.1357 |  | -0.1357 | -10 to 10 | nA | ldo_mux schematic |
| current into rail_tap with the mux open and ATEST at VOUT + 0.3 V | ff_cold | -0.1255 |  | -0.1255 | -10 to 10 | nA | ldo_mux schematic |
| fb gate resistance near 1.0 V, between the test buffer and the tester's 10 pF | ss_cold | 39.93 |  | 39.93 | at most 50 | kOhm | ldo_mux schematic |
| rail gate resistance near 1.0 V | ss_cold | 42.09 |  | 42.09 | at most 50 | kOhm | ldo_mux schematic |
| ATEST against the rail tap's settled value over the last clock of a 32-clock rail step, precharged by the fb step, tester at 10 pF, 50 mA. 5 mV is 25 mV on VPUMP, a quarter of the skip comparator's 0.1 V threshold error, so the tester can judge the rail within its budget | ss_hot | 1.41 |  | 1.41 | -5 to 5 | mV | core extracted, other cells schematic |
| VPUMP - VIN on the dropout plateau at the 2% point against the rail held there from below | tt, ss_hot, ss_cold, ff_cold | -0.5184 | 10.53 | 10.53 | -20 to 20 | mV | core extracted, other cells schematic |
| VOUT's peak after the step from 1.8 V back to 2.7 V at 50 mA | tt, ss_hot, ss_cold, ff_cold | 1.794 | 1.796 | 1.817 | at most 1.85 | V | core extracted, other cells schematic |
| vb below its ceiling at 2.7 V and 50 mA, the ceiling read from the railed vb in dropout | tt, ss_hot, ss_cold, ff_cold | 1.414 | 1.431 | 1.463 | at least 0.3 | V | core extracted, other cells schematic |
| peak of VPUMP and both flying nodes from enable until VOUT has settled, at no load and at 50 mA | ff_cold | 5.294 |  | 5.445 | at most 5.5 | V | core extracted, other cells schematic |
| peak of VPUMP and both flying nodes from enable until VOUT has settled, at no load and at 50 mA, at slow, cold and VIN 3.6 V | ss_cold | 5.329 |  | 5.336 | at most 5.5 | V | core extracted, other cells schematic |
| VOUT peak to peak over 15 us with VIN held at 2.0 V, inside the lock-out's hysteresis where the regulator keeps running for dropout, at 1 and 50 mA. The lock-out starts running, as after VIN came down from above 2.4 V | tt, ss_cold | 0.002184 | 0.005346 | 0.008232 | at most 1 | mV | core extracted, other cells schematic |
| VPUMP - VIN when rail_ok sets, in the start from en low with VPUMP at VIN, at no load and at 50 mA. rail_ok hands the gate to the start path, which draws on VPUMP, and the skip comparator holds the rail 1.6 V above VIN. The latch's set input is armed once VPUMP - VIN passes 1.22 to 1.36 V over the corners, so a set under 1.0 V means that rail_ok did not wait for the rail | tt, ss_hot, ss_cold, ff_cold | 1.317 | 1.346 | 1.372 | at least 1 | V | core extracted, other cells schematic |
| vb peak to peak at 1 mA with the bias start-up branch off | ss_cold | 0.363 |  | 0.363 | at most 5 | mV | core extracted, other cells schematic |
| VOUT error at 1 mA at slow, cold and 3.6 V | ss_cold | 0.002803 |  | 0.002803 | at most 2 | % | core extracted, other cells schematic |
| low-frequency gain from fb to vb of ldo_ea alone, which the model's loop uses. The loop was planned for 20 to 30. Below 20 the 1 to 50 mA undershoot and the share of the servo's offset in VOUT grow, and above 30 the crossover at 50 mA rises toward the error amplifier's own pole pair and the phase margin falls | ss_cold, ff_cold | 23.83 |  | 29.19 | 20 to 30 |  | model against the transistors, core extracted |
| model's time from en until VOUT stays within 2% of 1.8 V against the transistors' in the same start-up record, from en low with VPUMP at VIN and the load folding to zero below 0.3 V | tt, ss_hot, ss_cold, ff_cold | 0.4198 | 2.425 | 6.479 | -15 to 15 | % | core extracted, other cells schematic |
| time from enable until VPUMP - VIN reaches 90% of its settled offset in the pump deck, which sets the model's packets. Under two clock periods the rail cannot have been pumped, and the model's ready delay would be false | tt, ss_hot, ss_cold, ff_cold | 7.244 | 8.972 | 12.12 | at least 1 | us | model against the transistors, core extracted |
| pass array with its straps, VIN 2.05 V over VOUT 1.8 V, gate at VIN + 1.6 V (extracted) | tt, ss_hot, ff_cold | 1.584 | 2.197 | 3.185 | at most 5 | Ohm | extracted core alone |

Every figure above comes from the sign-off run that .ci/run made on a clean clone of commit ef0673a.
<!-- end of characteristics -->

## Typical curves

Each plot is drawn by doc/plots.py (`make plots`) from the runs named in its title.

![Start-up at tt](startup.png)

![1 to 50 mA step](undershoot.png)

![VOUT against VIN through dropout](dropout.png)

![Sense current against load](sense.png)

![50 to 0 to 50 mA release](release.png)

![Layout of ldo_core](ldo_core.png)

## Application circuit

```
            VIN 2.7 to 3.6 V ──┬──────────── vin
                               = 1 uF
 1.2 V reference ── 10 kOhm ───┼──────────── vref          vout ──┬── load, 0 to 50 mA
                               │                                  = 1 uF, 20 mOhm ESR
 chip logic, 1.8 V ────────────┼── en, clk (2 MHz), tm_start, tm_count[7:0]
 tester ───────────────────────┼── atest          tm_fail ── tester
                              vss
```

Place the output capacitor next to the vout pin, since its ESR of 20 mOhm is part of the loop's compensation at full load. The reference drives gates only, so a high-impedance source up to 10 kOhm serves, and its noise reaches VOUT multiplied by 1.5. The clock runs the charge pump, so the regulator needs it whenever it is enabled. A stop of 100 us at 50 mA moves VOUT by well under a millivolt, but VPUMP then falls by about 1.5 V, and a much longer stop loses regulation. en may be high while VIN rises, because the lock-out holds the regulator off until VIN passes about 2.4 V.

A transistor-level chip simulation takes the regulator from spice/alyservoldo.spice. One that starts with en low must start VOUT and the gate at 0 V, either by initial conditions or by ramping VIN from 0 V with en low. From ngspice's own operating point with en low the gate can settle at VIN, with VOUT about a threshold below VIN rather than at 0 V, a state that neither a power-up nor a disable from regulation reaches.

## Production test on ATEST

A rising edge of tm_start, after it has been seen low for two clocks, starts one test sequence. The sequencer first waits for the skip comparator to report the rail, for at most 255 clocks. It then routes each source to ATEST for tm_count clocks (0 means 256), with one clock open between steps, and returns to idle. tm_fail is set if the rail was not reported within the wait, and is cleared by the next start.

| Step | ATEST carries | Tester | Expected reading |
|---|---|---|---|
| fb | the feedback node through its 200 kOhm tap and a unity-gain buffer on VOUT | high impedance, 10 pF, left anywhere from 0 V to VOUT + 0.3 V | vref, 1.2 V |
| rail | VPUMP / 5 | high impedance, 10 pF | (VIN + 1.6 V) / 5 |
| sense | the sense finger's current | forces 1 V, reads the current | load current / 1000 |

tm_count must be at least 32 (16 us at 2 MHz) for the fb step. The sense figures of the table above are read in the mismatch bench with two sequences of tm_count = 8, the first at 50 mA and the second at 20 mA, each over the last microsecond of its 4 us sense step, and the rail figure with 32. After a load step the sense current needs up to 6 us to settle (ss_cold), and after the sense gate closes about 2.5 us, so a tester reads it no sooner. While the mux is open, ATEST may sit anywhere from 0 V to VOUT + 0.3 V, and less than 10 nA reaches fb_tap or rail_tap. A stray 1 V force during the fb step fights the test buffer, not fb, and moved VOUT by 1.47 mV at most (tt and ss_hot) in the sign-off run of commit d396d3b.

## Recorded figures

These runs are too long for CI or have no row. doc/records.md and doc/crossings.md give each with the run that made it and whether it comes from the transistors or the model. The transistor runs simulate ldo_core from its extraction and the other cells from their schematics.

| Record | Figure |
|---|---|
| Crossings (six combinations of process, VIN, temperature and passives) | every row held, doc/crossings.md |
| Clock stop of 100 us at 50 mA | VOUT moves 0.027 mV at tt, VPUMP droops 15.4 mV/us |
| Time to within 0.2% after a 1 to 50 mA step | 10.5 to 347.8 us (ss_cold to ss_hot) |
| Time to within 0.2% after start-up at 50 mA | 102.4 to 372.4 us |
| Line step, VIN 2.7 to 3.6 V and back in 1 us at 50 mA | VOUT +1.75 and +1.26 mV at tt, +1.91 and +1.45 mV at ss_hot |
| Sense current against load, 2 to 50 mA, tt, no mismatch | within -0.61% to +0.64% of load / 1000 |
| Load release at ss_hot, lowest VOUT after the return | 1.7748 V after 10 us, 1.7398 V after 1 ms (transistors), 1.7549 V after 3 ms (model) |
| Warm restart at ss_cold and 50 mA, en low for 20 us | back within 2% in 71.0 us |
| Servo convergence from about 75 mV on either side (model) | time constant 500 us at tt, 634 us at ss_hot |

## Using the model in a chip simulation

model/alyservoldo.sv is a real-number SystemVerilog module with the IP's pins, and a chip simulation instantiates it in one line:

```
alyservoldo u_ldo(.vin, .vss, .vref, .vout, .en, .clk, .tm_start, .tm_count, .atest, .tm_fail);
```

vin, vss, vref, vout and atest are real, the others logic. The load is the instance's real variable `iload` in amperes, which the chip bench sets hierarchically (`u_ldo.iload = 50e-3;`), and the sense current is its real variable `isns`, the pass current over 1000, which the chip bench reads the same way (`u_ldo.isns`). In the sense step ATEST itself reads the tester's forced 1.0 V. The model instantiates the real sequencer rtl/ldo_seq.sv, so tm_fail and the ATEST selects are the logic's own.

The parameters' defaults are the typical corner's. `make model` extracts them at every corner from block simulations (doc/model.md) and writes each corner's set to model/corners/alyservoldo_CORNER.svh, a parameter list that a chip simulation includes into the instance:

```
alyservoldo #(
`include "alyservoldo_ss_hot.svh"
) u_ldo(.vin, .vss, .vref, .vout, .en, .clk, .tm_start, .tm_count, .atest, .tm_fail);
```
 It carries the undershoot of a load step and its recovery, the delay from en to a ready VOUT with the pump's ready time, the output discharge, the gate held at VOUT through a short disable, and the power-on lock-out. From a cold start at no load the servo takes hundreds of microseconds to settle, and VOUT sits a few millivolts high meanwhile. In the runs of `make model` on commit e930fb1 the model stood 7.3 mV (tt) and 10.5 mV (ss_hot) above 1.8 V 200 us after en, and the transistors' start-up records ended 3.4 and 5.1 mV high, 58 and 68 us after en. It does not carry noise, the pump's flying nodes, the mismatch of the sense ratio or any behaviour outside the operating conditions. Compile it with the sequencer, for example `iverilog -g2012 model/alyservoldo.sv rtl/ldo_seq.sv chip_bench.sv`.

## What is not covered

- The rows judge the schematic of every cell but ldo_core, whose layout is drawn and extracted with capacitance only. The other cells are not drawn.
- The straps' resistance of the drawn core is shown on the core's own decks (doc/core.md), not on the whole regulator.
- Noise is not simulated. ngspice's devices are silent in transient, and the pump makes the circuit periodic.
- The sequencer is routed through the stock OpenROAD flow (doc/flow.md), but its layout is not checked by DRC or LVS outside the flow, and it is not placed beside the analog cells.
- In the whole-circuit benches the sequencer's flops start at zero, because ngspice's Verilator shim gives no other start. Unknown and random starts are tested in Icarus (doc/logic.md).
