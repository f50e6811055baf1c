# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix that was taken. The first cut was built at the typical corner, and the later entries come from the corners, the crossings and the drawn core.

## Charge pump (ldo_pump)

**Cross-coupled stage stuck.** With every switch under 100 Ohm and 50 ns driver edges, the switches that were on held both flying nodes within about 60 mV, so the pair never flipped and each edge pushed charge from VPUMP back to VIN. VPUMP stalled at 4.70 V, the rail was never reported and VIN drew 142 uA. Fix: weak NMOS switches (W = 3 um, about 1.5 kOhm), so an edge lifts the low node past the PMOS overdrive and the pair flips. The switches are therefore not all under 100 Ohm.

**Flying-node overshoot.** With weak PMOS switches as well (W = 10 um, about 1.9 kOhm), the rising top plate ran 0.5 V above VPUMP, 5.44 V at VIN 3.3 V and over 5.5 V at 3.6 V. Fix: PMOS W = 100 um, which leaves about 30 mV of overshoot at 3.3 V and 5.31 V at most at 3.6 V.

**Pump stress above 5.5 V at start-up.** With the start path doubled to 8 uA, flying node f1 read 5.700 V at ff_cold and 50 mA (startup bench), and other runs of the same circuit, with another record length or another machine, read 5.33 to 5.66 V. The peak was numerical. With the trapezoidal rule at a 10 ns step the pump's phase latch rang from point to point, a one-point pulse of the pump request flipped the phase twice within a few nanoseconds, both drivers stood half way, and a flying node rose while its PMOS switch was off. The first 70 us of the same start-up at a 0.5 ns step peaked at 5.289 V, and 40 us of the running pump at a 0.2 ns step at 5.289 V. Fix: the start-up bench integrates with Gear's rule, which damps that ringing and reads 5.327 V at no load and 5.290 V at 50 mA at ff_cold.

## Bias (ldo_bias)

**No model bin.** A pfet_g5v0d10v5 at L = 40 um has no bin (20 um is the longest), so the netlist failed. Fix: two L = 20 um devices in series.

**Floating start-up node.** A start-up pull-up of two series L = 20 um PMOS switched by enable_b left their middle node floating, and the enable_b edge kicked it to -4.9 V. Fix: one long PMOS with its gate at vss, switched by a short PMOS. The node now stays at 1.0 V or above.

**Receiver threshold low.** An en receiver NMOS of W = 4 um tripped at 0.77 to 0.81 V. Fix: W = 0.5 um, which trips at 0.89 to 0.95 V.

**Deglitch too short.** A deglitch resistor of L = 80 um gave a 0.26 us time constant and filtered only 0.33 us pulses. Fix: L = 300 um, 1.1 to 1.3 us.

**Start-up overshoot.** The start-up kick device at L = 1 and 4 um overshot ib_ea to 17 to 32 uA for about 200 ns. Fix: L = 16 um, 10 uA peak at VIN 3.3 V.

## Test mux (ldo_mux)

**fb and rail gates too resistive.** Gates of W = 0.42 um and L = 0.5 um measured 160 kOhm at 1.0 V, close to the 200 kOhm fb tap. Fix: W = 2 and 4 um at L = 0.18 um, 12 kOhm at tt.

**Sense gate body effect.** With its PMOS well at VOUT, the sense gate measured 2.5 kOhm at 1.0 V at ss and -40 C. Fix: the well is switched to isns while the gate is selected, which gives 470 Ohm.

**fb leakage with ATEST above VOUT.** With the mux open and ATEST at VOUT + 0.3 V, the fb gate's PMOS saw 0.3 V of source-gate voltage, and 0.50 uA flowed into fb_tap at ff and 125 C (mux bench). Through fb's 13.3 kOhm that moves VOUT by about 10 mV. Fix: each of the fb and rail gates became two gates in series with an NMOS shunt to vss at their middle while open, so the pin side's leakage goes to vss. The leakage fell to 0.14 nA.

**fb and rail gates too resistive at ss and -40 C.** The gates of W = 2 and 4 um measured 116 and 166 kOhm near 1.0 V at ss and -40 C. Fix: low-threshold devices on the pin side and W = 8 and 16 um on the tap side, 40 and 42 kOhm there (mux bench).

**Selects float on a low VOUT.** During start-up and power-up the sky130_fd_sc_hd buffers that drive sel0 and sel1 are supplied from VOUT, and with VOUT near 0.6 V their outputs rose to 0.44 V at ss_cold with the sequencer's outputs at zero (startup and powerup benches). Fix: two thick-oxide NMOS in ldo_mux hold both selects low from VIN until started, which gives 0.0008 V at most in the startup bench and 0.044 V in the powerup bench.

**Well diode on.** Tying that well straight to isns forward-biased the drain junction, and 4 mA flowed with isns at 0 V and atest at 1.2 V in the fb step. Fix: the well is switched to VOUT while the gate is open.

**Rail tap slow into the tester.** With 0.4 MOhm units in the VPUMP/5 test divider of ldo_pump, ATEST ended a 32-clock rail step 5.8 mV above the tap's settled value at ss_hot and 4.3 mV at ss_cold, against 5 mV (rail_tap bench at 50 mA, with ATEST left at 1.2 V by the fb step). The divider's 0.32 MOhm and the rail gate gave a time constant of 3.9 us into the 10 pF tester at ss_hot, about four of them in the 16 us step. Fix: 0.3 MOhm units, which give 1.5 mV at ss_hot and 1.1 mV at ss_cold for about 0.8 uA more from VPUMP.

**fb step drew its charge from fb.** The tester's 10 pF charged from fb through the 200 kOhm tap when the fb gate closed. With the pin left at 0 V at no load, fb fell by about 80 mV, the error amplifier railed, the start path lifted vg, and VOUT rose to 2.000 V within 2 us, 11.1% high, while the divider's 30 uA alone could bring 1 uF back down. At 50 mA VOUT rose to 2.167 V, and with the pin at VOUT + 0.3 V it dipped to 1.760 V (fb_pin bench at tt on commit 2e130fd). The fb_step bench had hidden this by starting ATEST at 1 V. A stray 1 V force in the step also drew about 1 uA out of fb, 19.5 mV on VOUT at tt. Fix: a unity-gain buffer on VOUT in ldo_ea reads the tap's end at its gate and drives fb_tap while a test sequence runs, so the pin charges from VOUT and no current leaves fb. The same bench then reads VOUT within 0.09% and ATEST within 0.4 mV of fb at tt.

**No way down at light load.** The native follower can only lift VOUT, so with 1 mA pushed into VOUT at no load it rose at 1 mV/us and left 2% after 36 us (push bench at tt on commit 2e130fd, 2.63% high when the record ended 49 us after the push). Fix: an output discharge in ldo_ea that sinks current from VOUT while fb stands about 1% above vref. The push bench then holds VOUT at 1.815 V at tt.

**Discharge tripped on its own offset.** The first discharge compared fb with vref on a PMOS pair sized 9:7, whose balance sat 0.9% above vref at tt. In 30 mismatch samples of ldo_ea alone its trip had a sigma of 4.2 to 5.5 mV on VOUT, and the size ratio's offset grows with temperature, so the trip lay at 1.8127 V on average at ff_cold and the 1 mA point at 1.8276 V at ss_hot. At three sigma the discharge would have drawn current in regulation at ff_cold, or left VOUT above 2% with 1 mA pushed in at ss_hot. Fix: the pair compares vb with vset, with 150 kOhm in the vb side's source, so it trips once the error amplifier has driven vb about 0.2 V below the level it holds in regulation. The amplifier's offset then moves regulation and trip together, and the pair's own offset reaches fb divided by the amplifier's gain of 20 to 30. The trip lies between 1.811 and 1.817 V over the corners (ldo_ea alone), for the same 2 uA from VIN. In 30 mismatch samples it came with vb 0.206 V below vset on average at ff_cold and 0.249 V at ss_hot, with sigmas of 7 and 9 mV, which is 0.3 mV on fb.

## Benches

**Sequencer not restarted after reset.** The benches correct C_off's charge with alterparam and reset, and an Icarus co-simulation cannot run again after reset (ngspice reports that the VVP simulation has already run and cannot be reused), so from the second pass on the sequencer had no ports. Fix: the sequencer runs through Verilator's d_cosim (rtl/ldo_seq_cosim.sv wraps it into one input and one output vector, built by ngspice's vlnggen), which restarts after every reset.

**Drifting bias currents in a block test.** With the default trapezoidal method and large steps, the bias sink currents appeared to drift from 11 to 7.5 uA while every node voltage was flat. Fix in that block test: gear integration with a 20 ns maximum step.

**No-load correction did not converge.** At no load the loop's crossover is near 1 kHz and only the divider discharges VOUT, so a gate set too low shows up as a vb error of a few millivolts, and twelve correction passes of 40 us left vb 2 to 10 mV from the servo's balance at tt, ss_hot and ss_cold. Fix: each pass starts from the last pass's end values rather than its averages, and the first correction takes the gate from a bench copy of the pass array, diode connected at the load and divider current of the corner. ss_cold at no load then converged in four passes.

**Sense current read 4% low.** The 20 mA window of the mismatch bench reached into the 20 to 50 mA load ramp. Fix: the window ends before the ramp starts.

**The level before a load step read as a peak.** The peak ratio took VOUT's deviation from its final level, and where VOUT settles slightly lower after a 0.1 to 1 mA step, the level before the step counted as a first peak. With the doubled start path VOUT dips 5.8 mV and comes back monotonically to a level 1.6 mV below the old one, and stability_light read 3.3 at tt and 2.3 to 2.4 at ss on a response with no opposite peak (sign-off run of commit 77cb127). Fix: for VOUT after a load step (stability_light, stability_heavy, fb_step) a first extreme that lies at the window's start is no peak of the response, while the size of the step still sets the least peak that starts a ratio. The clamp bench keeps the step as its first peak, because there the sense current follows the step. The same waveforms then read 0 to 0.079 (light) and 0 (heavy).

**Correction passes spent on a poor first guess.** The first correction pass always ran a whole 30 to 40 us from the bench's guessed gate and vb, and only then took the gate from the pass-array replica, so most benches needed three to five passes. Fix: a 1 us probe reads the replica's gate voltage and vset, which DC currents set at once, and the first pass starts from them. At tt the undershoot bench then needed one pass instead of five and 39 CPU-s instead of 128, with the same figure.

**Sense current read before it settled.** The mismatch bench read the 50 mA sense current from 2.8 to 5.8 us after the 20 to 50 mA load ramp. At ss_cold the sense current stays on a plateau near 51.2 uA for about 5 us after such a ramp and only then falls to 49.5 uA, so the first sample read about 1.8% high there (sign-off run of commit b03098a). Fix: the load is at 50 mA before the sense step, whose 50 mA reading then needs no wait, and falls to 20 mA inside it, where the 20 mA window starts 5.7 us after the ramp. The test runs with 25 clocks a step.

**A replica with its drain on VIN broke the operating point.** The first correction pass lands 5 to 9 mV from the servo's balance at 50 mA, and the diode-connected replica, whose drain sits at its gate rather than at VIN, was the suspected cause. A replica with its drain on a copy of VIN and its gate set by a current-controlled balance made every operating point fail (timestep too small), so the benches stopped. Fix: the diode-connected replica stays. Mismatch runs, whose offsets put the first guess up to 20 mV off, start with short estimate passes instead.

**Analog truncation tolerance.** ngspice lowers trtol from 7 to 1 wherever XSPICE devices appear, here the sequencer's bridges, and that doubles the time points. With trtol set back to 7 (option xtrtol) the pump's phase latch took steps that no circuit takes: its nodes moved before the clock edge that drives them, the phase flipped 33 times in 40 us of running pump at ff_cold and 50 mA where a 0.2 ns step flips it 16 times, and the flying nodes reached 5.79 V against 5.29 V. Start-up times moved by 6 us. Fix: trtol stays 1. The decks solve with KLU instead, which took about 15% off the CPU time with the same figures (undershoot, ripple, function and start-up at tt).

**Two sense readings in one step.** A shorter mismatch record first read 20 mA early in the sense step and stepped the load to 50 mA inside it. After the upward step the sense current overshot by 5% at tt and was still 2.9% high at the end of an 18-clock step at ss_cold, where the downward step settles in 6 us. Fix: two test sequences of 8 clocks a step, each with its load settled before the sequence starts.

**Short correction passes at VIN 2.0 V.** At 50 mA and tt the low VIN bench corrects C_off's charge in four whole passes of 8 us, so two 3 us estimate passes were tried before them. Over 2 to 3 us of the first short pass the servo and start path delivered 5.8 uA into vg, where the first whole pass reads 23 nA over 4 to 8 us, and the correction then took two short and three whole passes, 30 us against 32 us. Fix: the low VIN bench keeps whole passes only.

**Coarser steps read rst_n's spikes low.** A 20 ns maximum step in place of 10 ns was tried on the power-up, re-enable and weak-pump records to save CPU time. At tt the re-enable record at 10 mA then read rst_n at most 46.4 mV above VOUT against 73.5 mV at 10 ns, and the power-up record 50.4 mV against 72.6 mV, while the power-up pump peak rose from 5.016 to 5.070 V. The 20 ns weak-pump record held 12% fewer time points than the 10 ns one and took about the same user CPU time (433.9 s against 438.3 s on a machine shared with other runs). Fix: the records keep the 10 ns step. Correction passes, which are read as averages, may take 20 ns steps.

## Loop (ldo_ea, ldo_servo, ldo_core)

**Replica offset.** vb - vset was -57 mV because the replica was scaled by width, and narrow-width threshold shifts differ. Fix: the replica uses the same unit devices, scaled by count only.

**Replica tail.** vset was still 24 mV above vb because the replica's tail copy had no input device, so its VDS and current differed. Fix: the replica has its own input device on vref.

**Bias currents high.** The NMOS bias currents were 25% high because the feeding PMOS ran at a higher VDS than its diode. Fix: that PMOS narrowed from W = 2 to 1.6 um.

**EA gain and bandwidth low.** The EA's gain fell to 18.8 and its -3 dB point to 3.4 MHz through lower input gm and the gain resistor's own capacitance. Fix: a W = 0.35 um gain resistor of four L = 210 um segments.

**Sense current 6% low.** The clamp amplifier's low gain left the sense finger's source 11.6 mV above VOUT. Fix: L = 4 um PMOS and L = 8 um NMOS mirrors in the clamp.

**Start-up missed 2% at 150 us.** When ea_high fell, vb was still 0.8 to 1.0 V above vset, and the servo's 40 nA needed milliseconds to take that charge off C_off. VOUT was 1.749 V at no load and 1.736 V at 50 mA at 150 us. Fix: the start path also runs while vb is more than 0.3 V above vset, through a comparator in ldo_servo.

**Comparator leak.** The first version of that comparator leaked about 10 nA into the start path through its diode load and moved vb - vset to -28 mV. Fix: a 0.5 uA current-sink load, so that its output swings to a logic level.

**Slow recovery after a large step.** After a 1 to 50 mA step VOUT stays about 27 mV low for milliseconds, until the servo has recharged C_off. This is not fixed. The start path comparator shortens it only while vb is more than 0.3 V above vset.

**Release left to the servo.** After a release from 50 mA to no load, vb sat at its floor (about vset - 0.59 V at tt) with the gate still above its no-load level, and VOUT crept up to 1.8382 V and stayed above 2% for the rest of a 100 us gap (load_release bench at tt). Fix: a pull-down of vg while vb is more than 0.2 V below vset, stopped by a floor pair against a pass finger copy at VOUT.

**Floor pair too soft.** With a 100 kOhm resistor between the sources of the floor pair to set the floor below its reference, the pair handed the sink over across about 0.8 V, so the pull-down took vg to 1.45 V, below VOUT, and the return step dipped to 1.7225 V (tt). Fix: the pair's sources are joined and the reference is shifted down by a resistor and its own 1 uA sink instead.

**Floor reference above VIN.** The pass finger copy that sets the floor sits about 0.8 V above VOUT, 2.6 to 2.8 V, so a 1 uA source from VIN had no headroom at 2.7 V. Fix: the copy is fed from a mirror on VPUMP.

**Floor still drifts.** A differential pair hands its sink over exponentially, so with 16 uA in the tail vg keeps falling slowly below the floor, to about 0.43 V under it 100 us after a release at ss_hot. The floor is kept, because the return step still dips only 46 mV there, but it is a soft bound that moves with the gap.

**Start-up ends on the start path's rate.** At ss_cold and 50 mA the EA came off its rail at 95 us with VOUT 1.58 V, and from then on vb could fall only as fast as the 4 uA start path recharged C_off, so VOUT entered 2% at 143 us. Fix: the start path output is doubled to 8 uA.

**Start path released too early.** With the start path held only while vb was more than 0.3 V above vset, vb stayed 0.36 V above vset for over 45 us after the return step of load_release at ss_hot, with VOUT 24 mV low, until the servo's 40 nA could recharge C_off. Fix: the level shift is 0.1 V, so the start path carries the charge until VOUT is within about 6 mV.

## Core layout (ldo_core)

**Latch-up distance.** With p-well taps only in a ring round the array, Magic's full rules reported 1,518 places where a finger's diffusion lay more than 15 um from a tap in the deep n-well (LU.2.1). Fix: a p-tap strip in every band between rows, so every finger has the same tap above and below it.

**Compensation capacitor open.** LVS found four MIM groups where the schematic has two, and the clamp's o net apart from the capacitor. The plate straps were placed for a unit 31.6 um tall, but a single row of units is 30.4 um tall, so the strap ends missed the top plates. Fix: the straps take the capacitor's drawn top edge.

**Nothing merged in the own extraction.** Extracted from the hierarchical Magic cells, every finger had its own body node, and no two fingers merged. Fix: the merged netlist is extracted from the flattened GDS, where the p-well is one net.

**Merged fingers lost their mismatch scaling.** Magic writes a merged device as M=999, while the kit divides a device's threshold mismatch by the square root of its mult parameter, so the merged array would have drawn one finger's mismatch for all 999. Fix: the build adds mult equal to M on every merged line.

**Resistance extraction too large for the whole regulator.** With signoff's resistance extraction of the core (137,574 resistors, every finger on its own line), the quiescent bench at tt took about 7 minutes for its operating point, and its first 1 us of transient had not finished 17 CPU-minutes later. Extracting resistance only on vin and vout with the wells and tap contacts left out still gave 430,515 resistors, and Magic's threshold merges the smallest resistors first, so any threshold that thins out the fingers' contacts and vias (1 to 600 Ohm each) shorts the plates' 0.01 to 0.1 Ohm segments before them. Fix: the straps are measured on the core alone by operating-point decks (core_sense, core_dropout), and their shifts are set beside the whole regulator's capacitance-only figures.

**Operating point stalled on the resistance extraction.** The core_sense deck with ngspice's default sparse solver had not reached its first operating point after 9 CPU-minutes on the resistance extraction. Fix: the core's own decks solve with KLU, which took 105 CPU-s for both loads.

## Pump, lock-out and power-on path (second circuit)

**Pump offset lost at low VIN.** The offset reference had a PMOS pair and tail at the 1.2 V reference, and its native sink drained the rail tap at VIN/2, which falls below the 1.2 V source below VIN 2.4 V. VPUMP - VIN fell to 1.35 V at VIN 1.95 V (ss_hot). Fix: an NMOS pair with its tail to vss, and both comparator taps moved to three quarters of their rails (4 over 12 units on VPUMP with the same 0.5 uA sink), so the sink keeps 0.15 V across it at VIN 1.8 V and the skip comparator's tail works there too. The dropout staircase at tt then read VPUMP - VIN of 1.59 to 1.61 V from 2.15 V down to 1.8 V.

**Lock-out state at an operating point.** The dropout staircase starts at 2.1 V from initial conditions, inside the lock-out's hysteresis, and the operating point chose the locked-out state. enable fell, the gate was pulled to vss and VOUT collapsed. Fix: the bench starts the lock-out in the state that VIN falling from 2.7 V leaves it in.

**Plateau too short in deep dropout.** With 10 us plateaus, VPUMP was still 16 mV above its held value at the end of the 1.87 V plateau at tt, because in dropout it falls at only 3 to 4 mV/us. Fix: 15 us plateaus.

**Held rail not settled.** The hold run that gives the settled rail at the 2% point started the loop from the correction passes at 2.7 V, so the gate climbed from 3.05 to 3.44 V through the run and loaded the pump, which is weak at VIN 1.845 V. At ff_cold the held rail reached only 1.569 V above VIN, against the plateau's 1.590 V, and dropout_pump_settled read 20.7 mV against 20 mV. Fix: the hold run starts the loop where the staircase left it at the crossing, starts VPUMP 0.1 V below the plateau and lasts 30 us. It reads 1.576 V, and the row 12.5 mV.

**Test divider on the pumped rail.** The VPUMP/5 test divider was connected whenever the regulator was enabled. With its units cut to 0.3 MOhm for the rail tap's settling, it drew 2.3 to 2.6 uA from VPUMP. In dropout at ff_cold the pump is near its strength at VIN 1.845 V, the held rail fell to 1.566 V above VIN, and dropout_pump_settled read 19.8 mV against 20 mV. Fix: the mux decodes a test signal from the selects, and a shifter in ldo_pump connects the divider only while a test sequence runs. The row then read -0.3 mV at ff_cold, and the quiescent current at tt fell from 124.7 to 117.4 uA. At ss_cold, though, VPUMP then rises about 20 mV after each VIN step and falls only 3 to 4 mV/us with so little load, and the sign-off run of commit 23f39e6 read 37.0 mV there. Fix: a fixed 1 uA bleed from VPUMP to VIN (two 0.8 MOhm units across the 1.6 V offset), which the next entry completes.

**Lost measure limit after reset.** A `let` made before `reset` belongs to the old plot, so `meas ... when v(vout)=vout_limit` failed after the next transient. Fix: the limit is carried in a string variable.

**Bleed too strong, and a hold at no plateau.** A first bleed of 2 uA (one 0.8 MOhm unit) gave -0.7 mV at ss_cold but 16.5 mV at ff_cold, because at VIN 1.845 V the pump's output resistance of about 50 kOhm takes 50 mV of offset a microampere, and the held rail settles over about 20 us. With 1 uA the ff_cold run stopped in the measurement, because VOUT crossed the 2% line on the 0.2 us edge into the 1.825 V plateau and the hold run was held at 1.837 V, on no plateau. Fix: the bleed is 1 uA, and the bench reads the held VIN and the loop's state 1 us after the crossing. The dropout bench then reads -0.1 mV at tt, -0.6 mV at ss_hot, 1.3 mV at ss_cold and 8.0 mV at ff_cold, and the quiescent current at tt is 118.9 uA (signoff sim, core extracted).

**Lock-out rising threshold high.** With eight equal units above the tap and eight below, the tap sat at 0.482 of VIN instead of one half, and the lock-out released at VIN 2.57 V (tt) and 2.60 V (ss), too close to the 2.7 V minimum. The cause in the resistor model was not traced. Fix: the five units that are shorted once VIN is good are L = 660 um, which gives a rising threshold of 2.42 V (tt), 2.45 V (ss_cold) and 2.46 V (ss_hot) and leaves the falling threshold at 1.64 to 1.65 V, in block runs of ldo_bias alone with VIN ramped at 30 mV/us.

**Start-up lost its gate kick.** With the lock-out, the bias runs from en alone so that the lock-out comparator has its tail current, and the error amplifier then came up while enable still held the gate at vss. vb rose before the gate was released, so C_off no longer lifted the gate at enable (1.58 V at 8 us before), VOUT fell to -1.09 V under the 50 mA bench load and start-up at ss_cold and 50 mA missed the 2% band at 180 us. Fix: the four bias outputs pass through switches on enable, so the blocks start together as before.

**Enable chatter at the lock-out thresholds.** With the enable switches in the sources of the bias outputs, each enable edge pulled the four source nodes and kicked vbn down by 100 mV. The lock-out comparator's tail fell with it, and enable toggled five times within 0.25 us at the rising threshold and twice at the falling one (ldo_bias alone, tt). Fix: the switches sit on the drain side, and the block run shows one clean edge at each threshold (2.42 and 1.65 V at tt, 2.45 and 1.64 V at ss_cold and ss_hot).

## Signed-off circuit

**rail_ok set before the rail.** The skip comparator's two taps are equal while VPUMP sits at VIN and the offset loop's sink carries no current yet, so at enable 'up' could read high and set the rail_ok latch at once. The start-up bench held VPUMP 0.5 V below VIN through its operating point and hid it. Started from the disabled rail that the bleed gives (VPUMP at VIN), the bench read rail_ok 3.9 us after en with VPUMP - VIN at 0.050 V (tt, at no load and 50 mA), so the start path ran before the pump and the timer path could never act. Fix: a detector on VPUMP - VIN (a long pmos from VPUMP with its gate at VIN against a 0.25 uA sink from the pump bias) arms the latch's set input once the rail is 1.22 to 1.36 V above VIN. The rail can pass that level only while the offset sink draws most of its current, so the armed latch also waits for the offset loop. The bench then reads 1.31 to 1.40 V over the four corners at both loads (signoff sim, core extracted), where the skip comparator first trips during the ramp, since the tap's speed-up capacitors leave the sink's offset short of its settled 1.6 V for a few microseconds, and rail_ok sets 8.3 to 16.8 us after en.

**Start-up load below ground.** The start-up bench's 50 mA current sink discharged the 1 uF output to -0.45 V before the regulator started, which no real load does. Fix: the bench's load scales with VOUT below 0.3 V and is 50 mA above it.

**Limit cycle at VIN 2.0 V.** ea_high's detector was a pmos with its source at VIN and its gate on the error amplifier's output, so its threshold followed VIN down. At VIN 2.0 V it tripped with the output at 0.79 V (ss_cold) and 0.93 V (tt), below the output's working level near 1.07 V, and the start path lifted the gate until the pull-down fired, again and again. The new low_vin bench read VOUT moving 4.3 mV peak to peak at 50 mA and 14.8 mV at 1 mA (ss_cold), with ea_high rising every 3.8 us, and the C_off correction did not converge. Fix: an nmos with its gate on the output and its source on the mirror diode d, against 0.25 uA from the bias mirror. The output stands at d at balance, so the detector trips at a fixed excursion above the amplifier's working level at any VIN, 0.20 to 0.35 V below the ceiling at 2.7 V and 0.54 to 0.81 V below it at 3.3 and 3.6 V (ldo_ea with the core, fb ramped), and not at all at 2.0 V, where the ceiling is 1.9 V. The bench then reads under 0.01 mV at ss_cold and tt.

**Detector referred to pc.** A first repair gave the detector's pmos its source on the output and its gate on the cascode gate pc. The output's ceiling is set where the mirror, lifted through the gain resistor, takes all that the folded branch can give, and it rises more slowly than VIN, while pc follows VIN. At slow, cold and 3.6 V and at ff_cold the ceiling stood only 1.06 and 1.15 V above pc, less than the detector's gate-source voltage, and ea_high never tripped over the fb ramp. Fix: the detector refers to d, as above.

## Re-enable and reset (ldo_servo)

**Gate left low after a short disable at light load.** While disabled the gate was pulled to vss, and the error amplifier's follower held vb, so C_off lost its charge. At no load the re-enable left vb - vset under the start path's 0.1 V and ea_high low, so only the servo lifted the gate, while started latched and rst_n was released within 4 us. The re-enable bench on commit 2e130fd read 1.647 V (tt) and 1.269 V (ss_cold) as VOUT's lowest point after the 0 to 50 mA step 150 us after en returned, and at 10 mA and ss_cold VOUT fell from 1.616 to 1.278 V after en returned and took 73.5 us to come back within 2%. Fix: while disabled the gate is held at VOUT by an nfet whose gate is shifted onto VPUMP, which turns the pass off and keeps most of C_off's charge. A comparator on VPUMP runs the start path while vg lies below a start floor under the no-load gate, and started waits until vg is above it. The same bench then read 1.765 V (tt), 1.750 V (ss_hot), 1.766 V (ss_cold) and 1.775 V (ff_cold) after the step, and 21.6 us at 10 mA and ss_cold with VOUT no lower than 1.549 V after en returned (signoff sim, core extracted, other cells from their schematics).

**Start-floor comparator starved at low VIN.** The first start-floor comparator had a PMOS pair on vg and the start floor with its tail from VPUMP. The pair needs its tail about 1.2 V above vg, near 3.8 V at ss_cold, while VPUMP stands near 3.6 V with VIN held at 2.0 V. The starved comparator read the gate as low, so the start path stayed on. In the sign-off run of commit fa79ade the low_vin bench at ss_cold read VOUT 1.950 V at 1 mA and 1.846 V at 50 mA, with 4.6 uA from the start path into vg. Fix: an NMOS pair with its tail to vss and a PMOS mirror load on VPUMP, and a PMOS second stage against a 0.5 uA sink, so gate_low swings from 0 to VPUMP and the second stage carries no current while vg is above the floor. The same bench then read 4.9 and 2.3 uV pp at ss_cold (1 and 50 mA) and 8.0 and 2.5 uV pp at tt, with VOUT at 1.7997 V (signoff sim, core extracted, other cells from their schematics). The dropout bench at ff_cold read a pump offset error of 7.2 mV on the new comparator, against 23.9 mV in the sign-off run of commit d396d3b, so the starved comparator was also behind that row's miss. How it loaded the rail in dropout was not traced.

**Start-up slower under the bench's ideal sink.** With the gate held at VOUT while disabled, the start-up bench at ss_cold and 50 mA read 94.8 us against 85.5 us in the sign-off run of commit 77de132. Its ideal 50 mA sink drives VOUT to -0.40 V before enable, and the gate now follows VOUT below ground (-0.39 V) where it was held at vss before. C_off starts with that much more charge the wrong way, so when the error amplifier lifts vb to 1.97 V the gate rises only to 1.20 V (signoff sim, 12 us record), and the 8 uA start path has to make up the rest. The row is met. Fix: none in the circuit. A load that folds to zero near 0 V would leave VOUT and the gate at ground before enable, which was not run here.

**Start floor above the no-load gate.** A first start floor hung 50 kOhm below the release floor, 0.15 V under the 1 uA copy of a pass finger. That copy runs at 33 times the no-load current density, and its VGS lies 130 to 170 mV above the no-load gate at 125 C, so at ss_hot and ff_cold the start path ran through every correction pass at no load (4 to 6 uA) and the correction never converged. Fix: a separate copy of 16 fingers at 62 nA each, twice the no-load density, with the start floor 0.1 V below it. The settled no-load gate then lies 57 mV (tt), 67 mV (ss_hot), 57 mV (ss_cold) and 49 mV (ff_cold) above the start floor.

**rst_n spikes outside the rails.** rst_n was driven by a thick nfet to vss and a weak long pfet to VOUT, both with their gates on the VIN-domain started_n. The pfet's channel charge and the gates' coupling kicked rst_n to -0.53 V (tt) and -0.59 V (ss_cold) at its release and 0.57 to 0.58 V above VOUT when en fell, into the sequencer's standard-cell buffer (re-enable bench on commit 2e130fd). Fix: started drives a minimum-length thick-oxide inverter on VOUT, which is the level shift, and an 01v8 inverter on VOUT drives rst_n. With the fix of the next entry, the re-enable bench reads rst_n no lower than -0.004 V and no more than 0.078 V above VOUT at the four corners.

**rst_n carried up with VOUT at power-up.** With the level shift alone, the power-up bench read rst_n's release at 0.111 of VOUT's level (tt and ss_cold). VOUT rises at over 1 V/us once the lock-out lets go, faster than the thick pfet of the level shift can follow below its threshold, and rst_n's coupling to VOUT through the driver's well and the buffer's input held it at 0.65 of VOUT while no 01v8 device conducted. Fix: 32 fF from the level shift's output to VOUT and 32 fF from rst_n to vss.

## Sequencer flow

**Run log removed by the flow script.** flow/run.sh removed every log in its output folder before a run. Under signoff that folder is the bench's own run folder, which already holds signoff's command.log, so signoff stopped with a missing-file error after the flow had finished. Fix: the script removes only the flow folders and the logs that it writes itself.

**Output folder made inside FLOW_HOME.** The first flow/run.sh made its output folder before checking that it lay outside `$FLOW_HOME`, so a refused run still left an empty folder there. Fix: the folder is resolved and checked first, and made only after the check.

## Sequencer

**tm_start held high through reset started a test.** The tm_start synchroniser reset to zero, and the arming flop read that reset value as tm_start seen low. With tm_start held high through reset, the sequencer was armed on the first clock after rst_n was released and entered its rail wait on the third. The sequencer's bench around the model caught it in its power-up case, and the reset test in its reset inside the fb step. Fix: the tm_start synchroniser resets high, so the sequencer is armed only after tm_start has really been low for two clocks.

## Model and its bench

**Plain square law.** A smooth square law fitted over 10 uA to 60 mA missed the pass array's current by up to 21% at tt, because the short-channel fingers conduct less than the square law at high overdrive. Fix: a mobility reduction term, fitted to VGS and gm at 1 and 50 mA. Its VGS at no load is 20 to 35 mV high (doc/model.md).

**False minimum of the follower fit.** From one starting point the fit stopped at a false minimum at ff_cold, 4% from the targets, and the bench failed. Fix: the fit starts from eight points and keeps the best.

**Slow sweep through ea_high.** A .dc sweep of VOUT across the trip of ea_high took 8 CPU-s for 60 points, and vb jumped 0.7 V between neighbouring points. Fix: a 20 us ramp in transient, which takes about 1 CPU-s.

**Servo sweep slowed by the pump.** With ldo_pump in the servo deck, each .dc step took about 0.12 CPU-s, 36 s for the sweep at tt. Fix: the sweep runs without the pump, and VPUMP's draw comes from one operating point with it.

**Gate sink cut by its floor.** With vg held at 2.5 V in the servo deck, the sink read only 0.72 uA at ss_cold, because the gate floor lies near VOUT + 0.7 V there, and the bench failed. Fix: vg is held at 3.0 V.

**Hard gate floor in the model.** The first model held the gate sink at its full current down to VOUT + 0.6 V and cut it within 50 mV. After a release to no load the model's gate stayed higher than the transistors', and the lowest VOUT after the return read 1.7829 V after a 100 us gap and 1.7671 V after 1 ms at ss_hot, against 1.7596 and 1.7398 V on the transistors. In the servo block the sink fades over about 0.5 V of gate height and still draws a few percent below its 50% point. Fix: the model bench extracts the floor's 50% point and width from a sweep of vg, and the model fades the sink by a logistic. The same records then read 1.7559 and 1.7350 V.

**Model's pump ready too late.** With the pump's ready time read from VPUMP - VIN reaching 90% of its offset, the model first sized its packets so that an unloaded rail would reach that level in the ready time. The model drains its rail by the quiescent load over 400 pF, about 7 mV a half period at tt, so its rail_ok came about 4 us late, and in the start-up row's first run at tt the model took 41.8 us against the transistors' 37.0 us (+13%). The model's VPUMP also started 0.4 V below VIN, because it relaxes to VIN with a 10 us time constant and en rose 1 us into its run. Fix: the packet is a fixed share of 2 VIN - VPUMP, extracted by matching the ready time with the drain included, and the model's en rises 50 us into its run. The same run then read +3.6% at no load and +3.8% at 50 mA.

**Rail tap read at the sense edge.** In the sign-off run of commit 3fcac63 the rail_tap post script stopped at ss_hot with the fb step ending after the rail step began. The record ends just after the sense step starts, and there the sel0 buffer rose 0.06 ns before sel1, so one point carried the fb code and the script took it as the fb step's end. Fix: the script takes the first stretch of each select code as its step. Run again on that sign-off run's waveform, it reads 1.47 mV.

**Pump stress peak moved with the extraction's element order.** In the sign-off run of commit 029220c flying node f2 read 5.426 V at ff_cold and 50 mA in the start-up bench, where the run of commit 000a661 read 5.288 V with the same decks. The two builds had extracted ldo_core with the same capacitors in another order, and the matrix's order moved the 10 ns Gear steps enough for one driver edge to overshoot. A rerun of the same bench on the 029220c decks with the core as extracted in the 000a661 build read 5.288 V, and the first 30 us of the 029220c run's own netlist at a 0.2 ns step peaked at 5.283 V. The row's figure therefore lies up to 0.14 V above the circuit, never below it. Fix: none in the circuit. The row keeps its 10 ns step, because a 0.2 ns step through the whole start-up would take several times the bench's CPU time, and its figure is read as an upper bound.

**rst_n's spike and the pump's peak moved between two sign-off builds.** In the sign-off run of commit ef0673a the re-enable runs read rst_n at most 3.6 mV above VOUT, where the run of d3ef438 read 73 to 79 mV at the same four points, and power-up at ss_cold read 72 mV against 0.05 mV. vpump_stress at ff_cold and 50 mA read 5.445 V against 5.289 V. The power-up deck is the same in both commits. The re-enable and start-up records end sooner in ef0673a, but a rerun of the old and new re-enable decks on one build at tt read the same 77 mV. The two builds' core extractions list the same elements in another order (compared here), as in the note on the pump stress peak above, so these figures follow the step sequence that the element order sets. Fix: none in the circuit. The rows keep their 10 ns steps, their limits of 0.3 V and 5.5 V hold in both runs, and the figures are read as one sample of that spread.
