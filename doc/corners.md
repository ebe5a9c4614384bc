# Crossed corners

Havlic is signed off at three locked corners. tt is the typical die at 27 C with 3.3 V and 1.2 V, ss_cold is the slow die at 0 C with both supplies low, and ff_hot is the fast die at 70 C with both supplies high. The specification allows 3.0 to 3.6 V, 1.08 to 1.32 V and 0 to 70 C on any die, so the locked corners leave out crossings where a slow die meets high supplies, a fast die meets low ones, or the devices and the passives sit at opposite ends. Each block's shortest bench is run once at six such crossings before the corners count as closed. These runs are outside CI.

## Crossings

The first four crossings keep the passives of the locked corner with the same devices (wcs with ss, bcs with ff) and cross only supply and temperature. The last two cross the devices against the resistors, capacitors and HBT at nominal supply and temperature.

| Crossing | Devices | Resistors, capacitors, HBT | Temperature | vdd | vddl |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 0 C | 3.6 V | 1.32 V |
| ss_hot | ss | wcs | 70 C | 3.3 V | 1.2 V |
| ff_hot_low | ff | bcs | 70 C | 3.0 V | 1.08 V |
| ff_cold_high | ff | bcs | 0 C | 3.6 V | 1.32 V |
| ss_passives_bcs | ss | bcs | 27 C | 3.3 V | 1.2 V |
| ff_passives_wcs | ff | wcs | 27 C | 3.3 V | 1.2 V |

## Running the crossings

Run them from the project's root:

    make crossings

The target runs `signoff run crossings/havlic_crossings.toml -j 3 --out build/crossings/run`, three ngspice runs at a time. The configuration holds the six crossings as its own corners and copies of the rows that judge each block, with the specification's limits. It names the decks by path, so it always runs the current benches. The run ends with SIGNOFF FAIL while any row is missed or cannot be simulated, and make then stops with an error. You find the table in build/crossings/run/spec/table.md and every figure in build/crossings/run/spec/values.csv. The run below took 22.7 CPU-minutes.

## Benches

Each block is judged by the shortest bench that holds it with its real neighbours and prints a row.

| Block | Bench | Rows |
|---|---|---|
| havlic_quench, havlic_oneshot, havlic_ls_down, havlic_bias copies for the quench and sense stage | pulse (benches/pulse.sp, the front end with its bias and the prescaler) | dead_time, photon_pulse |
| havlic_oneshot, gate havlic_ls_up | frontend (benches/frontend.sp) | gate_edges, gate_open_edge, gate_close_edge |
| havlic_core pump and trim (extracted), havlic_bias, control havlic_ls_up, havlic_buffer | trim (the trim bench command) | step_trimmed |
| havlic_core leakage (extracted) | droop (benches/droop.sp) | droop |
| havlic_bias reset level, havlic_core reset switch | reset (benches/reset.sp) | reset_full_scale |
| havlic_buffer | column (benches/column.sp) | column_shared |
| prescaler | prescaler (benches/prescaler.sp) | prescaler_pumps |

The counter chain is judged by the trim bench rather than by step_raw. The only row on step_raw is the untrimmed step's sigma over 30 mismatch samples, which one die at a crossing cannot judge, and the trim bench runs the same chain and prints the binding step row. The frontend bench feeds iq and isense from bench current sources, so its gate rows leave the bias block out, while the pulse bench holds it. The configuration simulates the drawn counter core as signoff/havlic.toml does, from `make extracted`, and the other blocks as schematics.

## Results

Every figure below is from one run of `signoff run crossings/havlic_crossings.toml -j 7 --out build/crossings/run`, the command of `make crossings` with seven runs at a time instead of three, on the project before its pump latch, its column buffer with a line switch and its switched reset level, except the counter chain's, which were run again as that section says. It ended SIGNOFF PASS and took 3.5 minutes on seven cores. The photon path's figures are from the schematic, and the counter chain's, the droop's and the reset's are from the extracted core with the other blocks as schematics.

### Photon path

| Row | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Dead time (ns) | 7 to 15 | 11.63 | 11.15 | 10.64 | 11.02 | 11.12 | 10.95 |
| Photon pulse at the prescaler input (ns) | 1.5 to 4 | 3.33 | 2.72 | 2.30 | 2.75 | 3.03 | 2.50 |
| Edge photons on the wrong side (photons) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Opening edge decision against the pin (ns) | −0.35 to 0.35 | −0.044 | −0.021 | −0.109 | −0.126 | −0.017 | −0.106 |
| Closing edge decision against the pin (ns) | −0.35 to 0.35 | −0.070 | −0.046 | −0.132 | −0.146 | −0.034 | −0.135 |

The longest pulse, 3.33 ns at ss_cold_high, leaves 0.67 ns to the limit. Both gate edges keep at least 0.20 ns to their limits at every crossing.

### Counter chain

The trim bench measures the main branch and each trim group at 27 C and nominal supply on the crossing's die, picks the code on the model as the tester would, and checks it on the transistors at the crossing's own temperature and supplies. A die at both supplies low or both high is checked once more at the opposite ends of the supply range at the same temperature. These figures are from `signoff sim crossings/havlic_crossings.toml trim -j 2` on commit f49d383, with the pump latch and the 15-unit main branch, extracted core. The other tables below are from the earlier run and were not run again.

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Code chosen by the procedure | | 10 | 10 | 5 | 5 | 6 | 9 |
| Step on the model at 27 C and nominal supply (mV) | | 15.03 | 15.03 | 14.62 | 14.62 | 15.16 | 14.82 |
| Step after trim at the crossing (mV) | 13.5 to 16.5 | 15.16 | 15.00 | 14.48 | 14.71 | 15.17 | 14.81 |
| Drift from the model's step | ±5 % | +0.9 % | −0.2 % | −1.0 % | +0.6 % | +0.1 % | −0.1 % |
| Step at the opposite supplies, same temperature (mV) | 13.5 to 16.5 | 14.51 | | 14.95 | 14.25 | | |

The pump pulse now keeps its clk period at every crossing, so the step moves by at most 1 % from its trimmed value. Before the pump latch it moved by up to 8 %: 16.16 mV at ss_cold_high and 13.91 mV at ff_hot_low, with the pulse set by the pump shifter's slow rising edge. The largest drift left is the 2.5 % from ff_cold_high to a fast die at 0 C with both supplies low.

### Integrator droop

The droop row holds at 70 C, as the locked row does, so each crossing's die and supplies are run at 70 C.

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Droop over 100 µs (mV) | at most 7.5 | 0.007 | 0.006 | 0.069 | 0.198 | 0.007 | 0.098 |

### Reset

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Reset error from full scale (step) | at most 0.1 | 0.0065 | 0.0081 | 0.0007 | 0.0004 | 0.0004 | 0.0072 |

### Column buffer

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Shared line error (step) | at most 0.1 | 0.0001 | 0.0007 | 0.0002 | 0.00005 | 0.00007 | 0.0003 |

The column bench once found no operating point at ff_cold_high, because its own core, which only sets vbp, held its reset off and left its integrator floating. The bench now holds that core in reset, and the case stands as the row column_shared_fast_cold of the sign-off.

### Prescaler

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Pump pulses from 17 photons | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| Residue after the last photon | | 1 | 1 | 1 | 1 | 1 | 1 |

## What the crossings found

| Case | Crossing | What happened | Where it stands |
|---|---|---|---|
| column_shared could not be simulated | ff_cold_high | no operating point, the bench's extra integrator floated | mended in the column bench, kept as the row column_shared_fast_cold |
| Trim code picked at the corner's temperature | every corner away from 27 C | the trim search set its temperature before each reset, which restores the deck's own | mended in the trim search, and the trim bench that replaced it sets it after each reset too |
| Bias copies for the quench and the sense stage | all | the frontend bench feeds them from ideal sources | the pulse bench, which holds the bias block, now judges the dead time and the pulse |
| Step drifts 8 % where supply and temperature add | ss_cold_high, ff_hot_low | the extracted core's pulse followed the pump shifter's rising edge | mended by the pump latch, the drift is now at most 1 % |
