# Recorded runs

These runs are too long for CI and are judged by no row. `make release` and `make recovery` repeat them through records/alyservoldo.toml, which adds their benches to the sign-off configuration. Every figure below comes from the schematic (xschem netlists of the leaf cells, the hand-written top level and the sequencer RTL), one run each, at the corner named.

## Load release

The load_release bench settles the circuit at 50 mA, releases the load to zero in 1 us, holds no load for the gap and steps back to 50 mA in 1 us. The rows release_back and release_return judge the 100 us gap at every corner, and the 100 us figures below come from `signoff sim signoff/alyservoldo.toml load_release` at tt and ss_hot. VOUT stays inside 2% of 1.8 V through the whole gap in every run below, so the time back within 2% reads 0 us.

| Gap | Corner | VOUT peak after the release | VOUT at the end of the gap | Lowest VOUT after the return |
|---|---|---|---|---|
| 10 us | ss_hot | 1.8274 V | 1.8273 V | 1.7748 V |
| 100 us | tt | 1.8194 V | 1.8167 V | 1.7703 V |
| 100 us | ss_hot | 1.8274 V | 1.8253 V | 1.7597 V |
| 1 ms | ss_hot | 1.8274 V | 1.8038 V | 1.7398 V |

On the circuit of commit b9f2982, before the gate pull-down, the same bench read a peak of 1.8382 V at tt, still outside 2% at the end of the 100 us gap. The pull-down floor is soft (doc/failures.md), so a longer gap leaves the gate lower and the return dips further, to 1.7597 V after 100 us and 1.7398 V after 1 ms at ss_hot, against the 1.72 V limit of the 100 us row. The 3 ms gap was run on the model alone (below).

## Warm restart

The restart bench settles the circuit at 50 mA, takes en low for 20 us and measures the time from en rising until VOUT stays within 2% of its level before en fell, as the start-up row does. en low pulls the gate to vss, so C_off loses its charge and the start path charges it again.

| Corner | Load | Lowest VOUT | Time back within 2% |
|---|---|---|---|
| ss_cold | 50 mA | 0.464 V | 71.0 us |

## Recovery to 0.2%

The recovery benches measure the time until VOUT stays within 0.2% of its final value, after a 1 to 50 mA step in 1 us (recovery_step, final value the settled VOUT before the step) and after en rises at 50 mA (recovery_start, final value from a settled run at the same load).

| Case | Corner | Final VOUT | Time to within 0.2% |
|---|---|---|---|
| 1 to 50 mA step | tt | 1.8001 V | 88.3 us |
| 1 to 50 mA step | ss_hot | 1.8002 V | 347.8 us |
| 1 to 50 mA step | ss_cold | 1.7999 V | 10.5 us |
| start-up at 50 mA | tt | 1.8000 V | 121.4 us |
| start-up at 50 mA | ss_hot | 1.8001 V | 372.4 us |
| start-up at 50 mA | ss_cold | 1.7998 V | 102.4 us |

The tt rows come from `make recovery` on the circuit of commit 59be5cd, and the ss_hot and ss_cold rows from `signoff sim` of the same benches on the circuit of commit 19553d2 (schematic, with ldo_core from its extraction). At ss_hot VOUT takes about 350 us in both cases to come within 0.2% (3.6 mV), against the servo's time constant of hundreds of microseconds. These waveforms were not examined further. The 2% rows are met long before that.

## Clock stop

The clock_stop bench settles the circuit at 50 mA and then holds clk low for 100 us through a 10 Ohm pull-down on the far side of the clock's 1 kOhm, as a stopped clock driver would. `make clock_stop` runs it at tt and ss_cold. The excursion is the largest distance of VOUT from its level before the stop, up to 25 us after the clock returns.

| Corner | VOUT excursion | VPUMP droop |
|---|---|---|
| tt | 0.027 mV | 15.4 mV/us |
| ss_cold | 0.007 mV | 10.1 mV/us |

Both figures come from `make clock_stop` on the circuit of commit 59be5cd (schematic, with ldo_core from its extraction). The first circuit drooped by 5.5 and 3.9 mV/us in the same case. The later circuit draws more from VPUMP, and the share of each new load was not traced. VPUMP falls about 1.5 V in a 100 us stop at tt. VOUT still holds, because the gate needs about 3.05 V at 50 mA, but a stop much longer than 100 us would lose regulation. No run longer than 100 us was made. After the rail test divider in ldo_pump was made 0.3 MOhm a unit (commit 1467883), the same bench at tt alone read a droop of 17.0 mV/us and an excursion of 0.035 mV, and ss_cold was not rerun.

## Line step

The line_step bench settles the circuit at 50 mA and VIN 2.7 V, steps VIN to 3.6 V in 1 us, holds it for 40 us and steps it back in 1 us. The excursion is VOUT's largest distance from its level before the step, with its sign, after each edge. `make curves` runs it at tt and ss_hot, and the figures below come from `signoff sim records/alyservoldo.toml line_step` at those corners on commit 5f44148 (core extracted, the other cells schematic).

| Corner | Excursion after the rise | Excursion after the fall | Lowest VPUMP - VIN |
|---|---|---|---|
| tt | +1.75 mV | +1.26 mV | 0.887 V |
| ss_hot | +1.91 mV | +1.45 mV | 0.885 V |

VPUMP - VIN falls by the 0.9 V step at once, because the reservoir holds VPUMP while VIN rises, and at tt the pump restores it to 1.6 V within about 6 us. The gate sits near 3.06 V at 50 mA, well below VPUMP through the step. On the falling edge the reservoir holds VPUMP near 5.1 V while VIN drops to 2.7 V, so VPUMP - VIN rises to 2.43 V and falls only as fast as VPUMP's load discharges it, to 2.0 V by the end of the record 35 us later. VPUMP stays under 5.5 V.

## Sense current against load

The sense_sweep bench runs one test sequence with tm_count = 160 at a load of 2 mA and steps the load through 2, 5, 10, 20, 30, 40 and 50 mA inside the 80 us sense step, 11 us a level, with the tester forcing 1 V. Each level is read over its last 5 us. `make curves` runs it at tt, and the figures come from `signoff sim records/alyservoldo.toml sense_sweep --corner tt` on commit 5f44148 (core extracted, nominal, no mismatch).

| Load | 2 mA | 5 mA | 10 mA | 20 mA | 30 mA | 40 mA | 50 mA |
|---|---|---|---|---|---|---|---|
| Sense current | 2.013 uA | 5.017 uA | 9.951 uA | 19.888 uA | 29.828 uA | 39.765 uA | 49.693 uA |
| Error against load / 1000 | +0.64% | +0.33% | -0.49% | -0.56% | -0.57% | -0.59% | -0.61% |

## Model records

`make model-records` runs the real-number model (doc/model.md) through records/alyservoldo.toml at tt and ss_hot, after the model bench's block decks have given its parameters at the same corner, and beside it the transistors' load_release bench with its 100 us gap at ss_hot. The figures below come from that target on commit ee5a9c0, where the plot script was changed afterwards only in its line styles. Model figures use parameters from ldo_core's extraction and the other cells' schematics. Transistor figures come from the whole regulator on the same netlists. The startup bench at tt and ss_hot was run on the same commit with `signoff sim signoff/alyservoldo.toml startup --corner tt,ss_hot`, which the target now also runs.

### Load release with gaps up to 3 ms

The model settles at 50 mA as the model bench does, releases the load to zero in 1 us, holds no load for the gap and steps back to 50 mA in 1 us. VOUT stayed within 2% of 1.8 V through every gap, so the time back within 2% reads 0 us in every run. doc/model_release.png shows VOUT around the return at ss_hot.

| Gap | Corner | VOUT peak after the release | VOUT at the end of the gap | Lowest VOUT after the return | Transistors, lowest after the return |
|---|---|---|---|---|---|
| 10 us | ss_hot | 1.8281 V | 1.8280 V | 1.7759 V | 1.7748 V (Load release above) |
| 100 us | ss_hot | 1.8281 V | 1.8254 V | 1.7559 V | 1.7596 V |
| 1 ms | ss_hot | 1.8281 V | 1.7982 V | 1.7350 V | 1.7398 V (Load release above) |
| 3 ms | ss_hot | 1.8281 V | 1.8004 V | 1.7549 V | not run |
| 10 us | tt | 1.8202 V | 1.8200 V | 1.7815 V | not run |
| 100 us | tt | 1.8202 V | 1.8173 V | 1.7681 V | 1.7703 V (Load release above) |
| 1 ms | tt | 1.8202 V | 1.7983 V | 1.7673 V | not run |
| 3 ms | tt | 1.8202 V | 1.8005 V | 1.7686 V | not run |

Where a transistor run exists, the model's lowest VOUT after the return lies within 5 mV of it. The transistors' 100 us run of this target read a peak of 1.8276 V and 1.8256 V at the end of the gap. In the model VOUT has fallen below 1.8 V by the end of a 1 ms gap and is back at 1.800 V after 3 ms, because the servo restores C_off's charge over milliseconds, so the 3 ms return dips less than the 1 ms one. The 3 ms gap was run on the model alone, and its lowest VOUT of 1.7549 V at ss_hot is a model figure.

### Servo convergence

The model settles at 10 mA, then C_off's charge is moved so that the fast loop puts vb about 75 mV above or below the servo's balance, and the record follows vb for 3 ms. The time constant is fitted to the decay between half the largest offset and 4 mV. doc/model_convergence.png shows the four runs.

| Corner | Side | Largest offset | Time constant | Time to stay within 2 mV |
|---|---|---|---|---|
| tt | above | 75.3 mV | 500 us | 1842 us |
| tt | below | -75.1 mV | 500 us | 1841 us |
| ss_hot | above | 74.9 mV | 634 us | 2311 us |
| ss_hot | below | -74.5 mV | 634 us | 2308 us |

vb converges from both sides with the same time constant, so the servo is linear over this offset. No transistor run this long was made.

### Start-up

The model starts from zero with en rising at 1 us, and the figure is the time from en until VOUT stays within 2% of the model's DC level, vref over the divider's tap ratio.

| Corner | Load | Model | Transistors (startup bench) |
|---|---|---|---|
| tt | no load | 44.0 us | 38.1 us |
| tt | 50 mA | 51.3 us | 45.5 us |
| ss_hot | no load | 38.9 us | 44.1 us |
| ss_hot | 50 mA | 48.8 us | 53.4 us |

The model is 13 to 16% slow at tt and 9 to 12% fast at ss_hot. Its bias delay after enable is a design value of 5 us, not a block figure, and the start path's gate ramp depends on the gate capacitance of the 50 mA operating point.

`make model-records` took 604 CPU-s and 412 s of wall time on this machine with two runs side by side, and the startup bench 978 CPU-s.
