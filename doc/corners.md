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

The target runs `signoff run crossings/havlic_crossings.toml -j 3 --out build/crossings/run`, three ngspice runs at a time. The configuration holds the six crossings as its own corners and copies of the rows that judge each block, with the specification's limits. It names the decks by path, so it always runs the current benches. The run ends with SIGNOFF FAIL while any row is missed or cannot be simulated, and make then stops with an error. You find the table in build/crossings/run/spec/table.md and every figure in build/crossings/run/spec/values.csv. The whole run takes about 36 CPU minutes, or 12.5 minutes on three cores.

## Benches

Each block is judged by the shortest bench that holds it with its real neighbours and prints a row.

| Block | Bench | Rows |
|---|---|---|
| havlic_quench, havlic_oneshot, havlic_ls_down, gate havlic_ls_up | frontend (benches/frontend.sp) | dead_time, photon_pulse, gate_edges, gate_open_edge, gate_close_edge |
| havlic_core pump and trim, havlic_bias, control havlic_ls_up, havlic_buffer | trim (the trim search command) | step_trimmed |
| havlic_core leakage | droop (benches/droop.sp) | droop |
| havlic_bias reset level, havlic_core reset switch | reset (benches/reset.sp) | reset_full_scale |
| havlic_buffer | column (benches/column.sp) | column_shared |
| prescaler | prescaler (benches/prescaler.sp) | prescaler_pumps |

The counter chain is judged by the trim search rather than by step_raw. The only row on step_raw is the untrimmed step's sigma over 30 mismatch samples, which one die at a crossing cannot judge, and the trim search runs the same chain and prints the binding step row.

Note that the frontend bench feeds iq and isense from bench current sources, so the bias block's quench and sense copies are not part of its dead time and pulse. Only the whole-circuit benches hold them, and none of those was run at the crossings.

## Results

Every figure below is from the schematic, made by the `make crossings` run above unless a row says otherwise.

### Photon path

| Row | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Dead time (ns) | 7 to 15 | 11.87 | 11.10 | 10.83 | 11.31 | 11.38 | 11.15 |
| Photon pulse at the prescaler input (ns) | 1.5 to 4 | 3.67 | 3.16 | 2.50 | 2.84 | 3.38 | 2.69 |
| Edge photons on the wrong side (photons) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Opening edge decision against the pin (ns) | −0.35 to 0.35 | −0.044 | −0.021 | −0.108 | −0.126 | −0.017 | −0.106 |
| Closing edge decision against the pin (ns) | −0.35 to 0.35 | −0.070 | −0.046 | −0.132 | −0.146 | −0.034 | −0.135 |

The longest pulse, 3.67 ns at ss_cold_high, leaves 0.33 ns to the limit. Both gate edges keep at least 0.20 ns to their limits at every crossing.

### Counter chain

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Code chosen by the trim search | | 11 | 12 | 4 | 3 | 6 | 7 |
| Step after trim (mV) | 13.5 to 16.5 | 15.01 | 15.10 | 15.18 | 14.92 | 15.14 | 14.77 |
| Code chosen at 27 C, run by hand | | 11 | 11 | 3 | 3 | 6 | 7 |
| Step with the 27 C code, run by hand (mV) | 13.5 to 16.5 | 15.01 | 14.61 | 14.52 | 14.92 | 15.14 | 14.77 |

The trim search picks its code at the crossing's own temperature instead of at 27 C, so at the four crossings away from 27 C its step leaves out the drift that the trim must hold. The hand-run rows come from the trim search's own decks of this run with the temperature set after each reset, run in ngspice one at a time. They show that ss_hot and ff_hot_low move to another code and lose up to 0.66 mV, and that every step stays inside the limit. The same fault applies at the locked corners, where the hand-run deck gives 15.41 mV at ss_cold with code 11 and 14.33 mV at ff_hot with code 3. The cause is in the design notes, under Crossed corners.

### Integrator droop

The droop row holds at 70 C, as the locked row does, so each crossing's die and supplies are run at 70 C.

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Droop over 100 µs (mV) | at most 7.5 | 0.009 | 0.047 | 0.062 | 0.011 | 0.057 | 0.011 |

### Reset

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Reset error from full scale (step) | at most 0.1 | 0.0054 | 0.0074 | 0.0002 | 0.0001 | 0.0002 | 0.0066 |
| int before the reset from past full scale (V) | | 1.94 | 1.90 | 2.18 | 2.44 | 2.25 | 2.16 |

### Column buffer

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Shared line error (step) | at most 0.1 | 0.00001 | 0.00018 | 0.00022 | no figure | 0.00007 | 0.00013 |

The column bench found no operating point at ff_cold_high, so the row fails there. The bench's own core, which only sets vbp, holds its reset off and leaves its integrator floating, and at ff, 0 C that node has no DC path that ngspice can resolve. The buffer itself works at this crossing. The same deck with the core's reset held on gives 0.00006 step, and with 1 TΩ from the floating integrator to ground 0.00005 step (both run by hand in ngspice). The fix belongs in the column bench, which should hold that core in reset.

### Prescaler

| Figure | Limit | ss_cold_high | ss_hot | ff_hot_low | ff_cold_high | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|---|---|
| Pump pulses from 17 photons | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| First pump pulse (ns) | | 10.01 | 10.01 | 10.01 | 10.01 | 10.01 | 10.01 |
| Residue after the last photon | | 1 | 1 | 1 | 1 | 1 | 1 |

## Open items

| Item | Crossing | Figure | State |
|---|---|---|---|
| column_shared cannot be simulated | ff_cold_high | no operating point | open until the column bench holds its core in reset |
| Trim code picked at the crossing's temperature | ss_cold_high, ss_hot, ff_hot_low, ff_cold_high | 14.52 mV worst with the 27 C code, by hand | open until the trim search sets the temperature after each reset |
| Bias copies for the quench and the sense stage | all | not run | shown only by the whole-circuit benches |
