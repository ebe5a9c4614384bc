# Havlic datasheet

Havlic is a time-gated photon-counting front end for one SPAD pixel column of a fluorescence-lifetime imaging chip on IHP SG13G2. It ships as a hard macro. You connect the SPAD's anode, a 1.2 V gate, a 100 MHz clock and a 1 µA reference current, and you read the count as a voltage staircase on a shared column line.

Havlic is a hybrid counter. Only photons whose avalanche starts inside the gate count. A 3-bit prescaler divides them by eight, and each carry pumps one trimmed 15 mV step of charge onto a 2 pF MIM integrator, so 100 steps across 1.5 V hold 800 photons. A PMOS source follower drives the staircase onto the column line while read select is high.

Every figure in this datasheet names the run that made it and says whether it comes from the schematic, the extracted layout of a drawn cell (the counter core, the quench and the two level shifters) or the real-number model.

## Block diagram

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

| Block | Function |
|---|---|
| quench | NMOS quench and recharge of the anode, dead time near 10.6 ns, drawn by a layout script |
| one-shot | flip-flop clocked by the anode's edge samples the gate, and a one-shot of about 2.6 ns, timed by a ramp on a 25 fF MIM capacitor, clocks the prescaler |
| prescaler | 3-bit counter, two-stage synchroniser into clk whose clock is gated while it has nothing to move, pump for one clk period on the top bit's falling edge |
| ls_up, ls_down | level shifters between 1.2 V and 3.3 V, each drawn by a layout script |
| pump latch | sets on the fall of the pump shifter's complement output and clears on the fall of its true output, so the pump pulse lasts one clk period at every supply and temperature |
| bias | quench, sense and cascode currents from iref, and the 0.2 V reset level while rst is high |
| core | 15 unit PMOS devices plus binary trim groups of 2, 4, 8 and 16 units, switched at their sources, a cascode gated off between pulses, a 2 pF integrator and its reset switch, drawn by a layout script |
| buffer | PMOS source follower with a drain switch and its own bias branch, driving the line through a transmission gate while rdsel is high and parked on vdd between reads |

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

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdd | 3.0 | 3.3 | 3.6 | V |
| vddl | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| clk frequency | | 100 | | MHz |
| iref, drawn out of the pin | | 1.0 | | µA |
| iref sink's output resistance | 1 | | | GΩ |
| Photon spacing that counts every photon | 25 | | | ns |
| Column line capacitance | | 2 | | pF |
| Reset pulse | 5 | | | µs |

The corners that sign-off judges are tt (typical die, 27 C, 3.3 V and 1.2 V), ss_cold (slow die, 0 C, 3.0 V and 1.08 V, passives at their worst case) and ff_hot (fast die, 70 C, 3.6 V and 1.32 V, passives at their best case). Six crossed corners beyond them are recorded in the project's crossed-corners document.

## Normal operation

1. Hold rst high for at least 5 µs with clk running. The integrator settles at the reset level and the prescaler clears.
2. Take rst low. int steps by the reset pedestal and the prescaler starts counting.
3. Open the gate for each time bin. A photon whose avalanche starts while the gate is high counts, a photon that arrives while the gate is low or within the dead time of the last avalanche does not.
4. Every eighth counted photon, the pump adds one step to int within 45 ns of that photon.
5. Take rdsel high and read out 1 µs later, once the line has settled. The count in photons is 8 × (out − out after reset) / step + residue.

Between exposures nothing is reset, so you may accumulate over many gates. clk must run whenever rst is low, because a clock that stops with the pump on leaves the pump on.

## Results

<!-- rows start -->
The table below is written by scripts/datasheet_table.py from the values that the sign-off run of CI on a clean clone of commit 16f2f2f (`signoff run signoff/havlic.toml` through `make test`, ending SIGNOFF PASS, 40 minutes on 8 cores and 197 CPU-minutes for the whole of `.ci/run`) wrote. Typical is the value at tt, or the median of the tt samples. From says what was simulated: the extracted counter core with the other blocks as schematics, the schematics alone, the model or the logic.

| Row | Limit | Min | Typical | Max | Unit | Over | From |
|---|---|---|---|---|---|---|---|
| Step after trim, extracted core with schematic buffer; code picked at 27 C and nominal supply | ≥ 13.5, ≤ 16.5 | 14.51 | 15.32 | 15.32 | mV | ff_hot, ss_cold, tt | extracted core, other blocks schematic |
| Step after trim in each of 10 fixed-seed mismatch samples at each corner, each die trimmed on its own at 27 C and nominal supply | ≥ 13.5, ≤ 16.5 | 14.17 | 14.9 | 15.63 | mV | ff_hot, ss_cold, tt, 10 samples each | extracted core, other blocks schematic |
| Staircase INL at the buffer output over 100 pump pulses, extracted core | ≤ 0.5 | 0.08846 | 0.1268 | 0.1695 | step | ff_hot, ss_cold, tt | extracted core, other blocks schematic |
| Step sigma over mean before trim (code 8), over mismatch | ≤ 0.04 | 0.03169 | 0.03169 | 0.03169 | ratio | tt, 30 samples each, sigma/mean | extracted core, other blocks schematic |
| 80 photons 25 ns apart give exactly 10 steps and an empty residue, whole circuit on transistors | ≥ 10, ≤ 10 | 10 | 10 | 10 | steps | ff_hot, ss_cold, tt | extracted core, other blocks schematic |
| 800 photons 25 ns apart give exactly 100 steps and an empty residue, whole circuit on transistors | ≥ 100, ≤ 100 | 100 | 100 | 100 | steps | tt | extracted core, other blocks schematic |
| 3.9 ns gate: each test photon, the eighth after seven counted ones, adds a step inside and none outside, 0.5 ns from either edge | ≤ 0 | 0 | 0 | 0 | photons | ff_hot, ss_cold, tt | extracted core, other blocks schematic |
| Accumulated noise at 100 steps, reset kTC included, estimated from .noise | ≤ 2.5 | 0.7723 | 0.7844 | 0.7844 | mV | ss_cold, tt | extracted core, other blocks schematic |
| Droop at 70 C over a 100 us hold at full scale, extracted core | ≤ 7.5 | 0.0046 | 0.0142 | 0.1924 | mV | ff_hot, ss_cold, tt, temp 70 | extracted core, other blocks schematic |
| Power from the 3.3 V and 1.2 V rails at 10 Mcps in 3.9 ns gates at 10 MHz, read select low, SPAD bias excluded | ≤ 40 | 33.64 | 33.64 | 33.64 | uW | tt | extracted core, other blocks schematic |
| Model staircase height after 64 photons against the transistors, parameters from the same corner | ≤ 3 | 0.1985 | 0.1985 | 0.5759 | % | ff_hot, ss_cold, tt | model against the whole circuit, extracted core |
| Self-checking logic bench failures | ≤ 0 | 0 | 0 | 0 | checks | tt | RTL and model, Icarus |
| Outputs unknown after reset in Icarus | ≤ 0 | 0 | 0 | 0 | outputs | tt | RTL and model, Icarus |
| Routing and DRC violations after the stock OpenROAD flow | ≤ 0 | 0 | 0 | 0 | violations | tt | routed prescaler, OpenROAD |
| Worst setup slack at the slow and fast corners, 5% derate | ≥ 0 | 1.427 | 1.427 | 1.427 | ns | tt | routed prescaler, OpenROAD |
| Worst hold slack at the slow and fast corners, 5% derate | ≥ 0 | 0.0724 | 0.0724 | 0.0724 | ns | tt | routed prescaler, OpenROAD |
| A 5 us reset from full scale and from past full scale ends within 0.1 step of a reset from empty | ≤ 0.1 | 0.0003667 | 0.00132 | 0.00696 | step | ff_hot, ss_cold, tt | extracted core, other blocks schematic |
| Two macros on one 2 pF column line at opposite ends of the swing read within 0.1 step of a lone macro | ≤ 0.1 | 0 | 0 | 6.667e-06 | step | ff_hot, ss_cold, tt | extracted core, other blocks schematic |
| A second photon swept in 20 ps steps across the end of the dead time advances the counter by exactly 0 or 1 | ≤ 0 | 0 | 0 | 0 | pairs | ff_hot, ss_cold, tt | schematic |
| Where the opening edge decides against the gate pin's edge, gate and anode paths plus the flip-flop's window | ≥ -0.35, ≤ 0.35 | -0.1329 | -0.08534 | 0.0733 | ns | ff_hot, ss_cold, tt | schematic |
| Where the closing edge decides against the gate pin's edge, gate and anode paths plus the flip-flop's window | ≥ -0.35, ≤ 0.35 | -0.1772 | -0.07626 | 0.07476 | ns | ff_hot, ss_cold, tt | schematic |
| Every photon of the sweep lies on its side of its edge's decision point | ≤ 0 | 0 | 0 | 0 | photons | ff_hot, ss_cold, tt | schematic |
| A read that starts with the line at 0 V, near 2.4 V or at vdd leaves int within 0.05 step | ≤ 0.05 | 0.0002133 | 0.0002533 | 0.0002933 | step | ff_hot, ss_cold, tt | schematic |
| A pump within 300 ns before or 50 ns after a read select edge moves its charge by at most 0.05 step | ≤ 0.05 | 0.002937 | 0.004803 | 0.00607 | step | ff_hot, ss_cold, tt | schematic |
| 80 photons give exactly 10 steps at 3.6 V with 1.08 V on a slow die at 0 C | ≥ 10, ≤ 10 | 10 |  | 10 | steps | ss_cold, vdd 3.6, vddl 1.08 | extracted core, other blocks schematic |
| 80 photons give exactly 10 steps at 3.0 V with 1.32 V on a fast die at 70 C | ≥ 10, ≤ 10 | 10 |  | 10 | steps | ff_hot, vdd 3.0, vddl 1.32 | extracted core, other blocks schematic |
| Gate edges at 3.6 V with 1.08 V on a slow die at 0 C | ≤ 0 | 0 |  | 0 | photons | ss_cold, vdd 3.6, vddl 1.08 | extracted core, other blocks schematic |
| Gate edges at 3.0 V with 1.32 V on a fast die at 70 C | ≤ 0 | 0 |  | 0 | photons | ff_hot, vdd 3.0, vddl 1.32 | extracted core, other blocks schematic |
| From the avalanche start to the sense stage release, one photon, front end with its bias and the prescaler | ≥ 7, ≤ 15 | 10.65 | 10.76 | 10.97 | ns | ff_hot, ss_cold, tt | schematic |
| Width of the photon pulse at the prescaler input, at vddl/2, front end with its bias and the prescaler | ≥ 1.5, ≤ 4 | 1.98 | 2.585 | 3.082 | ns | ff_hot, ss_cold, tt | schematic |
| 17 photons give exactly two pump pulses in the cosimulated prescaler | ≥ 2, ≤ 2 | 2 | 2 | 2 | pulses | ff_hot, ss_cold, tt | schematic |
| Two macros on one 2 pF column line read within 0.1 step of a lone macro on a fast die at 0 C, 3.6 V with 1.32 V | ≤ 0.1 | 0 |  | 0 | step | ff_hot, temp 0, vdd 3.6, vddl 1.32 | extracted core, other blocks schematic |
| Dead time in each of 10 fixed-seed mismatch samples at each corner, front end with its bias | ≥ 7, ≤ 15 | 9.872 | 10.52 | 11.38 | ns | ff_hot, ss_cold, tt, 10 samples each | schematic |
| Photon pulse width in each of 10 fixed-seed mismatch samples at each corner, front end with its bias | ≥ 1.5, ≤ 4 | 1.864 | 2.492 | 3.709 | ns | ff_hot, ss_cold, tt, 10 samples each | schematic |
| Opening-edge decision against the gate pin's edge in each of 10 fixed-seed mismatch samples | ≥ -0.35, ≤ 0.35 | -0.1784 | -0.08588 | 0.07366 | ns | ff_hot, ss_cold, tt, 10 samples each | schematic |
| Closing-edge decision against the gate pin's edge in each of 10 fixed-seed mismatch samples | ≥ -0.35, ≤ 0.35 | -0.178 | -0.07621 | 0.128 | ns | ff_hot, ss_cold, tt, 10 samples each | schematic |
| Opening-edge decision in each of 10 fixed-seed mismatch samples at 3.6 V with 1.08 V on a slow die at 0 C | ≥ -0.35, ≤ 0.35 | 0.1227 |  | 0.1789 | ns | ss_cold, 10 samples each, vdd 3.6, vddl 1.08 | schematic |
| Closing-edge decision in each of 10 fixed-seed mismatch samples at 3.6 V with 1.08 V on a slow die at 0 C | ≥ -0.35, ≤ 0.35 | 0.178 |  | 0.225 | ns | ss_cold, 10 samples each, vdd 3.6, vddl 1.08 | schematic |
| Opening-edge decision in each of 10 fixed-seed mismatch samples at 3.0 V with 1.32 V on a fast die at 70 C | ≥ -0.35, ≤ 0.35 | -0.2249 |  | -0.2245 | ns | ff_hot, 10 samples each, vdd 3.0, vddl 1.32 | schematic |
| Closing-edge decision in each of 10 fixed-seed mismatch samples at 3.0 V with 1.32 V on a fast die at 70 C | ≥ -0.35, ≤ 0.35 | -0.2262 |  | -0.1779 | ns | ff_hot, 10 samples each, vdd 3.0, vddl 1.32 | schematic |
| Power at 10 Mcps in 3.9 ns gates at 10 MHz, read select low, within the 34 uW that leaves room for the drawn front end and the gate generator | ≤ 34 | 33.64 | 33.64 | 33.64 | uW | tt | extracted core, other blocks schematic |
| Step after trim in each of 10 fixed-seed mismatch samples on a slow die at 0 C with 3.6 V and 1.32 V, each die trimmed at 27 C and nominal supply | ≥ 13.5, ≤ 16.5 | 14.76 |  | 15.39 | mV | ss_cold, 10 samples each | extracted core, other blocks schematic |
| Step after trim in each of 10 fixed-seed mismatch samples on a fast die at 70 C with 3.0 V and 1.08 V, each die trimmed at 27 C and nominal supply | ≥ 13.5, ≤ 16.5 | 14.44 |  | 15.1 | mV | ff_hot, 10 samples each | extracted core, other blocks schematic |
<!-- rows end -->

## Main curves

![80 photons through the whole circuit at tt](burst_tt.png)

The staircase of 80 photons 25 ns apart through the whole circuit at tt, with the counter core, the quench and both shifters extracted and the other blocks as schematics, from the burst bench of the CI run named under Results (scripts/plot_staircase.py).

![Step against trim code at each corner](trim.png)

The step of every trim code at 27 C and nominal supply at each corner's process, on the extracted core, from `make trim_sweep` on commit f49d383 (scripts/plot_trim.py).

![Counting across the gate's edges](gate_profile.png)

Photons swept in 50 ps steps from 0.4 ns before to 0.4 ns after the gate pin's opening and closing edges, the quench and both shifters extracted and the one-shot a schematic, at tt, from the gate_profile bench of the CI run named under Results (scripts/plot_gate_profile.py). Both edges decide about 80 ps before the pin's edge.

![Counted rate against the photon rate](count_rate.png)

The counted rate of a Poisson photon stream with the gate held open, from the model with the parameters that the model bench measures at tt (`make count_rate` on commit f49d383, dead time 10.62 ns on the schematic front end). Every avalanche restarts the dead time, so the rate peaks at 1/τ, about 94 Mcps of photons, and falls beyond.

![The drawn counter core](havlic_core_layout.png)

The counter core as drawn by its layout script (`make layout_picture`): the 2 pF integrator at the left, the unit array under vbp's hold capacitor at the top right, and the switch row under vcas's hold capacitor below it.

## Trimming at test

Trim each die once, at 27 C and nominal supply. The code then holds over supply and temperature.

A tester can light the SPAD but can't count the photons it sends, so you count the prescaler's wraps instead. Each falling edge of residue[2] is a wrap, and each wrap pumps exactly one step. Eight edges therefore give eight steps, however many photons the light sent and however many the dead time lost.

1. Set vdd to 3.3 V, vddl to 1.2 V and the die to 27 C. Run clk at 100 MHz, hold the gate low and take rdsel high.
2. Set trim to 0. Hold rst high for 5 µs, then take it low.
3. Read out as the level before the light.
4. Light the SPAD at about 3 Mcps and take the gate high.
5. Count the falling edges of residue[2]. Take the gate low within 100 ns of the eighth edge, and switch the light off.
6. Wait 100 ns for the last pump, then read out again. The step is the difference over 8.
7. Repeat steps 2 to 6 for codes 1 to 15.
8. Choose the code whose step lies nearest 15 mV and store it on the die's trim pins.

| Procedure figure | Value |
|---|---|
| Light on the SPAD | 3 Mcps, Poisson |
| Time between the two reads of a code | 19.4 to 27.3 µs, about 22 µs on average |
| Photons lost in the dead time | 41 of 1068 over the 16 codes at tt, about 4 % |
| Gate closing after the eighth edge | within 100 ns |
| Whole procedure, 16 codes | about 0.45 ms |

The light's level sets only how long the eight wraps take and how many photons the dead time loses. The pump still adds eight steps. Photons that count between the eighth edge and the gate's closing stay in the residue and never reach int, because the next wrap needs eight more, about 2.7 µs at this light. int drifts by its droop over the 20 to 30 µs between the reads, which moved a step by at most 0.0022 mV in the runs below, under a hundredth of a code.

Each code moves the step by about 0.7 mV, and the codes span about −36 % to +36 % around the middle at tt. The trim bench runs this procedure on the model with parameters from block runs on each die's transistors, under light drawn from the model's own generator at seed 5. It then checks the chosen code on the extracted core at the corner's own supply and temperature, and a die at both supplies low or both high once more at the opposite ends of the range. In the CI run named under Results it chose these codes:

| Corner | Code | Step on the model (mV) | Step on the extracted core (mV) | Step at the crossed supplies (mV) |
|---|---|---|---|---|
| tt | 8 | 15.32 | 15.32 | |
| ss_cold | 10 | 15.03 | 14.51 | 15.16 |
| ff_hot | 5 | 14.62 | 14.95 | 14.48 |

The same run trimmed ten fixed-seed mismatch samples at each corner. It chose codes 7 to 8 at tt, 9 to 11 at ss_cold and 5 to 6 at ff_hot, every checked step lay between 14.17 and 15.63 mV, and the slow and fast dies at the crossed supplies between 14.44 and 15.39 mV. Twenty dies of another seed, trimmed and checked at the crossed supplies by `signoff sim signoff/havlic.toml trim --seed 4242 --samples 20`, landed at 14.79 to 15.41 mV on the slow die and 14.42 to 15.24 mV on the fast one, with codes 4 to 11.

## Power

The power row runs the whole circuit at tt with 10 Mcps in 3.9 ns gates at 10 MHz and read select low, the prescaler as its gate-level netlist on the kit's cells and the counter core extracted. The power bench meters each branch's supplies in the same transient, so you see where a change's power goes. The figures come from the CI run named under Results, 26.45 µW from vdd and 7.19 µW from vddl, with the quench and both shifters drawn and the one-shot a schematic. The photon and gate paths share one budget of 10 µW, because the meter books the one-shot's gate stage with the photon path.

| Branch | Power (µW) | Budget (µW) |
|---|---|---|
| Bias on vdd, with the iref pin's current | 5.33 | 7 |
| Photon path at 10 Mcps, one-shot with its gate stage and ls_down | 10.59 | 10 with the gate path |
| Gate path at 10 MHz, the gate's shifter | 4.59 |  |
| Pump with its shifter, latch, driver and park feed | 6.23 | 5 |
| Prescaler and clock on vddl | 6.91 | 13 |
| Static shifters and the deselected buffer | -0.01 |  |
| Total | 33.64 | 34 |

Against the schematic front end (32.51 µW in the CI run of commit f49d383), the drawn up shifters add 0.62 µW to the gate path and 0.08 µW to the pump, and the smooth clock of the benches adds 0.27 µW to the prescaler. The better of two layouts of the one-shot took the total to 37.6 µW (design notes, Layout), so the one-shot stays a schematic in the macro for now.

## Reset

While rst is high, the reset switch ties int to vrst, a copy of iref in a poly resistor. When rst falls, the switch's channel charge steps int down by the reset pedestal, and int then holds. out sits one PMOS source-gate voltage above int while rdsel is high.

| Quantity | ss_cold | tt | ff_hot | Unit |
|---|---|---|---|---|
| Reset level vrst | 0.227 | 0.207 | 0.186 | V |
| Pedestal, int's step when rst falls | −1.70 | −1.83 | −2.03 | mV |
| Buffer shift, out minus int | 0.752 | 0.693 | 0.634 | V |

The figures come from the block runs of the trim bench at 27 C and nominal supply on each corner's process, extracted core, in the CI run named under Results. Read out after reset as the zero of each exposure, so the pedestal and the reset level's spread drop out of the count. int resets with a time constant of about 450 ns, as the design review works out in its row C9, and the reset bench finds a 5 µs reset from full scale within 0.01 step of a reset from empty.

## Integration

- Power up vdd, vddl and iref, then hold rst high for at least 5 µs with clk running. Until both supplies are up the level shifters can latch either way, so the pump can run and the buffer can drive the column line. vbp needs about 1.4 µs to reach its level, which the 5 µs reset covers.
- Run clk whenever rst is low.
- Hold rst high for at least 5 µs before each exposure that must start from empty.
- Release rst with the gate low. rst falls at any time against a photon's edge, so a photon within a few nanoseconds of the release may be counted or not.
- Draw iref out of the pin with a cascoded current sink of 1.0 µA and at least 1 GΩ. The pin sits 0.6 to 0.8 V below vdd.
- Share the column line among macros. A macro with rdsel low leaves the line alone, and two macros at opposite ends of their swing on one 2 pF line read within 0.1 step of a lone macro.
- While no macro drives it, the column line floats wherever leakage takes it, anywhere from 0 V to vdd. A read settles it from any level within 1 µs of rdsel rising and leaves the count where it was. int sits lower while a read lasts (by about 57 mV near the reset level and 14 to 39 mV at full scale) and returns when rdsel falls, so take the zero of an exposure with rdsel in the same state as its reads.
- Keep the SPAD's junction capacitance at about 145 fF or less and its series resistance at 1 kΩ or less, as the SPAD integration table below shows. The anode's own wiring adds to the junction.

Havlic has no feedback amplifier and no self-biased block. The bias takes its current from iref and the buffer is a source follower, so no stability or start-up figure applies.

### SPAD integration

The front end's dead time and gate decisions depend on the SPAD that you connect. The bench model of the SPAD has a 100 fF junction, 20 fF of anode wiring, a 1 kΩ series resistance, a 12 V breakdown and a 100 µA latching current. The table gives the dead time and both gate decisions with the junction capacitance and the series resistance swept around it, at the slow and fast corners, on the schematic front end with its bias and the prescaler. It comes from `make spad_sweep` on commit 6d41653, which runs `signoff sim sweeps/integration.toml pulse gate_profile --corner ss_cold,ff_hot --samples 0 --at spad_junction=100f,150f,200f --at spad_series=500,1k,5k` and writes the table with scripts/spad_table.py, about 11 minutes at two runs at a time. The target ends in an error while any run gave no value. That commit came before the one-shot's timing capacitor and the smaller quench and sense copies, which shortened the dead time at tt from 11.24 to 10.62 ns, and the sweep was not run again. Bold values lie beyond their row (dead time 7 to 15 ns, decisions within ±0.35 ns). The decisions sit on the gate profile's 50 ps grid.

| Junction (fF) | Series (kOhm) | Dead time, ss_cold (ns) | Dead time, ff_hot (ns) | Opening decision, ss_cold (ns) | Opening decision, ff_hot (ns) | Closing decision, ss_cold (ns) | Closing decision, ff_hot (ns) |
|---|---|---|---|---|---|---|---|
| 100 | 0.5 | 11.47 | 10.85 | 0.178 | -0.125 | 0.124 | -0.125 |
| 100 | 1 | 11.40 | 10.90 | 0.077 | -0.175 | 0.075 | -0.175 |
| 100 | 5 | 11.39 | 10.75 | -0.273 | failed | -0.275 | failed |
| 150 | 0.5 | 13.92 | 13.50 | 0.126 | -0.125 | 0.126 | -0.176 |
| 150 | 1 | 14.00 | 13.58 | 0.076 | -0.174 | 0.025 | -0.225 |
| 150 | 5 | 13.97 | 13.34 | failed | failed | failed | failed |
| 200 | 0.5 | **16.33** | **16.29** | 0.128 | -0.125 | 0.124 | -0.175 |
| 200 | 1 | **16.57** | **16.57** | 0.028 | -0.224 | 0.026 | -0.274 |
| 200 | 5 | **16.44** | **16.30** | failed | failed | failed | failed |

A run marked failed found every photon of the opening sweep counted, so its opening decision lies more than 0.4 ns before the gate pin's edge, beyond the row. Its closing decision is then not reported. This happened at 5 kΩ with 150 and 200 fF at both corners and with 100 fF at ff_hot.

The dead time grows by about 52 ps for each femtofarad of junction, from 11.40 ns at 100 fF to 16.57 ns at 200 fF at ss_cold, and hardly moves with the series resistance. Mismatch adds up to 1.2 ns at 100 fF (12.62 ns at the worst of CI's ten ss_cold samples), so about 45 fF remain over the model's 100 fF before the dead time reaches 15 ns. The series resistance slows the anode's rise, so the sampler sees each avalanche later and both decisions move earlier against the gate pin's edge, by about 0.35 ns from 1 to 5 kΩ. A larger junction moves them the same way at 1 kΩ and less at 0.5 kΩ.

### Sampler under a paralysing light

Light strong enough to paralyse the passive quench keeps the anode above the sense threshold, and the edge sampler's node sample_b floats for as long as it stays there. `make sampler_leakage` on commit 1c9b1c4, before the one-shot's timing capacitor and not run again since, runs sweeps/sampler_leakage.sp on the schematic front end with its bias and the prescaler, on a fast die at 70 C (`signoff sim sweeps/integration.toml sampler_leakage --corner ff_hot`). One photon comes 25 ns after the gate opens, its source keeps the SPAD avalanching for 10 µs with the gate open, and then the light ends and the front end re-arms.

| Figure during the 10 µs hold | Value |
|---|---|
| Anode, lowest | 2.95 V |
| sample_b at the start and at the end | 3.725 V, 3.555 V |
| sample_b's drift | −0.170 V |
| sample_x's drift | +0.265 V |
| sample_y's drift | −3.5 nV |
| Pulse latch, highest | 12 µV |
| fire, highest | 8 nV |
| Residue after the front end re-armed | 1 |
| Counts without a photon | 0 |

Neither the sampler nor the pulse latch fired without a photon. sample_b holds the latch's set device off until it falls a PMOS threshold below vdd. It started 0.13 V above vdd and fell 0.17 V in the 10 µs, so a hold several times longer could bring it there. No longer hold was run.
