# alyservoldo

alyservoldo is a 1.8 V, 50 mA linear regulator IP for the auxiliary rails of a SKY130 power-management chip. It runs from VIN of 2.7 to 3.6 V with 250 mV dropout at full load. The pass device is an NMOS source follower (nfet_g5v0d10v5 in a deep n-well, body at VOUT) whose gate sits above VIN. A cross-coupled charge pump on the chip's 2 MHz clock makes VPUMP = VIN + 1.6 V, and its pulse-skip comparator holds that level so that no device sees more than 5.5 V. The error amplifier and its native follower drive the gate through a floating offset capacitor C_off (cap_mim_m3_1, about 140 pF), so the fast path swings only a few hundred millivolts on VIN-domain nodes. A slow servo amplifier on VPUMP sets the DC across C_off. A start path on VPUMP charges the gate at start-up, whenever the error amplifier is railed high and whenever the gate is below a start floor under its no-load level, and a pull-down with a floor near VOUT discharges it while the error amplifier is railed low. An output discharge sinks current from VOUT once the error amplifier has pulled vb well below vset, because the follower can only source. One finger of the 1000-finger pass array senses the load current at 1:1000, and a production tester reads it, the feedback node and the divided pump rail through one analog pin, ATEST, under a small sequencer.

An undervoltage lock-out holds the regulator off until VIN has risen past about 2.4 V, and lets go only below about 1.65 V, so a chip that powers up with en already high starts cleanly and the dropout region stays in regulation. While disabled the gate is held at VOUT, so C_off keeps its charge through a short disable. rail_ok, which lets the start path run, is set by the skip comparator only once VPUMP - VIN has passed about 1.2 V. The sequencer's reset is held until VOUT is within 5% of its level and the gate is above its start floor, and it reaches the sequencer through a level shift onto VOUT. The mux selects are held low until then. A timer of about 45 us lets the start path and the reset go ahead when the pump never reports its rail, so that the sequencer can report tm_fail. In a test sequence a unity-gain buffer on VOUT drives the fb tap onto ATEST, so the tester's pin draws no charge from fb.

In a chip simulation the regulator is one instance, in SPICE from spice/alyservoldo.spice or in SystemVerilog from the real-number model (doc/model.md):

```
xldo vin vss vref vout en clk tm_start tm_count7 tm_count6 tm_count5 tm_count4
+ tm_count3 tm_count2 tm_count1 tm_count0 atest tm_fail alyservoldo
```

```
alyservoldo u_ldo(.vin, .vss, .vref, .vout, .en, .clk, .tm_start, .tm_count, .atest, .tm_fail);
```

A transistor-level simulation that starts with en low must start VOUT and the gate (`xldo.vg`) at 0 V, either by initial conditions, which the start-up bench sets with sources that let go after 1 ns (benches/settle.ctl), or by ramping VIN from 0 V with en low. From ngspice's own operating point with en low the gate can settle at VIN, with VOUT about a threshold below VIN rather than at 0 V, a state that neither a power-up nor a disable from regulation reaches.

## Block diagram

```
 vref ─10k─┐
           ▼                 VIN domain                                   VPUMP domain
 vout ─┬─ divider (res_high_po) ─ fb ─► ldo_ea: folded cascode ─► native follower ─ vb ─┤C_off├─ vg ─► pass array ─► vout
       │                   │                 └ replica ─► vset ─► ldo_servo (push-pull on VPUMP) ┘     sense finger ─► clamp ─► isns
       │                   └ 200k ─ test buffer ─ fb_tap   vb vs vset: start path (8 uA) up, pull-down with floor (16 uA) down
       └◄ output discharge (vb 0.23 V below vset)           vg below the start floor: start path up, started held
 clk ─► ldo_pump: receiver, pulse-skip comparator, drivers, cross-coupled stage ─► VPUMP, rail_ok (armed above VIN + 1.2 V, or set by the timer), rail_high
 en  ─► ldo_bias: receiver, 1 us deglitch, VIN lock-out, constant-gm reference ─► bias sinks
 started (rail_ok, EA out of its rail, VOUT within 5%, vg above the start floor) ─► level shift ─► rst_n;  started_n ─► select hold
 clk, tm_start, tm_count, rail_high, rst_n ─► sky130_fd_sc_hd buffers on VOUT ─► ldo_seq (RTL) ─► buffers ─► sel1, sel0, tm_fail
 fb_tap, rail_tap (VPUMP/5), isns ─► ldo_mux: T-switches and a sense gate on VOUT ─► atest;  isns ─► 20 kOhm while not selected
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 2.7 to 3.6 V | input rail, pump supply |
| vss | ground | 0 V | |
| vref | input | 1.2 V, source up to 10 kOhm | reference, drives gates only |
| vout | output | 1.8 V, 0 to 50 mA, 1 uF with 20 mOhm ESR | regulated output, also supplies the test logic |
| en | input | 1.8 V CMOS | enable, received and deglitched on VIN |
| clk | input | 2 MHz, 1.8 V CMOS | pump and sequencer clock |
| tm_start | input | 1.8 V CMOS | a rising edge, after tm_start was seen low, starts a test sequence |
| tm_count7 to tm_count0 | input | 1.8 V CMOS | clocks per test step, 0 means 256, at least 32 for the fb step |
| atest | analog | 0 to VOUT + 0.3 V | tester pin, high impedance for the fb and rail steps, forced to 1 V for the sense step |
| tm_fail | output | 1.8 V CMOS on VOUT | the pump rail was not reported within 255 clocks |

## Cells

| Cell | View | Contents |
|---|---|---|
| ldo_bias | xschem | en receiver and deglitch, VIN lock-out, constant-gm reference with its start-up, switched bias sinks |
| ldo_ea | xschem | divider, folded-cascode error amplifier, native follower, vset replica, ea_high detector referred to the amplifier's balance level, 200 kOhm fb tap with its test buffer, output discharge |
| ldo_servo | xschem | servo amplifier on VPUMP, start path with its start floor, ea_low detector and gate pull-down with its floor, gate hold to VOUT while disabled, started latch, VOUT comparator, rst_n level shift onto VOUT |
| ldo_pump | xschem | clock receiver, offset reference, skip comparator, drivers, cross-coupled stage, rail_ok latch with its arming detector and timer, VPUMP/5 test tap connected only in a test sequence |
| ldo_core | xschem and layout | pass array of 999 fingers with the sense finger, clamp amplifier, C_off (doc/core.md) |
| ldo_mux | xschem | select decode, test decode for the rail test divider, fb and rail T-switches, sense gate, isns load, select hold |
| alyservoldo | SPICE | top level (spice/alyservoldo.spice) with the sequencer rtl/ldo_seq.sv between sky130_fd_sc_hd buffers |

## Results

The figures come from the sign-off run that `.ci/run` made on a clean clone of commit ef0673a with an empty HOME (`signoff run` on signoff/alyservoldo.toml and signoff/ldo_core.toml). ldo_core is simulated from its drawn layout, extracted with capacitance only and identical fingers merged, and every other cell from its schematic. Each row gives the figure nearest its limit over its corners and loads, and where it was read. The mismatch rows hold 16 fixed-seed samples at each of the four corners, and their figure is the 3-sigma bound nearest the limit. doc/datasheet.md gives every row with its least, typical and greatest figure, and doc/design_review.rst the review's cases.

signoff/alyservoldo.toml ended SIGNOFF PASS in that run, with every row of the specification met at every corner and all three of its faults caught, and signoff/ldo_core.toml ended SIGNOFF PASS with its fault caught. The CI time stays open in signoff/pending (CPU time).

<!-- results: written by doc/results.py -->
Rows of the specification:

| Row | Limit | Worst figure | At |
|---|---|---|---|
| function_typ | at most 2 % | 0.0139 % | tt iload=0.0 |
| function | at most 2 % | 0.0281 % | ss_hot iload=0.0 |
| dropout | at most 250 mV | 159.2 mV | ss_hot |
| undershoot | at most 80 mV | 30.25 mV | ss_hot |
| vout_accuracy | 1.7784 to 1.8216 V | 1.811 V | ss_hot, 3sigma of 16 samples |
| sense_50ma | -15 to 15 % | -9.591 % | ss_cold, 3sigma of 16 samples |
| sense_20ma | -30 to 30 % | -15.99 % | ss_cold, 3sigma of 16 samples |
| ripple | at most 2 mV | 0.006236 mV | ff_cold |
| quiescent | at most 250 uA | 128.3 uA | tt |
| model_undershoot | -15 to 15 % | 8.653 % | ss_hot |
| stability_light | at most 0.25 | 0.07892 | ss_cold |
| stability_heavy | at most 0.25 | 0 | tt |
| clamp_stability | at most 0.25 | 0.08962 | ff_cold |
| startup | at most 150 us | 83.89 us | ss_cold iload=0.05 |
| logic_bench | at most 0 | 0 | tt |
| logic_reset | at most 0 | 0 | tt |
| flow_setup_slow | at least 0 ns | 395.9 ns | tt |
| flow_hold_slow | at least 0 ns | 0.3135 ns | tt |
| flow_setup_fast | at least 0 ns | 398.7 ns | tt |
| flow_hold_fast | at least 0 ns | 0.1028 ns | tt |
| flow_violations | at most 0 | 0 | tt |
| psrr (stretch) | at least 40 dB | 56.31 dB | tt |

The project's own rows:

| Row | Limit | Worst figure | At |
|---|---|---|---|
| reenable_step | at least 1.72 V | 1.765 V | tt iload=0.0 |
| reenable_recovery | at most 150 us | 58.59 us | ss_cold iload=0.0 |
| reenable_reset_low | at least -0.3 V | -0.004744 V | ss_cold iload=0.01 |
| reenable_reset_high | at most 0.3 V | 0.003621 V | tt iload=0.0 |
| weak_pump_never | at least 0.9 | 1 | tt |
| powerup_settle | at most 150 us | 60.36 us | ss_cold |
| powerup_reset | at least 0.9 | 0.9563 | ss_cold |
| powerup_reset_low | at least -0.3 V | -6.199e-06 V | tt |
| powerup_reset_high | at most 0.3 V | 0.07257 V | tt |
| powerup_select | at most 0.3 V | 0.03519 V | ss_cold |
| release_back | at most 50 us | 0 us | tt gap=0.0001 |
| release_return | at least 1.72 V | 1.764 V | ss_hot gap=0.0001 |
| weak_pump_sag | at least 0.9 | 1 | tt |
| select_startup | at most 0.3 V | 0.0004306 V | ff_cold iload=0.0 |
| fb_step_ratio | at most 0.25 | 0 | tt |
| fb_stray_force | at most 20 mV | 1.469 mV | tt |
| fb_pin_vout | at most 2 % | 0.09337 % | ff_cold iload=0.05 pin_high=0 |
| fb_pin_reading | -10 to 10 mV | -1.698 mV | ss_cold iload=0.05 pin_high=0 |
| push_vout | at most 2 % | 1.082 % | ss_hot |
| mux_fb_leak | -10 to 10 nA | -0.1357 nA | ff_cold temp=125 |
| mux_rail_leak | -10 to 10 nA | -0.1255 nA | ff_cold temp=125 |
| mux_fb_gate | at most 50 kOhm | 39.93 kOhm | ss_cold |
| mux_rail_gate | at most 50 kOhm | 42.09 kOhm | ss_cold |
| rail_tap_settling | -5 to 5 mV | 1.41 mV | ss_hot |
| dropout_pump_settled | -20 to 20 mV | 10.53 mV | tt |
| dropout_exit | at most 1.85 V | 1.817 V | ss_cold |
| vb_ceiling | at least 0.3 V | 1.414 V | ss_cold |
| vpump_stress | at most 5.5 V | 5.445 V | ff_cold iload=0.05 |
| vpump_stress_crossing | at most 5.5 V | 5.336 V | ss_cold iload=0.0 vdd=3.6 |
| low_vin_hold | at most 1 mV | 0.008232 mV | tt iload=0.001 vdd=2.0 |
| rail_ok_offset | at least 1 V | 1.317 V | ss_hot iload=0.05 |
| bias_hv_ring | at most 5 mV | 0.363 mV | ss_cold vdd=3.6 |
| bias_hv_function | at most 2 % | 0.002803 % | ss_cold vdd=3.6 |
| model_ea_gain | 20 to 30 | 29.19 | ff_cold |
| model_startup | -15 to 15 % | 6.479 % | ss_hot iload=0.05 |
| model_pump_ready | at least 1 us | 7.244 us | ff_cold |
<!-- end of results -->

The tables are written by `python3 doc/results.py --values RUN/build/signoff/alyservoldo/spec/values.csv` from the run's values.

The sense rows' 3-sigma bounds at ss_cold read -9.6% at 50 mA and -15.8% at 20 mA in that run. The run of d396d3b, whose only circuit difference is the start-floor comparator, read -13.9% and -22.6% with the same seeds and decks, and the run of 77de132 read -10.8% and -17.8%. How the comparator moved the sense spread was not traced. Quiescent current is 128.4 uA, against 118.9 uA before the output discharge's tail, the arming detector and the start floor.

## Deviations from the plan

The pump's NMOS switches are about 1.5 kOhm rather than under 100 Ohm. A pair of stronger switches held both flying nodes within about 60 mV under 50 ns driver edges, so the stage never flipped (doc/failures.md). VPUMP still holds its level, and the ripple and stress rows are met.

ea_high trips a fixed swing above the error amplifier's balance level, its mirror diode d, rather than within 100 mV of its ceiling. That is 0.20 to 0.35 V below the ceiling at VIN 2.7 V and 0.54 to 0.81 V below it at 3.3 to 3.6 V. A detector referred to the cascode gate that sets the ceiling never tripped at slow, cold and 3.6 V, and the earlier one referred to VIN came down into the working range at VIN 2.0 V (doc/failures.md). The start path also runs while vb is more than 0.1 V above vset, which covers the start-up and dropout cases that the 100 mV threshold was meant for.

The clock-loss detector was dropped, because VOUT moves by under 0.03 mV in a 100 us clock stop at 50 mA. VPUMP droops by 10 to 15 mV/us meanwhile, so a much longer stop would lose regulation (doc/records.md).

The whole regulator was not simulated on the core's resistance extraction, as the review's case C3 asked. Its first microsecond had not finished in 17 CPU-minutes. `make core-rc` measures the straps' shifts on the core's own decks instead (7.6 mV of dropout at ss_hot, -0.50% and -0.32% of sense error at ss_cold, each under a tenth of its row's margin, doc/core.md), and the sign-off's benches use the capacitance-only extraction.

The whole-circuit benches start the sequencer's flops at zero rather than at random values, because ngspice's Verilator shim passes no seed. The Icarus reset test starts every flop unknown and at 16 random states (doc/logic.md). In the circuit the selects are held low from VIN and rst_n is held low until VOUT is near its level, whatever the flops hold.

## Set-up and use

The flow needs ngspice 45 with its XSPICE code models and the vlnggen script, Verilator, Icarus Verilog 13, xschem, Magic, Python 3 with its venv module, sky130A under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys, OpenROAD and KLayout for the sequencer's flow, and `signoff`, the project's sign-off tool. The Makefile installs the Python packages of requirements.txt into a virtual environment under build/venv on first use and runs every script and post script from it. Every target first checks the tools, the kit and the flow scripts, and stops with one line that names what is missing. `signoff` is required: `make test` ends with `signoff run` on every configuration in signoff/, and only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

```
make typ     # builds the netlists, the core layout and the sequencer, then runs every bench at tt
make test    # pytest on the measurement scripts, then signoff run on every configuration in signoff/
```

typ, corners, mc, core, model and the record targets run their benches side by side on all the machine's cores. `JOBS=N` sets another number. A target fails when any bench that it started printed no figures at one of its corners, and it names that bench and its log.

| Target | Action |
|---|---|
| build | xschem netlists of the leaf cells, the core's layout and merged extraction, and the verilated sequencer for d_cosim |
| schematics | redraws the xschem schematics from their device lists (xschem/*.devices) |
| typ | every bench at tt, logs in build/typ |
| corners | every bench at every corner, logs in build/corners |
| mc | the mismatch bench with 16 fixed-seed samples at every corner |
| core | signs off ldo_core alone, then reruns dropout, undershoot, ripple and the mismatch bench at tt on its extraction |
| core-rc | the core's on-resistance, dropout headroom and sense error on Magic's resistance extraction beside the capacitance-only one, and the whole regulator's dropout and sense at their worst corners (doc/core.md) |
| crossings | function at 0 and 50 mA, undershoot and start-up at the six crossings of doc/crossings.md |
| release | load release with 10 us and 1 ms gaps at ss_hot and a warm restart at ss_cold (doc/records.md) |
| recovery | time to within 0.2% after a 1 to 50 mA step and after start-up at tt, ss_hot and ss_cold (doc/records.md) |
| clock_stop | clk held low for 100 us at 50 mA, tt and ss_cold (doc/records.md) |
| test | pytest, then `signoff run` on every configuration in signoff/ |
| seq-logic | the sequencer's self-checking bench around the model and its reset test, in Icarus (doc/logic.md) |
| seq-flow | the sequencer through the stock OpenROAD flow into build/flow, then its slack and violations (doc/flow.md) |
| seq | runs seq-logic and seq-flow |
| curves | the sense sweep at tt and the line step at tt and ss_hot, for the datasheet (doc/records.md) |
| plots | the datasheet's plots from the last make test and make curves (doc/plots.py) |
| doc/ldo_seq.png | the picture of the routed sequencer |
| model | the model bench at every corner and a table of the model's undershoot against the transistors' (doc/model.md) |
| model-records | the model's start-up, servo convergence and load releases with gaps up to 3 ms at tt and ss_hot, beside the transistors' 100 us release at ss_hot, and the plots doc/model_convergence.png and doc/model_release.png (doc/records.md) |

The records use records/alyservoldo.toml, which adds their benches and the crossing corners to the sign-off configuration, so CI never runs them.

## Benches

Each bench is a plain ngspice deck in benches/ that simulates the whole regulator with the pump running. VIN comes from the supply through 0.1 Ohm with 1 uF, vref through 10 kOhm, the logic inputs from the 1.8 V rail through 1 kOhm with 5 ns edges, and ATEST sees a 10 pF tester. The pumped rail has no DC operating point, so every bench but start-up and power-up starts from held values of VOUT, VPUMP, vg and vb and then corrects C_off's charge (benches/settle.ctl). Bench sources hold those four nodes through the operating point and let go after 1 ns, as initial conditions would, and the correction passes move them with alter. A 1 us probe first reads the pass-array replica's gate voltage and vset, which DC currents set at once, and the correction passes then move C_off's charge until the servo's mean output current over its transconductance is under 2 mV. A pass lasts 8 us. At no load and 0.1 mA, where the loop's crossover is near 1 kHz, 8 us passes read VOUT 0.1 mV higher than the 40 us passes of earlier commits at tt and ss_hot, and stability_light's ratio at ss_cold the same. In `signoff sim` runs of the decks of commit 029220c at ss_hot, against the sign-off run of 000a661 with 12 us passes, 8 us passes moved the rows' figures by at most 0.2 mV (the dropout bench's pump offset error), 0.1 us and 0.0003 of a ratio. The mismatch bench, whose samples' offsets put the first guess up to 20 mV from the balance, starts with up to three passes of 3 us that read the residual from the servo current in their last third, and a short pass under 2 mV may end its correction, since 2 mV moves VOUT at 10 mA by about 0.1 mV. In eight samples at tt and ss_cold that moved VOUT and the sense errors by under 0.1 mV and 0.01 points. Its short passes go on until one reads under 2 mV. The start-up bench starts its correction the same way, and the function, stability_light, clamp and no-load fb_pin runs start theirs with one short pass before whole passes. Correction passes step at most 20 ns, and so do most records. The records that read rst_n's spikes or the pump's peaks keep 10 ns, because a 20 ns step read rst_n's spike 27 mV low (doc/failures.md), and the heavy-load stability, fb step, ripple and undershoot records keep their 2 and 5 ns steps. The probe and the passes therefore run on the circuit as loaded, and only a bench's measured runs follow a reset, which parses the kit's models again for about 1.7 s. The start-up record starts from en low with VPUMP at VIN, as the bleed leaves a disabled rail, with a load that folds to zero below 0.3 V. It ends once VOUT has stayed within 2% of the passes' level for 15 us, looked at every 5 us from 40 us, and at 130 us at the latest. The power-up record ends once VOUT has held 2% of 1.8 V for 40 us, from 150 us, and the re-enable records once it has held 2% for 10 us. The two weak-pump records end 5 us after tm_fail rises. Each bench prints the final vb - vset, the residual servo current and VOUT in the last pass. A Python post script in measure/ reads the waveforms and prints the figures. The start-up deck runs inside a command bench (`python3 -m measure.model startup`), which then extracts the block parameters and runs the model's start-up at the same corner and load, so that the model is held against the same transistor record. The mux bench alone simulates one cell, ldo_mux, at DC. The decks solve with KLU. ngspice lowers its truncation tolerance trtol to 1 wherever XSPICE devices appear, and the benches keep that, because at the analog default of 7 the pump's phase latch takes false steps (doc/failures.md). The start-up bench integrates with Gear's rule, which damps the latch's point-to-point ringing that lifted the flying nodes' peak under the trapezoidal rule.

The benches of the review's cases S1 to S7 (doc/design_review.rst) follow the same pattern. fb_pin runs the fb test step at no load and at 50 mA with the tester's pin released at 0 V or at VOUT + 0.3 V before tm_start, and push pushes 1 mA into VOUT at no load. reenable disables the settled regulator for 20 us at no load, steps the load from 0 to 50 mA 150 us after en returns and disables it again at 50 mA, and its second run does the same at 10 mA. low_vin holds VIN at 2.0 V, between the lock-out's thresholds, with the lock-out started running by an initial condition as in the dropout bench. `make review` runs these four at every corner, beyond the corners of their rows.

The sequencer (rtl/ldo_seq.sv) runs inside every bench through ngspice's d_cosim as a Verilator model built by ngspice's vlnggen. Icarus is not used there, because an Icarus co-simulation cannot run again after the reset that each measured run needs. Its inputs and outputs pass through sky130_fd_sc_hd buffers supplied from VOUT, and the bridges between them and the logic switch at 0.9 V. Verilator starts every flop at zero and ngspice's shim passes no seed, so the benches cannot start the flops at random values. The sequencer's own bench and reset test run in Icarus (doc/logic.md).

## CPU time

The sign-off must stay within 30 minutes on 8 cores and 200 CPU-min in all, so that a 2-core machine still ends CI within 120 minutes. It does not at present, and signoff/pending lists it. `.ci/run` on a clean clone of commit ef0673a took 2590 s of wall time and 17049 s (284 CPU-min) of user time plus 132 s of system time, measured with /usr/bin/time around the whole script on this 8-core machine with nothing else of this project running. A second run, on a clean clone of commit 2fc4b6f, which changes only documents and signoff/pending against ef0673a, took 2482 s and 16308 s (272 CPU-min) plus 125 s, and ended green with both configurations SIGNOFF PASS. The run of commit d3ef438 took 2383 s and 16000 s (267 CPU-min) of user time plus 111 s of system time. The latest run, on a clean clone of commit 4e806e6, which changes only the README and the datasheet against 2fc4b6f, also ended green with both configurations SIGNOFF PASS, but took 6327 s and 43708 s (728 CPU-min) plus 201 s. Each of its benches took 2.5 to 3 times as long as in the run of 2fc4b6f, for example 11829 s for mismatch, 4711 s for dropout, 2726 s for reenable and 1967 s for function, and /proc/stat showed almost no steal time during it. The table below holds the three earlier runs, whose host was faster.

The host's speed moved by more than the cuts between those runs. The mismatch run of d3ef438 at tt, sample 1, took 49.6 CPU-s alone on this machine while the cuts were being measured and 69.3 and 71.7 CPU-s alone just after the run of ef0673a, and 56.4 CPU-s just before the run of 2fc4b6f and 73.5 CPU-s just after it. The cuts are therefore judged side by side on the same host. Run that way, the mismatch run of ef0673a took 56.1 CPU-s against 69.3 CPU-s for that of d3ef438 (19% less) and the dropout run at tt 395 CPU-s against 435 CPU-s (9% less). At tt the cut load_release, fb_step, stability_heavy, stability_light, fb_pin, function, clamp and low_vin runs took 4% to 25% less than those of d3ef438 run one after the other in the same queue. The cut start-up, re-enable and weak_pump_never records hold up to 6% fewer time points, and their CPU times in such runs stayed within the host's spread.

Most time points fall on the clock's edges, about 30 on each at the truncation tolerance of 1 that the XSPICE bridges set, while the pump switches. A longer step therefore saves little, and the cuts shorten what is simulated. In ef0673a the mismatch test runs two sequences of 7 clocks a step instead of 8, the second queued by tm_start during the first, and reads 2.5 us into each sense step, so its record lasts 26.1 us instead of 30.6 us. Its short correction passes go on until one reads under 2 mV. The load_release record ends once the return's lowest VOUT lies 1 us back, the fb_step records last 12 us instead of 18 us, stability_heavy holds each load step 4 us instead of 6 us, and the weak_pump_never test starts 10 us sooner after rst_n's release. The start-up and re-enable records end after 15 and 10 us inside the band instead of 20 and 15 us. The correction passes of the larger benches step at 20 ns, while re-enable and the short benches keep 10 ns, and the start-up, function, stability_light, clamp and no-load fb_pin runs start with a short pass. The earlier attempts cut the mismatch record from 40.1 to 30.6 us, let a short pass end the mismatch correction, shortened the light-load passes from 40 to 8 us, ended the start-up, re-enable and power-up records once VOUT had held its band, and ran the model's start-up comparison on the start-up bench's own record.

Tried and dropped were `.options bypass=1`, with which the mismatch run's sense step never turned on, a clock source with smooth edges and no breakpoints, which gave 11% fewer time points for 14% more CPU time, 20 ns records in the power-up and re-enable benches, which read rst_n's spikes low, and short passes at VIN 2.0 V, which took longer. Every point of the block extraction's DC sweeps of the servo falls back to gmin stepping (18 to 44 s a sweep, in each start-up and model run). A larger or smaller itl2 and an rshunt of 1e15 Ohm left every point on gmin stepping, and an rshunt of 1e12 Ohm left a quarter of them there but moved the servo's current by up to 25 nA at its transitions. Finding the node that defeats plain Newton there is the next cut.

The table gives each bench's runs and the sum of their wall times in the three runs, from the first to the last file written in each run's folder, on a machine loaded by the other runs of the sign-off.

| Bench | Runs | 2fc4b6f (s) | ef0673a (s) | d3ef438 (s) |
|---|---|---|---|---|
| mismatch | 64 | 4175 | 4355 | 4508 |
| startup | 10 | 2468 | 2618 | 2459 |
| dropout | 4 | 1691 | 1677 | 1378 |
| reenable | 4 | 1067 | 1139 | 930 |
| load_release | 4 | 866 | 858 | 882 |
| function | 12 | 628 | 836 | 599 |
| stability_light | 4 | 547 | 518 | 536 |
| powerup | 2 | 486 | 518 | 402 |
| fb_pin | 9 | 494 | 496 | 545 |
| model | 4 | 475 | 492 | 439 |
| clamp | 4 | 349 | 429 | 407 |
| weak_pump_never | 1 | 433 | 418 | 382 |
| low_vin | 4 | 321 | 357 | 316 |
| stability_heavy | 4 | 291 | 301 | 342 |
| ripple | 4 | 234 | 270 | 208 |
| weak_pump_sag | 1 | 277 | 258 | 255 |
| undershoot | 4 | 226 | 238 | 188 |
| fb_step | 2 | 217 | 200 | 298 |
| push | 2 | 203 | 197 | 206 |
| flow | 1 | 107 | 103 | 81 |
| psrr | 1 | 103 | 99 | 84 |
| rail_tap | 1 | 102 | 98 | 87 |
| quiescent | 1 | 59 | 64 | 52 |
| bias_hv | 1 | 43 | 52 | 43 |
| logic | 1 | 5 | 5 | 5 |
| mux | 2 | 1 | 1 | 1 |
| in all | 151 | 15868 | 16597 | 15633 |

signoff/ldo_core.toml ran beside the main configuration, with DRC in KLayout and Magic, LVS, extraction, three runs of the core alone and the layout fault.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as device lists and the xschem schematics drawn from them by draw.py |
| layout | the Magic script that draws ldo_core, its merged extraction, the finger count check and the layout picture |
| spice | the hand-written top level |
| rtl | the test sequencer and its co-simulation wrapper |
| flow | the sequencer's flow configuration, constraints, run script and timing scripts |
| model | the real-number SystemVerilog model of the regulator (doc/model.md) |
| benches | ngspice decks, the common fixture and the C_off correction |
| measure | post scripts of the benches |
| tests | pytest tests of the post scripts and the finger count, with written inputs in tests/cases, the sequencer's bench and reset test in tests/logic and the planted faults in tests/faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| records | the configuration of the runs kept outside CI |
| doc | design review table, design failures, the core layout, the sequencer and its flow, the records and the crossings |
