# Core cell layout (ldo_core)

ldo_core holds the NMOS pass array with its sense finger, the clamp amplifier that holds the sense finger's source at the Kelvin VOUT, and the offset capacitor C_off. It is drawn by one Magic script, layout/ldo_core.tcl, which places the kit's device generators (sky130::*_draw through magic::gencell) and paints the wells, taps and straps. `make build` writes build/layout/ldo_core.gds and the merged netlist build/layout/ldo_core_merged.spice. Nothing drawn is committed.

![ldo_core](ldo_core.png)

The picture is made by layout/plot.py from the GDS (`make doc/ldo_core.png`). From left to right it shows the compensation capacitor under the clamp amplifier, the pass array in its deep n-well, and C_off.

## Ports

| Port | Layer | Place |
|---|---|---|
| vin | metal5 | top edge of the array's vin plate |
| vss | metal3 | left end of the clamp's vss track |
| vout | metal4 | bottom edge of the array's vout plate |
| vg | metal2 | gate bus right of the array |
| vb | metal4 | bar under C_off |
| isns, ib_clamp, enable | metal3 | left ends of the clamp's tracks |

The inner nets sense, o, p1, p2, q, nb and tail are labelled too, so that the extraction keeps their schematic names.

## Floorplan

The cell is 698 um wide and 199 um high (138,720 um2). The pass array sits in the middle, the clamp amplifier to its left at the height of the array's centre row, the clamp's 5 pF compensation capacitor (3 units) below the clamp, and C_off (78 units of 30 x 30 um, 13 columns by 6 rows) to the right of the array.

## Pass array

The array is 42 columns by 27 rows of identical nfet_g5v0d10v5 fingers, W = 4.5 um and L = 1 um, at a pitch of 3.2 by 7.0 um. The outer ring of 134 fingers are dummies with drain, gate, source and body on VOUT, which LVS drops. The inner 40 by 25 are the 999 pass fingers and the sense finger, which sits in column 20 of row 13, half a pitch left of the array's centroid. Every finger has the same diffusion, poly, contacts, metal1 to metal3 stack and tap strips round it. The sense finger differs only in having no via3 from its source to the vout plate, and its source's metal3 runs up into the band above it.

The array lies in a deep n-well with an n-well ring tapped to VIN. The p-well is tapped to VOUT by a ring inside the deep n-well and by a p-tap strip in every band between rows, which keeps every finger within the 15 um latch-up distance.

Each finger's gate contact takes via1 to a metal2 line along its band, and the 25 lines run right to the vg bus. C_off's top plates are joined by a metal5 bar, which drops to the vg bus, and its bottom plates by the vb bar on metal4.

## Straps

Each finger's drain and source run up metal1 to metal3 on via columns 4.5 um long. The sources join a metal4 plate over the whole array (VOUT), which has a hole round each drain. Each drain's metal4 island takes via4 to a solid metal5 plate (VIN). The script prints the squares and resistance of each strap, with 0.047 Ohm per square on metal4 and 0.0285 on metal5.

| Strap | Size (um) | Squares | Resistance, pin to farthest finger (Ohm) |
|---|---|---|---|
| vin plate, metal5 | 140.3 x 193.3 | 1.38 | 0.039 |
| vout plate with drain holes, metal4 | 136.6 x 189.5 | 3.09 | 0.145 |
| via stacks, over 1000 fingers in parallel | | | 0.002 |
| in all | | | 0.187 |

For a load spread evenly over the array the plates count a third of their end-to-end resistance, 0.064 Ohm in all. Both figures are under the 0.4 Ohm that the dropout budget allows. The resistance extraction in Case C3 below measures it.

## Sense and Kelvin lines

The sense line leaves the sense finger's source on metal3 in the band above row 13 and runs left to the clamp's sense track. The Kelvin line leaves the source of the pass finger beside the sense finger (column 21, row 13) on metal3 in the band below row 13 and runs left to the clamp's vout track, which drives MN1's gates. Both lines carry no load current.

## Clamp amplifier

The clamp's 16 devices stand in one row under 13 metal3 tracks, one for each net. Each device terminal rises on a metal2 stub to its track. The input pair is drawn as four W = 5 um devices in the order MN1, MN2, MN2, MN1, which share one centroid; LVS adds the two halves of each. The PMOS devices on VIN share one n-well with an n-tap strip, MPP has its own n-well tapped to sense, and the NMOS devices share a p-tap strip on vss.

## Checks

`signoff run signoff/ldo_core.toml` ends SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, and the planted layout fault (tests/faults/layout_sense_via.patch, the sense finger's source via1 left out) is caught by LVS.

The configuration's own row is the array's on-resistance with VIN at 2.05 V, VOUT at 1.8 V and the gate at VIN + 1.6 V. At the dropout limit of 250 mV at 50 mA the array must be under 5 Ohm. The figures below come from that run, on the extracted layout with capacitance only.

| Corner | On-resistance (Ohm) |
|---|---|
| tt | 2.20 |
| ss_hot | 3.18 |
| ff_cold | 1.58 |

## Extraction for the whole regulator

The whole-regulator configuration (signoff/alyservoldo.toml) simulates the core from build/layout/ldo_core_merged.spice. layout/ldo_core_merge.tcl reads the GDS, flattens it and extracts it with Magic's `ext2spice merge aggressive`, capacitance only, so the 999 pass fingers become one line with M=999, the 134 dummies one more, and each half of the input pair one line with M=2. The netlist keeps all of Magic's capacitance (20.7 pF of wiring, the same as signoff's flat extraction). The build then checks that it holds exactly 999 pass fingers and one sense finger (layout/fingers.py).

The kit's nfet_g5v0d10v5 divides a device's threshold mismatch by the square root of l * w * mult, and neither nf nor the instance multiplier m enters it. A line with m=999 and mult=1 would therefore draw one finger's mismatch for the whole array, and the array's average error would be as large as the sense finger's. The build adds mult equal to M on every merged line, so the array draws with sigma divided by the square root of 999, the same spread as the schematic's 27 groups of mult=37 averaged together. The merged input pair (two W = 5 um halves with mult=2) has the same sigma as the schematic's one W = 10 um device.

| Run (tt) | Core netlist | iq (uA) | CPU (s) |
|---|---|---|---|
| quiescent, `--schematic` | schematic | 111.58 | 51 |
| quiescent | extracted, merged (98 device lines) | 111.60 | 75 |
| quiescent | extracted, flat from signoff extract (1,231 device lines) | 111.60 | 269 |

The CPU times are user time of the whole `signoff sim` command. Each of the two extracted runs includes about 30 s in which signoff extracts and matches the layout.

## Rows of the specification on the extracted core

These runs simulate the whole regulator with the merged extraction of the core and the other blocks as schematics. signoff labels such a mixed run "on the schematic".

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| dropout at 50 mA | at most 250 mV | 93.0 mV | tt | `signoff sim signoff/alyservoldo.toml dropout undershoot ripple --corner tt --samples 0` |
| undershoot, 1 to 50 mA in 1 us | at most 80 mV | 24.7 mV | tt | the same run |
| pump ripple on VOUT at 50 mA | at most 2 mV | 0.0028 mV | tt | the same run |
| dropout at 50 mA | at most 250 mV | 130.3 mV | ss_hot | `signoff sim signoff/alyservoldo.toml dropout --corner ss_hot --samples 0`, 173 CPU-s |
| VOUT at 10 mA, mean plus or minus 3 sigma | 1.7784 to 1.8216 V | 1.7810 to 1.8202 V | tt | `signoff sim signoff/alyservoldo.toml mismatch --corner tt --samples 16`, 1,839 CPU-s |
| sense error at 50 mA, mean plus or minus 3 sigma | within 15% | -7.79 to 6.46% | tt | the same run |
| sense error at 20 mA, mean plus or minus 3 sigma | within 30% | -12.51 to 11.34% | tt | the same run |

The schematic gave 94 mV, 24.6 mV and 0.0029 mV at tt and 131 mV at ss_hot (README). The three tt benches took 376 CPU-s together.

## Case C3: resistance of the straps

The whole regulator's benches simulate the core's capacitance-only extraction. The straps are measured on Magic's resistance extraction (signoff's `parasitics = "rc"`), in copies of the configurations that `make core-rc` writes under build/core_rc, outside CI.

### Whole regulator on the resistance extraction

This run was attempted and is out of reach. In a copy of signoff/alyservoldo.toml with `parasitics = "rc"` on ldo_core, signoff's extraction took 1,565 CPU-s and gave 137,574 resistors, with every finger on its own line. The quiescent bench at tt on that netlist, solved with KLU, took about 7 minutes for its operating point, and the 1 us probe that follows had not finished 17 CPU-minutes later. The run was stopped after 1,506 CPU-s. The dropout bench simulates about 300 us and the sense bench 60 to 100 us, so neither was run on this netlist, and the 16 mismatch samples were not run either.

Magic's own ways to cut the netlist do not help. Extracting resistance only on vin and vout (`extresist include`) with the wells and tap contacts left out (`extresist skip`) still gave 430,515 resistors before any reduction, in 1,191 CPU-s. Magic's threshold merges the smallest resistors first, and the plates' segments (0.01 to 0.1 Ohm) are far smaller than the fingers' contacts and vias (1 to 600 Ohm each), so any threshold that thins out the netlist shorts the straps first. In Magic's source the tolerance scales against a net's device resistance, which is taken as zero on a net driven from a port, as vin and vout are, so it leaves them whole. Neither threshold nor tolerance was run, and no cut netlist was simulated.

### The core's decks on the resistance extraction

`make core-rc` runs three decks on the core alone, each on signoff's capacitance-only extraction and on its resistance extraction from a copy of signoff/ldo_core.toml (120,441 resistors, about 130 s to extract). The two operating-point decks solve with KLU.

| Deck | Operating point |
|---|---|
| core (benches/core_ron.sp) | VIN 2.05 V, VOUT 1.8 V, gate at 3.65 V, on-resistance |
| core_sense (benches/core_sense.sp) | VIN 2.7 V, VOUT 1.8 V, gate set by a fixture loop for 50 and 20 mA, sense line at 1 V, error of the sense current against load/1000 |
| core_dropout (benches/core_dropout.sp) | VOUT 1.764 V (2% low), gate at VIN + 1.61 V, VIN set by a fixture loop for 50 mA, VIN over VOUT |

The gate of core_dropout sits where the whole regulator's dropout run at ss_hot leaves it at the 2% point (pump offset 1.593 V, gate 17 mV above the rail).

| Deck | Corner | Capacitance only | With resistance | Straps | CPU, C / RC (s) |
|---|---|---|---|---|---|
| core, on-resistance (Ohm) | tt | 2.197 | 2.352 | 0.155 | 39 / 236, both corners |
| core, on-resistance (Ohm) | ss_hot | 3.185 | 3.341 | 0.157 | the same runs |
| core_dropout, VIN over VOUT at 50 mA (mV) | ss_hot | 160.36 | 167.93 | 7.57 | 36 / 46 |
| core_sense, error at 50 mA (%) | ss_cold | -1.07 | -1.58 | -0.50 | 36 / 95, both loads |
| core_sense, error at 20 mA (%) | ss_cold | -1.20 | -1.52 | -0.32 | the same run |

The same target runs the whole regulator's benches at the same corners on the capacitance-only core, without mismatch.

| Bench | Figure | Corner | Run | CPU (s) |
|---|---|---|---|---|
| dropout | 158.8 mV | ss_hot | `signoff sim signoff/alyservoldo.toml dropout --corner ss_hot --samples 0` | 210 |
| mismatch, sense error at 50 mA | 1.07% | ss_cold | `signoff sim signoff/alyservoldo.toml mismatch --corner ss_cold --samples 0` | 75 |
| mismatch, sense error at 20 mA | -0.98% | ss_cold | the same run | |

The CPU times are user time of each `signoff sim` command, read by `make core-rc`. The core runs on the capacitance-only extraction include about 30 s in which signoff extracts the layout.

### Result

The core_dropout deck reads 160.4 mV on the capacitance-only core against 158.8 mV from the whole regulator's bench, so it stands close to the bench. The straps add 7.6 mV at ss_hot, which gives an estimate of about 166 mV for the dropout row there. That is not a simulated figure of the whole regulator. The row's margin at ss_hot is 91.2 mV, and 7.6 mV is under a tenth of it.

The straps move the sense error by -0.50% at 50 mA and -0.32% at 20 mA at ss_cold, both without mismatch. The Kelvin point at the array's centre sits above the average finger's source on the vout plate, so the sense finger gets less gate drive than the average pass finger and reads low. The 3-sigma rows at ss_cold read -9.6 to 4.8% at 50 mA and -16.0 to 8.6% at 20 mA on the capacitance-only core in the sign-off run of commit ef0673a (README), margins of 5.4% and 14.0%. Both shifts move the lower bounds toward their limits, by under a tenth of the margin at 20 mA and about a tenth at 50 mA, so the 50 mA row would read about -10.1% on the resistance extraction. The 3-sigma rows themselves were not rerun on the resistance extraction. The straps were not widened.
