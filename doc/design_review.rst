Design review
=============

The plan of alyservoldo was reviewed before the first circuit was drawn
(findings R1 to R10 and M1 to M6), a later review of the plan added the cases
C1 to C5, and the first circuit was reviewed against its netlists and
waveforms (findings T1 to T10). Each finding below names the case that fails
without the fix, how serious it is, the fix that the circuit carries, the
bench or run that covers it, and its status.

Unless a record is named, the status comes from the sign-off run that
``.ci/run`` made on a clean clone of commit 77de132 (``signoff run`` on
signoff/alyservoldo.toml and signoff/ldo_core.toml), at tt, ss_hot, ss_cold and
ff_cold with 16 mismatch samples at each. ldo_core is simulated from its
drawn layout (capacitance only), and the other cells from their schematics.
Records outside CI are in doc/records.md and doc/crossings.md.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - At 50 mA with VIN stepped down, vb's ceiling falls below vset, the EA
       rails high and the servo discharges the gate, so dropout reads 0.32 to
       0.57 V.
     - serious
     - Native follower (nfet_05v0_nvt), vset from a replica of the EA output
       branch and follower, start path into vg while the EA is railed high,
       bias with one VGS per stack.
     - dropout bench at every corner, from settled plateaus down to 1.8 V,
       with the exit step back to 2.7 V, and the row vb_ceiling.
     - met at every corner, 158.7 mV at
       worst (ss_hot); vb 1.43 V or more below its ceiling at 2.7 V
   * - R2
     - The servo alone raises the gate at 0.6 to 3 mV/us, so start-up takes
       0.3 to 3 ms.
     - serious
     - Start path of 8 uA from VPUMP into vg while the EA is railed high or vb
       is over 0.1 V above vset, with rail_ok latched.
     - startup bench at no load and 50 mA at every corner.
     - met, 85.5 us at worst (ss_cold,
       50 mA)
   * - R3
     - 800 fingers give 1:800, and a small sense device has too much threshold
       mismatch for 15% and 30% at 3 sigma.
     - serious
     - 999 pass fingers and one identical sense finger, all 4.5 um at L = 1 um,
       drawn with dummies at every edge, C_off about 140 pF.
     - mismatch bench, sense rows, on the extracted core. The build checks
       999 pass fingers and one sense finger in the core's merged extraction
       (layout/fingers.py).
     - met, 50 mA -10.8 to 7.3%, 20 mA
       -17.8 to 12.7% at 3 sigma (ss_cold)
   * - R4
     - The sequencer's reset is released before VOUT exists, so a random select
       can pull fb or the sense path onto ATEST at start-up.
     - serious
     - rst_n held low by an NMOS driven from VIN until the started latch sets,
       asynchronous reset on every flop, selects decoded from two state bits,
       illegal states to idle, and the selects held low from VIN until
       started.
     - rows select_startup (startup bench) and powerup_select, and the
       reset test, which starts every flop of the sequencer unknown in Icarus
       rather than at random values.
     - met, 0.0003 V from en and 0.037 V
       in power-up at most, and
       logic.reset_failures 0
       (doc/logic.md)
   * - R5
     - fb's resistance with the tester's capacitance puts a pole near 1 MHz,
       and a stale 1 V force opens the loop.
     - serious
     - fb reaches its gate through 200 kOhm of res_high_po, tm_count at least
       32 for the fb step.
     - fb_step bench at tt and ss_hot, rows fb_step_ratio (49 to 50 mA inside
       the fb step with ATEST precharged to 1 V) and fb_stray_force.
     - met, ratio 0, stray force 19.8 mV
       (ss_hot)
   * - R6
     - With the clock stopped at 50 mA, VPUMP droops through the servo and
       regulation is lost after about 45 us.
     - serious
     - None. T9 showed that VOUT holds through the plan's 100 us stop, so
       the clock-loss detector was dropped from the plan.
     - make clock_stop, 100 us with clk low at 50 mA, tt and ss_cold
       (doc/records.md).
     - VOUT moved 0.027 mV (tt) and 0.007 mV (ss_cold), VPUMP drooped
       15.4 and 10.1 mV/us
   * - R7
     - With the follower's body at vss, vb has 0.02 to 0.18 V of upward swing
       at the slow corners and 2.7 V, so VOUT falls about 0.28 V in the 1 to
       50 mA step.
     - serious
     - Native follower and tracking vset as in R1.
     - undershoot bench at every corner prints vb's rise.
     - met, 30.2 mV at worst (ss_hot), vb
       rises 0.51 V there
   * - R8
     - A vset from the bias moves with temperature apart from vb's balance
       level, 28 mV at VOUT at ss_hot.
     - serious
     - vset from a replica of the EA output branch and follower, built from
       the same unit devices, and an input pair of four units.
     - mismatch bench, VOUT row after the C_off correction.
     - met, 1.7898 to 1.8109 V at 3 sigma
       (ss_hot)
   * - R9
     - The servo settles in 200 to 400 us, so a figure read soon after the
       start depends on the starting charge of C_off.
     - serious
     - Every bench but start-up and power-up corrects C_off's charge with
       held start values, moved by alter, until the servo's mean output
       current over its transconductance is under 2 mV, starting from a 1 us
       probe of the pass-array replica and vset, then measures.
     - every such bench prints vb - vset and the servo's residual current.
       The README lists each bench's CPU time.
     - converged in every run, vb - vset
       from -4.7 to +3.1 mV (the servo's own offset), and -19.7 to
       +20.7 mV over the mismatch samples
   * - R10
     - At 50 mA the loop rings near 1 MHz under up to 2 mV of irregular ripple,
       so one sample a clock cannot read the peak ratio.
     - serious
     - stability_heavy and fb_step run once with and once without the step
       from the same state, at one step limit and reltol 1e-5, and subtract.
     - stability_heavy bench. The post script's test rings at 1.1 MHz under an
       irregular ripple, with unequal rings in both orders.
     - met, 0 at every corner (no
       opposite peak)
   * - M1
     - A cross-coupled stage gated by whole periods sends two packets and
       reaches 5.52 V at VIN 3.6 V.
     - minor
     - The skip comparator decides each half cycle, C_res 400 pF.
     - row vpump_stress, VPUMP and both flying nodes from enable at ff_cold.
     - met, 5.445 V at ff_cold and 50 mA
       in the run of ef0673a (5.426 V in
       that of 029220c), an upper bound
       (doc/failures.md)
   * - M2
     - A 100 ns low pulse on en restarts the regulator.
     - minor
     - en deglitched for about 1 us on VIN.
     - function bench, 100 ns low pulse on en in the measured run.
     - VOUT held, function met
   * - M3
     - An unlatched rail_ok toggles with the pulse skipping.
     - minor
     - Set-only latch cleared by enable.
     - undershoot bench prints rail_ok's lowest level through the step.
     - rail_ok stays within 6 mV of VIN
   * - M4
     - tm_start held high through reset reads as an edge.
     - minor
     - A test is armed only after tm_start is seen low, and the tm_start
       synchroniser resets high so that its reset value never reads as low.
     - logic bench, power-up with tm_start held high, and the reset test's
       reset inside the fb step with tm_start high.
     - met, logic.bench_failures 0 and
       logic.reset_failures 0 (doc/logic.md)
   * - M5
     - 45 degrees of margin sits on the 25% peak-ratio row.
     - minor
     - 55 degrees at tt and 50 at every corner.
     - stability_light and stability_heavy benches.
     - met, at most 0.079 (light, ss_cold)
       and 0 (heavy)
   * - M6
     - Pump ripple arrives at the burst rate, where the loop rejects little.
     - minor
     - Gate ripple budget 15 mV, servo pull-up referenced to VPUMP.
     - ripple bench.
     - met, 0.005 mV pp at worst (ff_cold)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 18 12

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Status
   * - C1
     - After a release from 50 mA to no load, the servo winds vg down for over
       a millisecond while only the divider discharges VOUT, and the next
       50 mA step collapses VOUT.
     - While vb is more than 0.2 V below vset (ea_low), a 16 uA sink pulls vg
       down through a floor pair that hands the sink over once vg nears a
       floor set by a pass-finger copy at 1 uA above VOUT, 0.1 V lower.
     - load_release bench at every corner (rows release_back and
       release_return), and make release for the 10 us and 1 ms gaps and the
       warm restart. The 3 ms gap is not run.
     - met at every corner, VOUT stays
       within 2% through the release, 1.7596 V at worst after the return
       (ss_hot)
   * - C2
     - tm_fail reads the start-up latch of rail_ok, so a pump that sags after
       start-up, or never reaches the threshold, is not reported.
     - The sequencer reads the skip comparator's unlatched output (rail_high)
       after tm_start. An RC timer of about 45 us sets the rail_ok latch when
       the comparator never reports the rail, so the start path and reset
       still go ahead.
     - weak_pump_never and weak_pump_sag benches at tt, VPUMP loaded by a
       bench resistor.
     - met, tm_fail high in both runs
   * - C3
     - A capacitance-only extraction hides the drain and source straps, so
       dropout and the sense rows read better than silicon.
     - Straps on metal4 and metal5 plates, 0.187 Ohm to the farthest finger
       by the layout script's squares.
     - make core-rc: the core's on-resistance, dropout headroom (core_dropout,
       ss_hot) and sense error (core_sense, ss_cold) with and without Magic's
       resistance extraction, beside the whole regulator's dropout and sense
       benches on the capacitance-only core (doc/core.md). The whole
       regulator on the resistance extraction is out of reach in CPU time.
     - straps 0.155 Ohm at tt, 7.6 mV of dropout at ss_hot, -0.50% and -0.32%
       of sense error at ss_cold, each under a tenth of its row's margin,
       recorded on the core's own decks. The whole regulator was not run on
       the resistance extraction (README, deviations from the plan)
   * - C4
     - Benches that force vb to vset never see the servo's own offset, and a
       dead servo could pass.
     - The correction finds the charge at which the servo's mean output
       current is zero, in each sample, and prints vb - vset and the residual
       current.
     - every bench but start-up and power-up. The model's servo convergence
       from about 75 mV on both sides at tt and ss_hot (make model-records,
       doc/records.md).
     - fixed, time constant 500 us at tt and 634 us at ss_hot from both
       sides (model)
   * - C5
     - A start-up record that ends while VOUT still drifts takes a wrong final
       value, and the 2% band passes too early.
     - The startup bench first settles the circuit at the same corner and load
       in the same run and takes its VOUT as the final value.
     - startup bench. The post script's test holds the overshoot case.
     - fixed

Findings of the review of the first circuit
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - T1
     - The dropout bench read VPUMP while it was still falling, and the pump's
       PMOS-input offset reference needed 2.2 V of VIN, so dropout at DC was
       182 to 195 mV at ss_hot.
     - serious
     - Offset reference with an NMOS pair and its tail to vss, comparator taps
       at three quarters of their rails, and a 1 uA bleed from VPUMP to VIN
       so that the rail follows VIN down in dropout.
     - dropout bench from 15 us plateaus, a hold run from below on the plateau
       after the 2% point, row dropout_pump_settled (VPUMP - VIN within 20 mV
       of its held value).
     - met, dropout and the settled-rail check at every corner (README)
   * - T2
     - With VIN ramped and en high, the latches set at VIN 1.25 V and rst_n was
       released with VOUT at 1.0 V.
     - serious
     - Lock-out on VIN against vref (2.42 V rising, 1.65 V falling at tt)
       holding enable low, started set only once a comparator sees VOUT above
       1.714 V, selects held low from VIN until started.
     - powerup bench from zero, VIN ramped in 100 us with en high, rows
       powerup_settle, powerup_reset and powerup_select at tt and ss_cold.
       The flops start at zero in d_cosim. Unknown and random starts are
       run in the Icarus reset test (doc/logic.md).
     - met, 66.1 us at ss_cold, rst_n
       released at 0.96 of VOUT at least, selects 0.037 V at most
   * - T3
     - The bias start-up branch oscillated at 5.4 MHz at ss, -40 C and 3.6 V.
     - serious
     - The start-up branch is released by a stronger device and a second
       pull-up in series, so it switches fully off once the bias runs.
     - bias_hv bench at ss_cold and 3.6 V, rows bias_hv_ring and
       bias_hv_function, and the crossings.
     - met, vb 0.29 mV pp at ss_cold and
       3.6 V
   * - T4
     - A release from 50 mA left VOUT over 2% high for about 0.4 ms.
     - serious
     - Gate pull-down with its floor as in C1.
     - load_release bench at every corner.
     - met, as C1
   * - T5
     - The skip comparator's inputs fell to the NMOS threshold below VIN
       2.1 V at ss_cold, the pump free-ran and VOUT overshot on the exit step.
     - minor
     - Comparator taps at three quarters of VIN and VPUMP.
     - row dropout_exit, VOUT's peak after the exit step at most 1.85 V.
     - met, 1.807 V at most (ff_cold)
   * - T6
     - The start path let go 0.3 V above vset, so VOUT sat about 1% low for
       about 1 ms after start-up and large steps.
     - minor
     - Start path released 0.1 V above vset, at 8 uA.
     - make recovery, time to within 0.2% at tt, ss_hot and ss_cold
       (doc/records.md).
     - 88.3, 347.8 and 10.5 us after the 1 to 50 mA step, 121.4, 372.4 and
       102.4 us after start-up at 50 mA
   * - T7
     - Re-enabled 20 us after en fell at 50 mA and ss_cold, VOUT fell to
       0.37 V and settled in 139 us.
     - minor
     - Stronger and earlier start path (T6, R2).
     - make release, warm restart at ss_cold and 50 mA (doc/records.md).
     - 71.0 us, lowest VOUT 0.464 V
   * - T8
     - The flying nodes reached 5.338 V at ss, -40 C and 3.6 V, and no row
       held them.
     - minor
     - None needed.
     - row vpump_stress at ff_cold, and the crossings.
     - met, as M1, and 5.338 V at the
       ss_cold_high crossing (doc/crossings.md)
   * - T9
     - A 100 us clock stop does not need the clock-loss detector of R6.
     - minor
     - Detector dropped from the plan.
     - make clock_stop at tt and ss_cold (doc/records.md).
     - VOUT moved under 0.03 mV, VPUMP drooped 15.4 and 10.1 mV/us, so
       regulation is held for the 100 us case only
   * - T10
     - The top level included the standard cells by a machine path.
     - minor
     - The configuration's ``[spice] include`` names them under $PDK_ROOT.
     - every bench.
     - fixed

Findings of the review of the signed-off circuit
------------------------------------------------

The circuit that signed off every row was reviewed against its netlists, its
layout and the waveforms of a whole sign-off run, and tried in modes that no
bench ran: the test sequence at light load, a re-enable at light load, the
pump's first microseconds and VIN held low. Each case below failed on commit
2e130fd in the bench that now holds it, in ``signoff sim`` runs of that
commit's circuit with the new benches. The status of S1 to S7 comes from the
sign-off run of commit ef0673a named in the README. The rows' benches were run
at all four corners by ``signoff sim`` on the branches that mended each case,
before they were merged. ``make review`` repeated that on the circuit of
commit d3ef438, with ldo_core extracted and the other cells from their
schematics, and every row held at every corner. Its worst figures were
1.748 V after the step (reenable_step, ss_hot), 58.6 us (reenable_recovery,
ss_cold), 0.093% (fb_pin_vout, ff_cold), 1.70 mV (fb_pin_reading, ss_cold),
1.08% (push_vout, ss_hot) and 8.0 uV pp (low_vin_hold, tt).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The fb test step at no load with the tester's pin left at 0 V charged
       the pin from fb through the 200 kOhm tap. VOUT rose to 2.000 V (11.1%)
       and stayed high for milliseconds, and ATEST read 1.332 V. At 50 mA
       with the pin at 0 V VOUT reached 2.167 V. With 1 mA pushed into VOUT
       at no load it sat 2.6% high.
     - serious
     - A unity-gain buffer on VOUT reads the tap at its gate and drives
       fb_tap only in a test sequence, so fb carries no current. An output
       discharge in ldo_ea sinks up to a few milliamperes once vb has fallen
       about 0.23 V below vset.
     - fb_pin bench at no load and 50 mA with the pin left at 0 V and at
       VOUT + 0.3 V, rows fb_pin_vout (tt, ff_cold) and fb_pin_reading (tt,
       ss_cold). push bench, row push_vout (tt, ss_hot).
     - met: VOUT within 0.093% (ff_cold, 50 mA, pin at 0 V), ATEST within 1.70 mV of fb (ss_cold), 1.08% with 1 mA pushed in (ss_hot)
   * - S2
     - After en was low for 20 us at no load the gate had been pulled to
       0 V, the start path did not run and rst_n was released within 4 us. A
       0 to 50 mA step 150 us later dropped VOUT to 1.647 V at tt and
       1.269 V at ss_cold.
     - serious
     - The gate is held at VOUT while disabled, so C_off keeps its charge.
       The start path also runs while vg is below a start floor taken from a
       copy of the pass finger at twice the no-load density, and started
       waits until vg is above it.
     - reenable bench at no load with the step and a second disable at
       50 mA, and at 10 mA, rows reenable_step and reenable_recovery (tt,
       ss_cold).
     - met: lowest VOUT after the step 1.765 V (tt), back within 2% 58.6 us after en (ss_cold)
   * - S3
     - rail_ok set 34 to 50 ns after enable with VPUMP - VIN at 0.05 to
       0.13 V, so the start path ran before the pump, and the model's pump
       was ready too early.
     - serious
     - rail_ok's set is armed only once VPUMP - VIN passes about 1.2 V, which
       the rail can reach only once the offset loop's sink runs. The start-up
       bench starts from VPUMP at VIN. The model's ready time is read from
       VPUMP - VIN reaching 90% of its offset, and its packets are sized with
       the rail's quiescent drain.
     - row rail_ok_offset in the start-up bench at every corner, rows
       model_startup and model_pump_ready.
     - met: rail_ok sets with VPUMP - VIN at 1.32 V at least (ss_hot), model's start-up within 6.5% (ss_hot, 50 mA), pump ready 7.2 us at least (ff_cold)
   * - S4
     - vpump_stress was judged at ff_cold only, while the crossings read
       5.338 V at slow, cold and 3.6 V.
     - minor
     - None needed in the circuit.
     - row vpump_stress_crossing at ss_cold with VIN 3.6 V.
     - met, 5.336 V at no load
   * - S5
     - With VIN held at 2.0 V at ss_cold and 50 mA, VOUT moved 4.3 mV pp
       because ea_high's threshold followed VIN into the amplifier's working
       range.
     - minor
     - ea_high compares the amplifier's output with its mirror diode d, the
       balance level, so it trips a fixed swing above the working level at
       any VIN.
     - low_vin bench at VIN 2.0 V, row low_vin_hold (tt, ss_cold, 1 and
       50 mA).
     - met: 8.2 uV pp at most (tt, 1 mA), 4.3 and 2.2 uV pp at ss_cold. The first start-floor comparator of S2 starved at ss_cold with VIN at 2.0 V and kept the start path on; its NMOS-input replacement is in doc/failures.md
   * - S6
     - The start-up bench's ideal 50 mA sink drove VOUT to -0.45 V before the
       regulator started.
     - minor
     - The start-up load folds to zero below 0.3 V.
     - startup bench.
     - fixed in the bench
   * - S7
     - rst_n spiked to -0.59 V and to 0.58 V above VOUT, into a standard
       cell's input.
     - minor
     - A thick-oxide inverter on VOUT shifts started onto VOUT, and an 01v8
       inverter drives rst_n.
     - rows powerup_reset_low and powerup_reset_high (tt, ss_cold), and
       reenable_reset_low and reenable_reset_high.
     - met: rst_n from -0.0047 V to 0.0036 V above VOUT in the re-enable runs, and to 0.073 V above VOUT in power-up. The spike's height moves with the core extraction's element order (79 mV in the run of d3ef438, doc/failures.md)
   * - S8
     - After a VIN dip, after power-up and through a 1 ms release, VOUT sat
       5 to 9 mV off for 0.3 ms or more while the servo settled.
     - minor
     - None needed. It stays inside 2%, and the datasheet gives the time to
       within 0.2%.
     - make recovery (doc/records.md).
     - no fix; the recovery figures in doc/records.md come from an earlier commit and were not rerun
