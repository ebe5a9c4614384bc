# Havlic

Havlic is a time-gated photon-counting front end for one SPAD pixel column of a fluorescence-lifetime imaging chip on IHP SG13G2. It is a hybrid counter. A 3-bit prescaler divides the photons that fall inside the time gate by eight, and each carry pumps one trimmed 15 mV step of charge onto a 2 pF MIM integrator, so 100 steps across 1.5 V hold 800 photons. A PMOS source follower reads the staircase onto a shared column line. Havlic ships as a hard macro with a production step trim.

```
                 vdd (3.3 V)                                     vddl (1.2 V)
 SPAD  anode +--------+ anode +------------------+ fire_hb +---------+ fire +-----------+
 ----------->| quench |------>| one-shot: edge   |-------->| ls_down |----->| prescaler |--> residue[2:0]
             +--------+       | flip-flop samples|         +---------+      |   (SV)    |<-- clk, rst
                  ^ iq        | gate_h, one-shot |                          +-----------+
 iref +------+    |           | clears it, ramp  |                               | pump
 ---->| bias |----+           | on a 25 fF MIM   |                               v
      +------+                +------------------+                           +-------+
         | vcas, vrst, vbp            ^ gate_t, gate_c  pump, rst, rdsel, -->| ls_up | x7
         |                        +-------+             trim[3:0]            +-------+
         |                        | ls_up |<-- gate                              | pump_h, pump_hb,
         v                        +-------+                                      v rst_h, rdsel_h, trim_h
      +------------------------------+                                    +------------+
      | core: pump switched at its   |<------------- pump_on -------------| pump latch |
      | units' sources, gated        |                                    +------------+
      | cascode, trim array, 2 pF    |  int  +-------------------------+
      | MIM, reset to vrst           |------>| buffer: PMOS SF, parked |--> out
      +------------------------------+       | on vdd, line switch     |
                                             +-------------------------+
```

The analog blocks are hand-written SPICE in `circuits/`, with sg13_hv devices on the 3.3 V rail and sg13_lv devices on the 1.2 V rail. The counter core and the photon front end's quench and level shifters are also drawn, each by its own klayout.db script in `layout/`, and the benches simulate their extracted netlists. The one-shot, the bias block, the pump latch and the column buffer are still schematics. The prescaler is SystemVerilog in `rtl/`. Its cosimulation view (Verilator through ngspice's d_cosim) serves the transistor benches, its gate-level view on the kit's standard cells serves the power bench, and the RTL serves the logic bench and the OpenROAD flow. `rtl/havlic_model.sv` is a real-number model of the whole macro, whose parameters come from block runs on the transistors. The datasheet is `doc/datasheet.md`.

## Operation

A photon fires the SPAD and its anode rises by up to the 3 V excess bias. The quench device, biased from iref, recharges the SPAD within a dead time of about 10.6 ns. The anode's rising edge clocks a small flip-flop that samples the gate, so only photons whose avalanche starts inside the gate count, and a photon that arrives just before the gate opens gives no edge at all. The flip-flop starts a one-shot whose pulse of about 2.6 ns, timed by a ramp on a 25 fF MIM capacitor, clocks the prescaler. Every eighth photon wraps the prescaler, which pumps the integrator for exactly one clk period (10 ns at 100 MHz). The pump's level shifter has one fast and one slow edge on each output, so a pump latch sets on the fall of its complement output and clears on the fall of its true output, and the pulse keeps its clk period over supply and temperature. In the core the pump switches the sources of 15 unit PMOS devices and of the selected trim groups to vdd, and a cascode, turned off by its gate between pulses, passes their current into the integrator while its source node holds its running level. A step is complete within 45 ns of the photon that caused it.

The column buffer's follower drives the line through a transmission gate while rdsel is high. Between reads its source is parked on vdd with its drain switch open, so a read leaves the integrator's charge where it was, whatever level the undriven line had leaked to.

![80 photons through the whole circuit at tt](doc/burst_tt.png)

The plot shows the buffered staircase of 80 photons 25 ns apart through the whole circuit at tt, the counter core, the quench and both shifters extracted and the other blocks as schematics, drawn by scripts/plot_staircase.py from the burst bench of the sign-off run below. Each step is about 15.3 mV at trim code 8.

The count in photons is eight times the number of steps above the reset level plus the residue that the prescaler still holds. Between exposures nothing is reset, so the integrator and the prescaler keep their charge and state. A reset (rst high for at least 5 µs) clears both and returns the integrator to about 0.2 V. clk must run whenever rst is low, because a clock that stops with pump high leaves the pump on.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| anode | inout | 0 to 3.3 V | SPAD anode, the cathode held at breakdown plus 3 V off the macro |
| gate | in | 1.2 V CMOS | high opens the time gate |
| clk | in | 1.2 V CMOS | 100 MHz, sets the pump pulse width |
| iref | in | vdd − 0.6 to vdd − 0.8 V | 1.0 µA drawn out of the pin by a cascoded sink of at least 1 GΩ |
| rst | in | 1.2 V CMOS | high for at least 5 µs resets the integrator and the prescaler |
| rdsel | in | 1.2 V CMOS | high enables the column buffer |
| trim[3:0] | in | 1.2 V CMOS | static step trim, binary and monotonic, about 0.7 mV a code (−36 % to +36 % around the middle at tt) |
| out | out | about 0.8 to 2.5 V | buffered staircase through a line switch, high impedance when rdsel is low; settles within 1 µs of rdsel rising |
| residue[2:0] | out | 1.2 V CMOS | photons not yet pumped |
| vdd, vddl, vss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground, 0 to 70 C |

## Results

<!-- results start -->
The tables below are copied by scripts/readme_results.py from the table that the sign-off run of CI on a clean clone of commit 16f2f2f (`signoff run signoff/havlic.toml` through `make test`, ending SIGNOFF PASS, 40 minutes on 8 cores and 197 CPU-minutes for the whole of `.ci/run`) wrote, and from the times of its run folders. Status says whether each figure comes from the schematic, an extracted layout or the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step after trim, extracted core with schematic buffer; code picked at 27 C and nominal supply | at least 13.5, at most 16.5 | 14.508 | mV | ss_cold | 14.508 | 15.32 | met |
| Step after trim in each of 10 fixed-seed mismatch samples at each corner, each die trimmed on its own at 27 C and nominal supply | at least 13.5, at most 16.5 | 14.173 | mV | ss_cold sample 3 | 14.173 | 15.631 | met |
| Staircase INL at the buffer output over 100 pump pulses, extracted core | at most 0.5 | 0.16948 | step | ff_hot | 0.088459 | 0.16948 | met on the schematic |
| Step sigma over mean before trim (code 8), over mismatch | at most 0.04 | 0.031695 | ratio | tt, sigma/mean of 30 samples | 0.031695 | 0.031695 | met on the schematic (stretch) |
| 80 photons 25 ns apart give exactly 10 steps and an empty residue, whole circuit on transistors | at least 10, at most 10 | 10 | steps | tt | 10 | 10 | met on the schematic |
| 800 photons 25 ns apart give exactly 100 steps and an empty residue, whole circuit on transistors | at least 100, at most 100 | 100 | steps | tt | 100 | 100 | met on the schematic |
| 3.9 ns gate: each test photon, the eighth after seven counted ones, adds a step inside and none outside, 0.5 ns from either edge | at most 0 | 0 | photons | tt | 0 | 0 | met on the schematic |
| Accumulated noise at 100 steps, reset kTC included, estimated from .noise | at most 2.5 | 0.78438 | mV | tt | 0.77234 | 0.78438 | met on the schematic |
| Droop at 70 C over a 100 us hold at full scale, extracted core | at most 7.5 | 0.1924 | mV | ff_hot temp=70 | 0.0046 | 0.1924 | met on the schematic |
| Power from the 3.3 V and 1.2 V rails at 10 Mcps in 3.9 ns gates at 10 MHz, read select low, SPAD bias excluded | at most 40 | 33.641 | uW | tt | 33.641 | 33.641 | met on the schematic |
| Model staircase height after 64 photons against the transistors, parameters from the same corner | at most 3 | 0.5759 | % | ss_cold | 0.19849 | 0.5759 | met on the schematic |
| Self-checking logic bench failures | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 1.4273 | ns | tt | 1.4273 | 1.4273 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0724 | ns | tt | 0.0724 | 0.0724 | met |
| A 5 us reset from full scale and from past full scale ends within 0.1 step of a reset from empty | at most 0.1 | 0.00696 | step | ss_cold | 0.00036667 | 0.00696 | met on the schematic |
| Two macros on one 2 pF column line at opposite ends of the swing read within 0.1 step of a lone macro | at most 0.1 | 6.6667e-06 | step | ff_hot | 0 | 6.6667e-06 | met on the schematic |
| A second photon swept in 20 ps steps across the end of the dead time advances the counter by exactly 0 or 1 | at most 0 | 0 | pairs | tt | 0 | 0 | met on the schematic |
| Where the opening edge decides against the gate pin's edge, gate and anode paths plus the flip-flop's window | at least -0.35, at most 0.35 | -0.13289 | ns | ff_hot | -0.13289 | 0.073302 | met on the schematic |
| Where the closing edge decides against the gate pin's edge, gate and anode paths plus the flip-flop's window | at least -0.35, at most 0.35 | -0.17718 | ns | ff_hot | -0.17718 | 0.074762 | met on the schematic |
| Every photon of the sweep lies on its side of its edge's decision point | at most 0 | 0 | photons | tt | 0 | 0 | met on the schematic |
| A read that starts with the line at 0 V, near 2.4 V or at vdd leaves int within 0.05 step | at most 0.05 | 0.00029333 | step | ff_hot | 0.00021333 | 0.00029333 | met on the schematic |
| A pump within 300 ns before or 50 ns after a read select edge moves its charge by at most 0.05 step | at most 0.05 | 0.00607 | step | ff_hot | 0.0029367 | 0.00607 | met on the schematic |
| 80 photons give exactly 10 steps at 3.6 V with 1.08 V on a slow die at 0 C | at least 10, at most 10 | 10 | steps | ss_cold vdd=3.6 vddl=1.08 | 10 | 10 | met on the schematic |
| 80 photons give exactly 10 steps at 3.0 V with 1.32 V on a fast die at 70 C | at least 10, at most 10 | 10 | steps | ff_hot vdd=3.0 vddl=1.32 | 10 | 10 | met on the schematic |
| Gate edges at 3.6 V with 1.08 V on a slow die at 0 C | at most 0 | 0 | photons | ss_cold vdd=3.6 vddl=1.08 | 0 | 0 | met on the schematic |
| Gate edges at 3.0 V with 1.32 V on a fast die at 70 C | at most 0 | 0 | photons | ff_hot vdd=3.0 vddl=1.32 | 0 | 0 | met on the schematic |
| From the avalanche start to the sense stage release, one photon, front end with its bias and the prescaler | at least 7, at most 15 | 10.649 | ns | ss_cold | 10.649 | 10.973 | met on the schematic |
| Width of the photon pulse at the prescaler input, at vddl/2, front end with its bias and the prescaler | at least 1.5, at most 4 | 1.9805 | ns | ff_hot | 1.9805 | 3.0818 | met on the schematic |
| 17 photons give exactly two pump pulses in the cosimulated prescaler | at least 2, at most 2 | 2 | pulses | tt | 2 | 2 | met on the schematic |
| Two macros on one 2 pF column line read within 0.1 step of a lone macro on a fast die at 0 C, 3.6 V with 1.32 V | at most 0.1 | 0 | step | ff_hot temp=0 vdd=3.6 vddl=1.32 | 0 | 0 | met on the schematic |
| Dead time in each of 10 fixed-seed mismatch samples at each corner, front end with its bias | at least 7, at most 15 | 9.8717 | ns | ss_cold sample 8 | 9.8717 | 11.383 | met on the schematic |
| Photon pulse width in each of 10 fixed-seed mismatch samples at each corner, front end with its bias | at least 1.5, at most 4 | 3.7091 | ns | ss_cold sample 5 | 1.8637 | 3.7091 | met on the schematic |
| Opening-edge decision against the gate pin's edge in each of 10 fixed-seed mismatch samples | at least -0.35, at most 0.35 | -0.17844 | ns | ff_hot sample 6 | -0.17844 | 0.073657 | met on the schematic |
| Closing-edge decision against the gate pin's edge in each of 10 fixed-seed mismatch samples | at least -0.35, at most 0.35 | -0.17803 | ns | ff_hot sample 10 | -0.17803 | 0.12801 | met on the schematic |
| Opening-edge decision in each of 10 fixed-seed mismatch samples at 3.6 V with 1.08 V on a slow die at 0 C | at least -0.35, at most 0.35 | 0.17892 | ns | ss_cold vdd=3.6 vddl=1.08 sample 8 | 0.12266 | 0.17892 | met on the schematic |
| Closing-edge decision in each of 10 fixed-seed mismatch samples at 3.6 V with 1.08 V on a slow die at 0 C | at least -0.35, at most 0.35 | 0.22503 | ns | ss_cold vdd=3.6 vddl=1.08 sample 7 | 0.17799 | 0.22503 | met on the schematic |
| Opening-edge decision in each of 10 fixed-seed mismatch samples at 3.0 V with 1.32 V on a fast die at 70 C | at least -0.35, at most 0.35 | -0.22492 | ns | ff_hot vdd=3.0 vddl=1.32 sample 9 | -0.22492 | -0.22448 | met on the schematic |
| Closing-edge decision in each of 10 fixed-seed mismatch samples at 3.0 V with 1.32 V on a fast die at 70 C | at least -0.35, at most 0.35 | -0.22624 | ns | ff_hot vdd=3.0 vddl=1.32 sample 8 | -0.22624 | -0.17794 | met on the schematic |
| Power at 10 Mcps in 3.9 ns gates at 10 MHz, read select low, within the 34 uW that leaves room for the drawn front end and the gate generator | at most 34 | 33.641 | uW | tt | 33.641 | 33.641 | met on the schematic |
| Step after trim in each of 10 fixed-seed mismatch samples on a slow die at 0 C with 3.6 V and 1.32 V, each die trimmed at 27 C and nominal supply | at least 13.5, at most 16.5 | 15.394 | mV | ss_cold sample 5 | 14.761 | 15.394 | met |
| Step after trim in each of 10 fixed-seed mismatch samples on a fast die at 70 C with 3.0 V and 1.08 V, each die trimmed at 27 C and nominal supply | at least 13.5, at most 16.5 | 14.436 | mV | ff_hot sample 6 | 14.436 | 15.095 | met |

Each bench's core-minutes add up the time of its runs, from the first file of a run's folder to its last, with every run on a core of its own.

| Bench | Runs | Core-minutes | Rows |
|---|---|---|---|
| burst | 5 | 17.3 | burst_80, burst_skew_fast, burst_skew_slow |
| column | 4 | 1.0 | column_shared, column_shared_fast_cold |
| droop | 3 | 0.5 | droop |
| flow | 1 | 1.6 | flow_hold_slack, flow_setup_slack, flow_violations |
| fullscale | 1 | 25.3 | fullscale_800 |
| gate_profile | 53 | 33.4 | gate_close_edge, gate_close_edge_mismatch, gate_close_edge_mismatch_skew_fast, gate_close_edge_mismatch_skew_slow, gate_open_edge, gate_open_edge_mismatch, gate_open_edge_mismatch_skew_fast, gate_open_edge_mismatch_skew_slow, gate_profile_clean |
| gating | 5 | 14.3 | gate_edges, gating_skew_fast, gating_skew_slow |
| logic | 1 | 0.0 | logic_bench, logic_reset |
| model | 3 | 20.6 | model_agreement |
| noise | 2 | 0.2 | noise |
| power | 1 | 6.7 | power, power_budget |
| prescaler | 3 | 0.6 | prescaler_pumps |
| pulse | 33 | 2.8 | dead_time, dead_time_mismatch, photon_pulse, photon_pulse_mismatch |
| read | 3 | 4.3 | read_int_change, read_pump_change |
| reset | 3 | 2.4 | reset_full_scale |
| retrigger | 3 | 3.7 | retrigger_whole |
| staircase | 3 | 8.1 | inl |
| step_raw | 30 | 9.2 | step_sigma_untrimmed |
| trim | 33 | 59.7 | step_trimmed, step_trimmed_mismatch, step_trimmed_mismatch_cold_high, step_trimmed_mismatch_hot_low |
| all | | 211.7 | |
<!-- results end -->

Rows whose benches hold a drawn cell simulate its extracted netlist. signoff writes "on the schematic" wherever any other block of the bench is still a schematic, and plain "met" where the drawn cells are the only blocks that the row names. The same run took every drawn cell's own configuration to SIGNOFF PASS, each with no DRC violation, a matched LVS and its row met on its extraction:

| Configuration | Area (µm²) | Row on the extraction | Worst |
|---|---|---|---|
| `signoff/havlic_core.toml` | 6628 | droop at 70 C over a 100 µs hold, at most 7.5 mV | 0.19 mV at ff_hot |
| `signoff/havlic_quench.toml` | 466 | dead time, 7 to 15 ns | 10.65 ns |
| `signoff/havlic_ls_up.toml` | 138 | later falling output at 3.6 V with 1.08 V on a slow die at 0 C, at most 0.4 ns | 0.328 ns |
| `signoff/havlic_ls_down.toml` | 20 | later edge into one prescaler input, at most 0.75 ns | 0.667 ns at ss_cold |

Every planted fault was caught: three in the macro's configuration and one each in the core's, the quench's and the up shifter's. `signoff lock` passed on the working tree: the clone had no shared lock beside it, so the run printed lock as not applicable.

## Using it

You need the tools that the project runs on: ngspice 45 with OSDI and d_cosim, Verilator, Icarus Verilog, Yosys with read_slang, KLayout with its Python module, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

To build everything from source (the prescaler's views, the drawn cells and their extractions in `build/`):

    make all

To run the main job, 80 photons through the whole circuit at the typical corner, with the staircase count printed and its plot written to `build/burst_tt.png`:

    make demo

To run the tests, the unit tests of the project's scripts and then `signoff run` on every configuration in `signoff/`:

    make test

Single benches run with `signoff sim signoff/havlic.toml BENCH --corner tt` (or ss_cold, ff_hot). `make logic` and `make flow` run the logic bench and the OpenROAD flow on their own. The crossed corners, which CI does not run, are recorded in `doc/corners.md` and run with `make crossings`. `make oneshot_wiring` runs the pulse bench at ss_cold and ff_hot on the one-shot's schematic and on a copy with 3 fF on every inner node. `make trim_sweep` runs every trim code at each locked corner on the extracted core and draws `doc/trim.png`, and `make count_rate` draws the model's counted rate against a Poisson photon rate in `doc/count_rate.png`. `make spad_sweep` runs the dead time and both gate decisions against the SPAD's junction capacitance and series resistance at ss_cold and ff_hot, and `make sampler_leakage` holds the anode high for 10 µs at ff_hot to see whether the edge sampler fires without a photon. Both run the schematic front end outside CI, and the datasheet's integration section records them.

## Configurations

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/havlic.toml` | models | every row of the specification and the project's own rows, on the whole circuit, the front end, the counter chain, the prescaler, the model and the logic, with the drawn core and front-end cells as extracted |
| `signoff/havlic_core.toml` | analog | the drawn counter core: DRC, LVS, extraction, and the droop row on the extracted core |
| `signoff/havlic_quench.toml` | analog | the drawn quench: DRC, LVS, extraction, and the dead-time row on the extracted quench |
| `signoff/havlic_ls_up.toml` | analog | the drawn up shifter: DRC, LVS, extraction, and its later falling output at 3.6 V with 1.08 V on a slow die at 0 C |
| `signoff/havlic_ls_down.toml` | analog | the drawn down shifter: DRC, LVS, extraction, and the later of its two edges into one prescaler input |

## Benches

The whole-circuit benches hold the macro (`circuits/havlic.sp`) in `benches/lib/rig.sp`, with the SPAD model (100 fF junction, 1 kOhm series resistance, the parameters spad_junction and spad_series), a kit buffer on the gate pin, the other pins through a buffer's 1.5 kOhm output resistance, the iref sink and the 2 pF column line. The front-end benches (pulse, retrigger, gate_profile) hold the photon path, its bias and the prescaler in `benches/lib/frontend.sp`, because their rows read only the residue. gating, gate_profile and retrigger start with the shared first pass in `benches/lib/first_pass.sp`, which times the gate driver and the photon at the pins so that the main run places its edges and photons where the macro sees them. The counter benches (step_raw, staircase, reset, droop, read) and the block runs of the trim and model benches hold the control shifters, the pump latch, the bias, the core and the column buffer in `benches/lib/counter.sp`. The read bench presets the column line to vdd, 2.4 V and 0 V before reads and sweeps a read select edge from 300 ns before to 50 ns after a pump pulse. The prescaler runs as a Verilator library through ngspice's d_cosim in every bench but the power bench, which simulates its gate-level netlist on the kit's cells. The power bench takes the top level as `make metered` writes it (scripts/meter_supplies.py), with a 0 V meter on each branch's supplies, and prints each branch of the power budget from its one transient.

Four benches are commands. `trim` (scripts/trim_procedure.py) measures the main branch and each trim group in one ngspice session at 27 C and nominal supply, runs the tester's procedure on the model in Icarus, which counts eight prescaler wraps for each code under seeded Poisson light, and checks the chosen code on the transistors at the corner's own supply and temperature in the same session, so a mismatch sample stays one die. `model` (scripts/model_bench.py) takes the model's charges from the same block runs, its droop from a 100 µs hold on the counter rig, its step noise and kTC from the noise bench's .noise runs and its dead time and photon pulse from one photon on the front-end rig, all at its own corner, and compares 64 photons on the model with 64 photons through the whole circuit. The trim bench measures the same figures at 27 C and nominal supply for each sample, the droop in its own session and so on the same die, the noise and the front end in a second session. `logic` (scripts/logic_bench.sh) runs the self-checking bench of the prescaler around the model and the reset test in Icarus. `flow` (scripts/prescaler_flow.sh) takes the prescaler through the kit's stock OpenROAD flow and times it at the slow and fast corners with a 5 % derate.

The benches simulate the drawn core as `make extracted` writes it: Magic's extraction from `signoff extract`, with the units that share all four nets merged into one instance each by scripts/merge_units.py. The drawn front-end cells are simulated as signoff extracts them. Each drawn cell's own configuration has one bench on that cell alone: the pulse bench with the other front-end blocks as schematics for the quench (`benches/quench_pulse.sp`), and a delay bench for each shifter (`benches/ls_up.sp`, `benches/ls_down.sp`), which drives it as the macro does and loads it with its next stage.

The pins give the clock as a smooth wave with 90 ps edges, because a pulse source's corners cut ngspice's step at every edge. The whole-circuit and front-end decks cap the step at 0.1 ns, and the model bench's whole-circuit run at 0.15 ns, with a second run at 0.1 ns if the first stops short (design notes, Bench speed).

## Open items

`signoff/pending` holds what is not met yet, each with its figure and reason. Every row of the specification and of the project has a bench and is met in the CI run above, and every planted fault is caught. What stays open:

- CI took 197 CPU-minutes and 40 minutes on 8 cores on this machine, against 120 CPU-minutes (150 after three recorded attempts) and 30 minutes, and the full-scale run took 25.3 minutes against 15. The run before this issue's fourth attempt took 229 CPU-minutes and 42 minutes. The attempts and their figures are in the design notes (Bench speed).
- The one-shot is not drawn in the macro yet. Two layouts sign off on their own, and the second keeps every gate row within one 50 ps sweep step of the schematic's, but with it the power row reads 37.6 µW at tt, over the 34 µW budget row and the 36 µW that the whole drawn front end may take. The macro keeps the schematic one-shot with its estimated wire loads (design notes, Layout).
- 3 fF on every inner node of the one-shot moves the photon pulse by 0.72 ns at ss_cold and 0.41 ns at ff_hot (`make oneshot_wiring`), against a goal of 0.3 ns. The second one-shot layout's extraction moves it by 0.08 to 0.18 ns against the schematic without wire loads (design notes, Photon front end and Layout).
- The quench's anode strap is not checked against the kit's current-density table (design review F3).
- The per-column gate generator is not built yet.

What the rows don't cover is written down here and in `doc/design_notes.md`.

- The park level does not follow the trim code, so the highest codes lose charge (review row C10). With 15 main units the chosen codes lie between 4 and 11 over the CI dies and twenty dies of another seed, two or more from either end.
- The front end meets its rows only with a SPAD of about 145 fF or less and 1 kΩ or less. A 200 fF junction takes the dead time to 16.6 ns, and 5 kΩ moves the opening decision more than 0.4 ns before the gate pin's edge (`make spad_sweep`, datasheet, SPAD integration). That sweep ran on the one-shot before its timing capacitor, whose dead time was 0.6 ns longer.
- Under a paralysing light the edge sampler's node drifts 0.17 V in 10 µs at ff_hot, 70 C, and neither the sampler nor the pulse latch fires (`make sampler_leakage`, on the one-shot before its timing capacitor). No longer hold has been run.
- Whole-circuit and front-end decks cap the time step at 0.1 ns. A longer step lets Newton run away where the one-shot or the pump latch switches, the kit's PSP models return NaN there, and the run stops with 'timestep too small' (design notes, Bench speed).
- Now and then a run finds no operating point, every node NaN. The trim and model sessions run it again with a 1e15 Ohm shunt on every node and the power deck always has one. The other decks have none, and a failure there stops CI (design notes, Bench speed).

![The drawn counter core](doc/havlic_core_layout.png)

![The drawn quench](doc/havlic_quench_layout.png) ![The drawn up shifter](doc/havlic_ls_up_layout.png) ![The drawn down shifter](doc/havlic_ls_down_layout.png)

![Step against trim code on the extracted core](doc/trim.png)

The second plot is the step of every trim code at 27 C and nominal supply on the extracted core, drawn by scripts/plot_trim.py from `make trim_sweep` on commit f49d383, before the shifters were drawn. The trim bench's choices on the extracted core in the CI run above are:

| Corner | Code | Step on the model at 27 C and nominal supply (mV) | Step after trim at the corner (mV) | Step at the crossed supplies (mV) |
|---|---|---|---|---|
| tt | 8 | 15.32 | 15.32 | |
| ss_cold | 10 | 15.03 | 14.51 | 15.16 |
| ff_hot | 5 | 14.62 | 14.95 | 14.48 |

## Files

| Folder | Content |
|---|---|
| circuits | one block a file, and the top level `havlic.sp` |
| rtl | the prescaler, its cosimulation wrapper and the real-number model of the macro |
| benches | ngspice decks, one for each deck bench in `signoff/havlic.toml`, and `lib/` with the SPAD model, the three rigs and the prescaler's cosimulation view |
| layout | one klayout.db script for each drawn cell (counter core, quench, up and down level shifters), the drawing helpers that the quench's and the down shifter's scripts share (`cell_builder.py`), and the script that draws a cell's picture |
| flow | the prescaler's design configuration, constraints and Tcl for the stock OpenROAD flow |
| crossings | the configuration of the crossed corners, run outside CI |
| sweeps | the configurations of the trim sweep on the extracted core, of the one-shot with wire loads and of the SPAD integration runs with the sampler leakage deck, run outside CI |
| scripts | measurement code (`measure.py`, `noise_estimate.py`), the trim, model, logic and flow benches, the extraction merge, the gate-level netlist writer, the power bench's supply meters and the wire loads of the one-shot's wiring run with the subcircuit reader they share (`subckt_text.py`), the plots and the tables of the README, the datasheet and the SPAD sweep |
| signoff | the locked limits, the project's configurations and the pending list |
| doc | datasheet, design review table, design notes, crossed corners, plots |
| tests | unit tests of the scripts with their cases, the logic bench and reset test in `logic/`, the model's SV benches in `model/`, and the planted faults in `faults/` |
