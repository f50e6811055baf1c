# Crossings

The four sign-off corners hold process, supply, temperature and passives together as the specification's typical and extreme cases. The crossings below combine them in the other ways that the ranges allow, and `make crossings` runs the shortest whole-circuit benches there once, outside CI: function at 0 and 50 mA, undershoot, and start-up at 0 and 50 mA, whose run also prints the highest select level and the peak of VPUMP and both flying nodes (the vpump_stress row). The corners are defined in records/alyservoldo.toml.

| Crossing | Process | VIN | Temperature | res and cap | vlogic |
|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | high | 1.62 V |
| ff_hot_low | ff | 2.7 V | 125 C | low | 1.98 V |
| ff_cold_passives_high | ff | 3.6 V | -40 C | high | 1.98 V |
| ss_hot_passives_low | ss | 2.7 V | 125 C | low | 1.62 V |
| sf | sf | 3.3 V | 27 C | typical | 1.8 V |
| fs | fs | 3.3 V | 27 C | typical | 1.8 V |

## Results

Every figure comes from one `make crossings` run on the circuit of commit 59be5cd, with ldo_core simulated from its extracted layout (capacitance only, fingers merged) and the other cells from their schematics.

| Crossing | VOUT error, 0 / 50 mA | Undershoot | Start-up, 0 / 50 mA | Highest select | Pump peak, 0 / 50 mA |
|---|---|---|---|---|---|
| ss_cold_high | 0.011 / 0.004% | 18.3 mV | 56.7 / 67.7 us | 1.0 mV | 5.338 / **5.737 V** |
| ff_hot_low | 0.023 / 0.018% | 25.2 mV | 32.5 / 36.1 us | 0.3 mV | 4.367 / 4.367 V |
| ff_cold_passives_high | 0.013 / 0.003% | 16.2 mV | 49.4 / 61.0 us | 0.8 mV | **5.696** / 5.292 V |
| ss_hot_passives_low | 0.011 / 0.004% | 27.3 mV | 33.8 / 37.1 us | 0.2 mV | 4.372 / 4.367 V |
| sf | 0.006 / 0.003% | 21.0 mV | 36.7 / 44.3 us | 0.7 mV | 5.020 / 5.011 V |
| fs | 0.005 / 0.004% | 21.4 mV | 39.8 / 47.2 us | 0.8 mV | 5.001 / 5.000 V |

Every row was met at every crossing in that run except the pump stress, which read 5.737 V at ss_cold_high and 50 mA and 5.696 V at ff_cold_passives_high with no load, against 5.5 V. Those peaks were numerical: the trapezoidal rule let the pump's phase latch ring and flip twice within a few nanoseconds (doc/failures.md). The start-up bench now integrates with Gear's rule, and `signoff sim` of it at the two crossings, on the circuit of commit 19553d2 with the rail test divider connected only in a test sequence, read the figures below.

| Crossing | Start-up, 0 / 50 mA | Highest select | Pump peak, 0 / 50 mA |
|---|---|---|---|
| ss_cold_high | 56.5 / 67.5 us | 0.3 mV | 5.338 / 5.331 V |
| ff_cold_passives_high | 49.2 / 60.8 us | 0.3 mV | 5.298 / 5.330 V |

The pump stress is then met at both crossings. The other crossings were not rerun. The bias oscillation of T3 belongs to the ss_cold_high crossing, and the sign-off run judges it there through the bias_hv rows (ss_cold at VIN 3.6 V). These runs did not read vb's ripple.
