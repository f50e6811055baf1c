# Test sequencer

ldo_seq (rtl/ldo_seq.sv) is the state machine that runs a production test through ATEST. It runs on clk, has an asynchronous active-low reset on every flop, and reads tm_start and the skip comparator's rail_high through two-flop synchronisers. Its two select bits drive the mux, which decodes them so that no two paths to ATEST are ever on together. In the regulator, rst_n is held low until the started latch is set, so the sequencer runs only once VOUT is near its level.

## Operation

A sequence starts on a rising edge of tm_start after tm_start has been seen low. The sequencer enters its rail wait on the third clock edge after tm_start rises, two edges for the synchroniser and one to leave idle. tm_count is read while the sequencer is idle, so a change during a sequence takes effect only in the next one.

| Step | sel | ATEST | Length in clocks |
|---|---|---|---|
| idle | 00 | open | |
| rail wait | 00 | open | until the synchronised rail_high is high, at most 256 |
| fb | 01 | fb through the 200 kOhm tap | tm_count, 0 meaning 256 |
| gap | 00 | open | 1 |
| rail | 10 | VPUMP/5 | tm_count |
| gap | 00 | open | 1 |
| sense | 11 | sense current into the tester's 1 V | tm_count |

The wait counter reaches 255 after 255 clocks of the rail wait. If rail_high has still not been reported, the next clock ends the wait with tm_fail set, and the three steps run as usual so the tester can still read them. tm_fail is cleared when the next sequence starts and by reset. The fb step needs a tm_count of at least 32, for the tap and the tester's capacitance to settle.

## Special cases

The tm_start synchroniser resets high. tm_start held high through reset therefore reads as high from the first clock, and no sequence starts until tm_start has been low for two clocks and rises again.

A rising edge of tm_start during a sequence does not disturb it. The edge arms the sequencer, and if tm_start is still high when the sense step ends, a second sequence starts on the next clock with the tm_count read then. A pulse of tm_start that has ended before the sense step ends starts nothing.

## Verification

The self-checking bench (tests/logic/logic_bench.sv) runs the real-number model of the regulator (model/alyservoldo.sv) with its typical parameters in Icarus, with the sequencer inside it. The model runs at a 5 ns step rather than its 1 ns default, which keeps the bench to a few CPU-seconds. At every clock the bench compares the sequencer's sel, tm_fail and ATEST with a timeline worked out from the plan's clock counts above. ATEST must be within 5 mV of fb (VOUT times the divider's tap ratio of 4/6), VPUMP/5, 1 V or 0 V, as the expected select requires. The expected end of the rail wait comes from rail_high as read at each clock edge. A sel or tm_fail that is unknown fails its check. Each case also checks its outcome, the rail reported or the wait ended by the time-out.

| Case | Checked |
|---|---|
| power-up with tm_start held high through reset | sel and tm_fail at their reset values while rst_n is low, then 40 idle clocks |
| tm_count 32, 0, 1 and 7, pump running | every step's select, length and ATEST, the gaps, tm_fail low |
| tm_start falls and rises during a sequence and stays high, tm_count changed from 32 to 40 | the running sequence keeps 32 clocks a step, a second one of 40 follows on the next clock, then idle |
| tm_start pulsed low, high and low during a sequence | the sequence unchanged, then idle |
| pump sag, pump_load raised to 40 uA after the rail was reported | wait ended by the time-out, tm_fail set with the fb step |
| the pump recovered | tm_fail cleared at the start of the next sequence |
| en low and high again with pump_load at 40 uA from en | tm_fail cleared within reset, then a sequence ended by the time-out with tm_fail set |

The reset test (tests/logic/reset_test.sv) runs ldo_seq alone in Icarus, where every flop starts unknown. It first checks that sel and tm_fail are unknown. rst_n then falls before the first clock edge, and 1 ns later both outputs and every flop must be known. This is done before any clock edge, because a case default turns an unknown state into idle at the first clock and would hide a flop without its reset. The clock runs through four clocks of reset and its release. After that, a whole sequence must pass through all three selects, keep both outputs known and end in idle. Two further resets are applied under the running clock, one inside the fb step with tm_start held high and one with tm_fail set, and each must bring the outputs to their reset values 1 ns after rst_n falls, hold them there and leave the sequencer idle after the release.

The test then starts the sequencer 16 times from random contents of every flop, drawn from a fixed seed and illegal states included, with no reset. Each time, the outputs must stay known, sel must be open for 20 clocks within 1200 clocks, and the next sequence must pass through all three selects. reset_failures counts every failed check of the test, these included.

Both run from one command bench, logic, in signoff/alyservoldo.toml (tests/logic/run.sh), and `make seq` runs them too. The planted fault tests/faults/logic_rail_gap.patch sends the rail step straight to the sense step, and the bench catches it in each sequence.

## Results

The figures come from `signoff sim signoff/alyservoldo.toml logic --corner tt` on commit bf77985, an RTL simulation in Icarus with the sequencer's bench around the model, which took 4.8 CPU-seconds.

| Row | Limit | Figure | Checks run |
|---|---|---|---|
| logic.bench_failures | 0 | 0 | 9607 |
| logic.reset_failures | 0 | 0 | 5522 |

Before the tm_start synchroniser was reset high, both runs failed. tm_start held high through reset started a sequence three clocks after rst_n was released (doc/failures.md).
