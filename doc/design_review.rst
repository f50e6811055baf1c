Design review
=============

The plan of alyservoldo was reviewed before the first circuit was drawn. Each
finding below names the case that fails without the fix, how serious it is,
the fix that the circuit carries, and the bench or run that covers it. Status
is that of the schematic at the typical corner (tt, VIN 3.3 V, 27 C) in the
runs of ``make typ`` whose figures the README lists. A later review of the plan added
the cases C1 to C5.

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
     - Status at tt
   * - R1
     - At 50 mA with VIN stepped down, vb's ceiling falls below vset, the EA
       rails high and the servo discharges the gate, so dropout reads 0.32 to
       0.57 V.
     - serious
     - Native follower (nfet_05v0_nvt), vset from a replica of the EA output
       branch and follower, start path into vg while the EA is railed high,
       bias with one VGS per stack.
     - dropout bench, 50 mV steps down to 1.95 V and an exit step back to
       2.7 V, printing the gate's headroom to VPUMP at the dropout point.
     - met, 94 mV, gate 51 mV above VPUMP
   * - R2
     - The servo alone raises the gate at 0.6 to 3 mV/us, so start-up takes
       0.3 to 3 ms.
     - serious
     - Start path of 8 uA from VPUMP into vg while the EA is railed high or vb
       is over 0.1 V above vset, with rail_ok latched.
     - startup bench at no load and 50 mA. The time that the start path stays
       on is not printed yet.
     - met, 57.8 and 73.6 us
   * - R3
     - 800 fingers give 1:800, and a small sense device has too much threshold
       mismatch for 15% and 30% at 3 sigma.
     - serious
     - 999 pass fingers and one identical sense finger, all 4.5 um at L = 1 um,
       C_off about 140 pF.
     - mismatch bench, sense rows. The build checks 999 pass fingers and one
       sense finger in the core's merged extraction (layout/fingers.py).
     - -0.65% and -0.56% in the nominal sample
   * - R4
     - The sequencer's reset is released before VOUT exists, so a random select
       can pull fb or the sense path onto ATEST at start-up.
     - serious
     - rst_n held low by an NMOS driven from VIN until the started latch sets,
       asynchronous reset on every flop, selects decoded from two state bits,
       illegal states to idle.
     - startup bench prints the highest select and tm_fail level during
       start-up. The Icarus run from random flop contents belongs to the logic
       bench, which is not built yet.
     - 0.33 V at most
   * - R5
     - fb's resistance with the tester's capacitance puts a pole near 1 MHz,
       and a stale 1 V force opens the loop.
     - serious
     - fb reaches its gate through 200 kOhm of res_high_po, tm_count at least
       32 for the fb step.
     - The fb step at 50 mA with a step inside it and the stray-force case are
       not built yet. The mismatch bench's fb step runs with ATEST forced to
       1 V.
     - open, listed
   * - R6
     - With the clock stopped at 50 mA, VPUMP droops through the servo and
       regulation is lost after about 45 us.
     - serious
     - Clock-loss detector that freezes the servo and start path.
     - not built yet
     - open, listed
   * - R7
     - With the follower's body at vss, vb has 0.02 to 0.18 V of upward swing
       at the slow corners and 2.7 V, so VOUT falls about 0.28 V in the 1 to
       50 mA step.
     - serious
     - Native follower and tracking vset as in R1.
     - undershoot bench prints vb's rise.
     - met, 24.6 mV, vb rises 0.42 V
   * - R8
     - A vset from the bias moves with temperature apart from vb's balance
       level, 28 mV at VOUT at ss_hot.
     - serious
     - vset from a replica of the EA output branch and follower, built from
       the same unit devices.
     - mismatch bench, VOUT row after the C_off correction.
     - 1.79999 V in the nominal sample
   * - R9
     - The servo settles in 200 to 400 us, so a figure read soon after the
       start depends on the starting charge of C_off.
     - serious
     - Every bench but start-up corrects C_off's charge with alterparam and
       reset until vb is within 2 mV of the point where the servo's mean
       output current is zero, then measures.
     - every bench prints vb - vset and the servo's residual current. The
       README lists each bench's CPU time.
     - vb within 2.5 mV of vset, under 0.6 nA
   * - R10
     - At 50 mA the loop rings near 1 MHz under up to 2 mV of irregular ripple,
       so one sample a clock cannot read the peak ratio.
     - serious
     - stability_heavy runs once with and once without the steps from the same
       state, at one step limit and reltol 1e-5, and subtracts.
     - stability_heavy bench. The post script's test rings at 1.1 MHz under an
       irregular ripple, with unequal rings in both orders.
     - met, 0.0064
   * - M1
     - A cross-coupled stage gated by whole periods sends two packets and
       reaches 5.52 V at VIN 3.6 V.
     - minor
     - The skip comparator decides each half cycle, C_res 400 pF.
     - The row on VPUMP and the flying nodes at most 5.5 V at ff_cold is not
       built yet. A block test of the pump alone, not kept in the project,
       read 5.31 V at VIN 3.6 V at tt.
     - open, listed
   * - M2
     - A 100 ns low pulse on en restarts the regulator.
     - minor
     - en deglitched for about 1 us on VIN.
     - function bench, 100 ns low pulse on en in the measured run.
     - VOUT held, function met
   * - M3
     - An unlatched rail_ok toggles with the pulse skipping.
     - minor
     - Set-only latch cleared by en.
     - undershoot bench prints rail_ok's lowest level through the step.
     - rail_ok stays at VIN
   * - M4
     - tm_start held high through reset reads as an edge.
     - minor
     - A test is armed only after tm_start is seen low.
     - in the RTL, checked by the logic bench, which is not built yet
     - open, listed
   * - M5
     - 45 degrees of margin sits on the 25% peak-ratio row.
     - minor
     - 55 degrees at tt and 50 at every corner.
     - stability_light and stability_heavy benches.
     - met, 0 and 0.0064
   * - M6
     - Pump ripple arrives at the burst rate, where the loop rejects little.
     - minor
     - Gate ripple budget 15 mV, servo pull-up referenced to VPUMP.
     - ripple bench.
     - met, 0.0029 mV pp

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
       floor set by a pass finger copy at 1 uA above VOUT, 0.1 V lower. The
       start path (8 uA) also runs while vb is over 0.1 V above vset.
     - load_release bench at every corner (rows release_back and
       release_return), and make release for the 10 us and 1 ms gaps and the
       warm restart. The 3 ms gap is not run.
     - met at tt, VOUT peak 1.8194 V and 1.7703 V after the return
   * - C2
     - tm_fail reads the start-up latch of rail_ok, so a pump that sags after
       start-up, or never reaches the threshold, is not reported.
     - The sequencer reads the skip comparator's unlatched output (rail_high)
       after tm_start, so a fresh trip is needed. The timer that would release
       the start path and reset without rail_ok is not built.
     - The whole-circuit runs with a weakened pump are not built.
     - open, listed
   * - C3
     - A capacitance-only extraction hides 2.2 Ohm of drain and source straps,
       so dropout reads about 150 mV while silicon drops about 260 mV, and the
       sense row misses a 20 mV source drop.
     - The drawn core's netlist must carry the drain, source and Kelvin metal
       resistance, by resistance extraction or resistors computed from the
       straps, and dropout and sense run on it.
     - on-resistance of the drawn core with and without Magic's resistance
       extraction (doc/core.md, make core-rc)
     - straps 0.155 Ohm at tt and 0.157 Ohm at ss_hot, recorded; the
       benches' core netlist is capacitance only, open, listed
   * - C4
     - Benches that force vb to vset never see the servo's own offset, and a
       dead servo could pass.
     - The correction finds the charge at which the servo's mean output
       current is zero, in each sample, and prints vb - vset and the residual
       current.
     - every bench but start-up. The run of several time constants that shows
       vb converging from both sides is not built.
     - fixed, the long run is listed
   * - C5
     - A start-up record that ends while VOUT still drifts takes a wrong final
       value, and the 2% band passes too early.
     - The startup bench first settles the circuit at the same corner and load
       in the same run and takes its VOUT as the final value.
     - startup bench. The post script's test holds the overshoot case.
     - fixed
