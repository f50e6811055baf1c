# alyservoldo

alyservoldo is a 1.8 V, 50 mA linear regulator IP for the auxiliary rails of a SKY130 power-management chip. It runs from VIN of 2.7 to 3.6 V with 250 mV dropout at full load. The pass device is an NMOS source follower (nfet_g5v0d10v5 in a deep n-well, body at VOUT) whose gate sits above VIN. A cross-coupled charge pump on the chip's 2 MHz clock makes VPUMP = VIN + 1.6 V, and its pulse-skip comparator holds that level so that no device sees more than 5.5 V. The error amplifier and its native follower drive the gate through a floating offset capacitor C_off (cap_mim_m3_1, about 140 pF), so the fast path swings only a few hundred millivolts on VIN-domain nodes. A slow servo amplifier on VPUMP sets the DC across C_off. A start path on VPUMP charges the gate at start-up and whenever the error amplifier is railed high, and a pull-down with a floor near VOUT discharges it while the error amplifier is railed low. One finger of the 1000-finger pass array senses the load current at 1:1000, and a production tester reads it, the feedback node and the divided pump rail through one analog pin, ATEST, under a small sequencer.

In a chip simulation the regulator is one instance:

```
xldo vin vss vref vout en clk tm_start tm_count7 tm_count6 tm_count5 tm_count4
+ tm_count3 tm_count2 tm_count1 tm_count0 atest tm_fail alyservoldo
```

## Block diagram

```
 vref ─10k─┐
           ▼                 VIN domain                                   VPUMP domain
 vout ─┬─ divider (res_high_po) ─ fb ─► ldo_ea: folded cascode ─► native follower ─ vb ─┤C_off├─ vg ─► pass array ─► vout
       │                   │                 │ railed ─► ea_high ──► start path ──────────────────┤     sense finger ─► clamp ─► isns
       │                   └ 200k ─ fb_tap   └ replica ─► vset ─► ldo_servo (push-pull on VPUMP) ┘
 clk ─► ldo_pump: receiver, pulse-skip comparator, drivers, cross-coupled stage ─► VPUMP, rail_ok (latched), rail_high
 en  ─► ldo_bias: receiver, 1 us deglitch, constant-gm reference ─► bias sinks;  started ─► rst_n (pull-down from VIN)
 clk, tm_start, tm_count, rail_high, rst_n ─► sky130_fd_sc_hd buffers on VOUT ─► ldo_seq (RTL) ─► buffers ─► sel1, sel0, tm_fail
 fb_tap, rail_tap (VPUMP/5), isns ─► ldo_mux: transmission gates on VOUT ─► atest;  isns ─► 20 kOhm while not selected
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
| atest | analog | 0 to VOUT | tester pin, high impedance for the fb and rail steps, forced to 1 V for the sense step |
| tm_fail | output | 1.8 V CMOS on VOUT | the pump rail was not reported within 255 clocks |

## Results at the typical corner

Every figure below comes from the schematic (xschem netlists of the six leaf cells, the hand-written top level and the sequencer RTL), simulated by `make typ` (`signoff sim signoff/alyservoldo.toml BENCH --corner tt --samples 0` for each bench) at tt, VIN 3.3 V and 27 C. Nothing has been drawn or extracted yet, so rows that the specification states on the extracted layout are shown on the schematic here. The mismatch rows were run for the nominal sample only.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| VOUT error at 0, 10 and 50 mA (function_typ) | at most 2% | 0.0028%, 0.0056%, 0.0027% | function |
| Dropout at 50 mA | at most 250 mV | 94 mV | dropout |
| Undershoot, 1 to 50 mA in 1 us | at most 80 mV | 24.6 mV | undershoot |
| VOUT at 10 mA | 1.7784 to 1.8216 V | 1.79999 V (nominal sample) | mismatch |
| Sense error at 50 mA | within 15% | -0.65% (nominal sample) | mismatch |
| Sense error at 20 mA | within 30% | -0.56% (nominal sample) | mismatch |
| Pump ripple on VOUT at 50 mA | at most 2 mV pp | 0.0029 mV pp (VPUMP 45 mV pp) | ripple |
| Quiescent current at no load | at most 250 uA | 111.6 uA | quiescent |
| Peak ratio, 0.1 to 1 mA steps | at most 0.25 | 0 (no opposite peak) | stability_light |
| Peak ratio, 49 to 50 mA steps | at most 0.25 | 0.0064 | stability_heavy |
| Peak ratio of the sense current, 20 to 50 mA in the sense step | at most 0.25 | 0.0004 | clamp |
| Start-up to within 2% | at most 150 us | 57.8 us at no load, 73.6 us at 50 mA | startup |
| Rejection of 50 mV at 100 kHz, 50 mA (stretch) | at least 40 dB | 56.7 dB | psrr |

The benches also print the checks of the design review. The gate sits 51 mV above VPUMP at the dropout point, so the start path and servo drive it fully, and VOUT returns to 1.7994 V after the exit step. vb rises 0.42 V in the undershoot step, and rail_ok stays at VIN. The highest select or tm_fail level during start-up is 0.33 V, below every gate's threshold. A 100 ns low pulse on en in the function bench's measured run does not disturb VOUT. After the C_off correction vb sits between -2.5 and +1.0 mV of vset, with under 0.6 nA of residual servo current.

Plots of the start-up and of the 1 to 50 mA step (doc/startup.png and doc/undershoot.png) are made by doc/plots.py from the same runs.

## Results at every corner

`make test` runs every bench at tt, ss_hot (2.7 V, 125 C), ss_cold (2.7 V, -40 C) and ff_cold (3.6 V, -40 C), and the mismatch bench with 16 fixed-seed samples at each corner, through `signoff run`. The table gives the worst corner of each row in the run that `.ci/run` made on a clean clone of commit 7879efc, on the schematic. Every transistor row was met there. The wire loads on fb and VPUMP were added after that run.

| Row | Limit | Worst figure | At |
|---|---|---|---|
| VOUT error at 0, 10 and 50 mA | at most 2% | 0.0104% | ff_cold, 10 mA |
| Dropout at 50 mA | at most 250 mV | 131 mV | ss_hot |
| Undershoot, 1 to 50 mA in 1 us | at most 80 mV | 35.1 mV | ss_hot |
| VOUT at 10 mA, mean plus or minus 3 sigma | 1.7784 to 1.8216 V | 1.7801 to 1.8210 V | ss_hot |
| Sense error at 50 mA, mean plus or minus 3 sigma | within 15% | -10.6 to 10.0% | ss_cold |
| Sense error at 20 mA, mean plus or minus 3 sigma | within 30% | -17.9 to 17.0% | ss_cold |
| Pump ripple on VOUT at 50 mA | at most 2 mV pp | 0.53 mV pp | ff_cold |
| Peak ratio, 0.1 to 1 mA steps | at most 0.25 | 0.095 | ff_cold |
| Peak ratio, 49 to 50 mA steps | at most 0.25 | 0.022 | ff_cold |
| Peak ratio of the sense current | at most 0.25 | 0.14 | ff_cold |
| Start-up to within 2% | at most 150 us | 142.8 us | ss_cold, 50 mA |

Two rows have little margin. The upper 3 sigma bound of VOUT at ss_hot lies 0.6 mV inside its limit, and start-up at ss_cold and 50 mA takes 142.8 us. The rows that the specification states on the extracted layout are judged on the schematic until the core is drawn, and every part not built yet is listed in signoff/pending.

## Set-up and use

The flow needs ngspice 45 with its XSPICE code models and the vlnggen script, Verilator, xschem, Python 3 with the packages of requirements.txt, sky130A under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` is required: `make test` ends with `signoff run`, and only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending.

```
make typ     # builds the netlists and the sequencer, then runs every bench at tt (make -j8 typ runs them side by side)
make test    # pytest on the measurement scripts, then signoff run, whole
```

| Target | Action |
|---|---|
| build | xschem netlists of the leaf cells and the verilated sequencer for d_cosim |
| schematics | redraws the xschem schematics from their device lists (xschem/*.devices) |
| typ | every bench at tt, logs in build/typ |
| corners | every bench at every corner, logs in build/corners |
| mc | the mismatch bench with 16 fixed-seed samples at every corner |
| release | load release with 10 us and 1 ms gaps at ss_hot, where vb has the least upward swing, and a warm restart at ss_cold, through records/alyservoldo.toml (doc/records.md) |
| recovery | time to within 0.2% after a 1 to 50 mA step and after start-up at tt (doc/records.md) |
| test | pytest, then `signoff run signoff/alyservoldo.toml` |
| core, model, seq | not built yet, listed in signoff/pending |

## Benches

Each bench is a plain ngspice deck in benches/ that simulates the whole regulator with the pump running. VIN comes from the supply through 0.1 Ohm with 1 uF, vref through 10 kOhm, the logic inputs from the 1.8 V rail through 1 kOhm with 5 ns edges, and ATEST sees a 10 pF tester. The pumped rail has no DC operating point, so every bench but start-up starts from initial conditions and then corrects C_off's charge with alterparam and reset until vb is within 2 mV of the point where the servo's mean output current is zero (benches/settle.ctl). Each bench prints that final vb - vset and the residual servo current. A Python post script in measure/ reads the waveforms and prints the figures.

The sequencer (rtl/ldo_seq.sv) runs inside every bench through ngspice's d_cosim as a Verilator model built by ngspice's vlnggen. Icarus is not used there, because an Icarus co-simulation cannot run again after the reset that each correction pass needs. Its inputs and outputs pass through sky130_fd_sc_hd buffers supplied from VOUT, and the bridges between them and the logic switch at 0.9 V.

The CPU times below are those of the `make typ` runs above, one ngspice thread a run, including about 5 s a run to load the models. Simulated time counts the correction passes and the measured runs.

| Bench | Runs at tt | Correction passes | Simulated (us) | CPU (s) | CPU s per simulated us |
|---|---|---|---|---|---|
| function | 3 (0, 10, 50 mA) | 1, 4, 3 | 380 | 294 | 0.77 |
| dropout | 1 | 3 | 236 | 164 | 0.69 |
| undershoot | 1 | 5 | 165 | 133 | 0.81 |
| mismatch | 1 a sample | 3 | 147 | 115 | 0.78 |
| ripple | 1 | 3 | 110 | 88 | 0.80 |
| quiescent | 1 | 1 | 60 | 49 | 0.82 |
| stability_light | 1 | 4 | 245 | 181 | 0.74 |
| stability_heavy | 1 | 1 | 58 | 64 | 1.10 |
| clamp | 1 | 4 | 171 | 135 | 0.79 |
| startup | 2 (0, 50 mA) | 1, 3 | 564 | 436 | 0.77 |
| psrr | 1 | 3 | 140 | 103 | 0.74 |

At four corners with 16 mismatch samples each, `signoff run` takes about 240 CPU minutes, which is about 30 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as device lists and the xschem schematics drawn from them by draw.py |
| layout | the Magic script that draws ldo_core, its merged extraction, the finger count check and the layout picture |
| spice | the hand-written top level |
| rtl | the test sequencer and its co-simulation wrapper |
| benches | ngspice decks, the common fixture and the C_off correction |
| measure | post scripts of the benches |
| tests | pytest tests of the post scripts and the finger count, with written inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, the record of design failures and the core layout (core.md) |
