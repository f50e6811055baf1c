# Real-number model

model/alyservoldo.sv is a SystemVerilog model of the regulator with the IP's ports, for chip simulations that need the first microsecond of a load step and the delay from en to a ready VOUT. It compiles in Icarus (`iverilog -g2012`) together with rtl/ldo_seq.sv, which it instantiates as `u_seq`, so the test mux's selects and tm_fail come from the sequencer itself. A chip simulation instantiates it as one line:

```
alyservoldo u_ldo(.vin, .vss, .vref, .vout, .en, .clk, .tm_start, .tm_count, .atest, .tm_fail);
```

The analog ports are `real`. The model integrates its loop with explicit Euler steps of 1 ns on an internal tick, and every block reads the values of the step before. Each block below is one short `always` block.

## Blocks

| Block | Equation |
|---|---|
| lock-out and enable | en must hold a new level for enable_delay before enable follows it. VIN above lockout_rise sets the lock-out and VIN below lockout_fall clears it. The error amplifier's bias is ready bias_delay after enable. |
| charge pump | On every clk edge while rail_high is low, VPUMP rises by pump_fraction of 2 VIN - VPUMP. Between edges VPUMP falls by its load over the 400 pF reservoir, which is pump_quiescent, pump_load and the start path's and servo's current into the gate, and it never falls more than diode_drop below VIN. While disabled VPUMP relaxes to VIN with a 10 us time constant. |
| skip comparator, rail_ok | rail_high is set while VPUMP - VIN is at least vpump_offset. rail_ok latches when VPUMP - VIN reaches rail_ok_level or the 45 us timer ends, and clears with enable. |
| error amplifier and buffer | vb = vb_balance + ea_gain (vref - fb) through a pole pair at ea_natural with damping ea_damping, clipped between vb_floor and VIN - vb_ceiling_drop. Above the balance the gain falls as a tanh toward the ceiling, as the amplifier's static curve does (26 at balance, 19 at vb = 1.7 V at tt), which sets the tail of a start-up. ea_high is set above the ceiling less ea_high_margin. |
| servo, start path, sink | The servo gives servo_gm (vb - vset - servo_offset) into vg, limited to servo_current_max. The start path gives start_current while rail_ok is set and ea_high is set, vb is start_offset above vset or vg is below VOUT + start_floor_offset, and falls to zero as vg comes within 0.2 V of VPUMP. The sink takes sink_current while vb is sink_threshold below vset, faded by a logistic of vg about VOUT + gate_floor_offset with the width gate_floor_width, because the floor pair hands the sink over gradually. While disabled, vg is held at VOUT, and until the bias is ready no current flows into it. |
| offset capacitor | Each step moves vg by (c_off dvb + c_gate_source dVOUT + i dt) / (c_off + c_gate_source + c_gate_drain). |
| follower | I = pass_k Vov^2 / (2 (1 + pass_reduction Vov)), with Vov = 2 pass_slope ln(1 + exp((VGS - pass_vth) / (2 pass_slope))), and the triode form below VDS = Vov. |
| output | 1 uF with 20 mOhm ESR, loaded by iload, the 60 kOhm divider and the output discharge, which draws discharge_max through a logistic of vset - vb about discharge_center with the width discharge_width. isns is the pass current over 1000. |
| started, reset | started is set once rail_ok is set, ea_high is clear, VOUT is within 4.8% of its level and vg is above VOUT + start_floor_offset. rst_n follows started. |
| test mux | ATEST is fb in the fb step, VPUMP/5 in the rail step and the tester's forced 1 V in the sense step, and 0.0 while the mux is open. |

## Bench variables

A bench sets or reads these variables of the instance hierarchically.

| Variable | Type | Use |
|---|---|---|
| iload | real, A | load current on VOUT, default 0 |
| pump_load | real, A | extra bench load on VPUMP, default 0, for benches that make the pump weak. With the default parameters at VIN 3.3 V, 30 uA still lets the rail reach its threshold, 60 uA holds it about 0.3 V below, and 100 uA leads to tm_fail after a test sequence |
| vpump | real, V | the pumped rail |
| rail_high | logic | the skip comparator's report into the sequencer |
| rst_n | logic | the sequencer's reset, low until started is set |
| isns | real, A | the sense current, the pass current over 1000 |
| u_seq.sel, u_seq.tm_fail | logic | the sequencer's own selects and tm_fail |

## Parameters

Every parameter is a `parameter real` of the module with a typical default, so the model runs without any generated file. The model bench (`python3 -m measure.model`) extracts them at each corner from small decks of the blocks, through the same cells and models as every other bench, and writes them into model_parameters.txt of its run folder and into the parameter list of a generated bench top.

| Parameter | Deck | Extraction |
|---|---|---|
| ea_gain, ea_natural, ea_damping | ldo_ea with ldo_bias, fb driven through the divider, vb loaded by ldo_core, .ac | vb/fb from 1 kHz to 5 MHz fitted by a gain over one pole pair |
| vb_balance, vset, fb_ratio | same, .op and a 20 us ramp of VOUT | vb and vset at fb = vref, and fb against VOUT |
| vb_ceiling_drop, vb_floor, ea_high_margin | same ramp | vb's extremes and its level where ea_high falls |
| pass_vth, pass_k, pass_slope, pass_reduction | ldo_core, gate swept in .dc with VOUT at 1.8 V | the law above through VGS and gm at 1 and 50 mA |
| c_off, c_gate_source, c_gate_drain | ldo_core, .ac at 100 kHz at the 50 mA gate | vg's shares of vb and VOUT, and C_off from vb's current |
| servo_gm, servo_offset, servo_current_max, start_current, start_offset, sink_current, sink_threshold | ldo_servo with ldo_bias, vb swept in .dc, vg held at 3.0 V | the current into vg |
| gate_floor_offset, gate_floor_width | ldo_servo with ldo_bias, vb 0.3 V below vset, vg swept in .dc | the sink's 50% point above VOUT, and its 10 to 90% span over 2 ln 9 |
| pump_quiescent | ldo_servo and ldo_pump with ldo_bias, .op with VPUMP forced | VPUMP's current |
| start_floor_offset | ldo_servo with ldo_bias, rail_ok low so that the start path stays off, vg swept in .dc | the gate's height above VOUT where gate_low falls |
| discharge_center, discharge_width | ldo_ea ramp as above | the current into VOUT above the divider's straight line, against vset - vb, through its 20 uA and 1 mA points |
| enable_delay, pump_ready, rail_ok_level, vpump_offset | ldo_pump, ldo_servo and ldo_bias from en rising, 35 us of transient with the clock running | en to enable, enable to VPUMP - VIN at 90% of its level over the last 5 us, the rail at rail_ok, and that level |
| pump_fraction | from pump_ready, vpump_offset and pump_quiescent | the packet share that, with the quiescent drain over 400 pF, lifts the model's rail to 90% of its offset in pump_ready |

bias_delay (1 us, where VOUT starts to move in the transistors' start-up record at tt), the lock-out thresholds, the rail_ok timer, discharge_max (2 mA), the start path's headroom below VPUMP and the disabled gate's pull-down resistance keep their design values and are not extracted. The model bench fails if pump_ready is under two clock periods (row model_pump_ready), because the rail cannot have been pumped in less.

## Model bench

The model bench `model` is one command bench in signoff/alyservoldo.toml. At each corner it runs the decks above, compiles the model once in its run folder and runs it in Icarus. The model starts from zero with en rising at 1 mA, and after rst_n is released it corrects C_off's charge as the transistor benches do, in 20 us passes, until vb is within 2 mV of the servo's balance. The load then steps from 1 to 50 mA in 1 us. In the same run the bench simulates the whole regulator's undershoot from benches/undershoot.sp at the same corner, and prints `undershoot_model_mv`, `undershoot_transistors_mv` and `undershoot_error_pct`, which the locked row model_undershoot holds within 15%. Any failed simulation, fit or parse ends the bench with a non-zero exit.

The start-up bench (`startup`) runs benches/startup.sp inside a command at each corner and load, from en low with VPUMP at VIN, then extracts the block parameters as above and runs the model from en low at the same load, which folds to zero below 0.3 V as the deck's does. The model's en rises 50 us into its run, once its VPUMP has relaxed to VIN. Both times run from en until VOUT stays within 2% of 1.8 V, and the own row model_startup holds their difference within 15% at every corner, at no load and at 50 mA.

The own row model_ea_gain holds the extracted gain from fb to vb between 20 and 30 at ss_cold and ff_cold. The planted fault tests/faults/ea_gain_segment.patch wires the third gain resistor segment straight to d, which that row must catch.

## Results

The tables come from `make model` on commit e930fb1, which ran the model bench and the start-up bench at every corner. ldo_core is simulated from its extraction with capacitance only, and every other cell from its schematic, both in the block decks and in the transistors' records.

| Corner | Model undershoot | Transistors' undershoot | Error | EA gain | gm at 50 mA | Pump ready | CPU of the run |
|---|---|---|---|---|---|---|---|
| tt | 22.24 mV | 21.14 mV | +5.2% | 26.60 | 0.199 S | 9.51 us | 76 s |
| ss_hot | 32.87 mV | 30.25 mV | +8.7% | 24.02 | 0.153 S | 11.69 us | 88 s |
| ss_cold | 21.12 mV | 20.21 mV | +4.5% | 23.83 | 0.235 S | 12.02 us | 75 s |
| ff_cold | 16.00 mV | 15.27 mV | +4.8% | 29.19 | 0.244 S | 6.62 us | 172 s |

| Corner | Start-up at no load, model | Transistors | Error | Start-up at 50 mA, model | Transistors | Error |
|---|---|---|---|---|---|---|
| tt | 38.56 us | 36.96 us | +4.3% | 46.32 us | 44.37 us | +4.4% |
| ss_hot | 44.53 us | 42.25 us | +5.4% | 54.70 us | 51.85 us | +5.5% |
| ss_cold | 72.32 us | 72.26 us | +0.1% | 84.68 us | 84.01 us | +0.8% |
| ff_cold | 31.77 us | 30.97 us | +2.6% | 37.27 us | 37.06 us | +0.6% |

The undershoot errors grew from +2.3 to +4.3% in the run of commit ee5a9c0 to +4.5 to +8.7%, when the amplifier's gain was given its fall toward the ceiling, which the start-up's tail needs.

The CPU column is the CPU time of the simulators that the bench started, as it prints it (`cpu_s`). The model's part of it is a few seconds, and the transistors' undershoot is most of the rest.

The gain resistor fault was applied with `patch -p1` to a scratch copy of commit fc108eb, rebuilt with `make build` and run through `signoff sim signoff/alyservoldo.toml model --corner ss_cold,ff_cold`. signoff's own fault check was not run. The gain fell by a quarter and the undershoot rose by about 29% in the model and in the transistors alike.

| Corner | EA gain | Model undershoot | Transistors' undershoot | Error |
|---|---|---|---|---|
| ss_cold, fault | 17.96 | 26.60 mV | 26.14 mV | +1.7% |
| ff_cold, fault | 22.01 | 20.45 mV | 19.75 mV | +3.5% |

model_ea_gain misses its minimum of 20 at ss_cold with the fault, so the row catches it there. The model's long records (start-up, servo convergence and load releases up to a 3 ms gap) are in doc/records.md.

## Limits of the model

The follower's law meets VGS and gm exactly at 1 and 50 mA, and its VGS at the 30 uA of no load is 20 to 35 mV above the array's, so no-load figures of the model are coarser than loaded ones. The error amplifier's response is fitted only to 5 MHz. The pump's ripple is one packet a clock edge, and its flying nodes are not modelled. The test mux carries no RC, and the model makes no noise.
