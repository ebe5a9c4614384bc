# Design notes

Each entry is a failure met while building Havlic, with its cause and its fix.

## Prescaler views

**The Verilator library came out as a file named `.so`.** `ngspice vlnggen` takes the library's name from a `.v` source only, and the sources are `.sv`. The Makefile builds in a fresh folder and renames the library.

**fire drove the counter's reset in the cosimulation.** XSPICE maps a vector's bits from the most significant down, so the wrapper's bits were reversed. The wrapper puts fire and pump on the top bits.

**Yosys made one reset inverter for each flip-flop, and its check failed.** `dfflibmap` adds an inverter at each flip-flop, and the kit's cells had not been read as black boxes. `opt_merge -share_all` after `abc` shares one inverter, and `read_liberty -lib` fixes the check.

**The prescaler bench's control steps failed.** A `.param` can't be read inside `.control`. The threshold comes from the measured v(vddl).

**The clock source was refused.** A PWL repeat time must be one of its own time points. The clock repeats from a point at 0.1 ns.

**The prescaler's constraints clocked fire at 25 ns.** The front end re-arms after the dead time, so under light fire's edges can come as close as the dead-time row's 7 ns. The constraints clock fire at 7 ns with the photon pulse row's 1.5 ns high time. `make flow` still routes with no violation, with 1.40 ns of setup slack on the rst path, 4.27 ns on the fire paths and 0.07 ns of hold slack.

## Measurement

**A wrap's rise could be missed.** The staircase code reports a rise once out has climbed 6 mV, which can come less than 20 ns after the photon that wrapped the counter. The window in which a wrap's rise must start opens 5 ns after the photon.

**The model's front-end, noise and droop figures were copied by hand.** The counter rig holds neither the front end nor the noise bench's circuit, so the dead time, photon pulse, step noise, kTC and droop were typed into scripts/model_parameters.py from earlier runs of the pulse, noise and droop benches. One of them had gone stale (the step noise at ss), and the droop was the 70 C figure at every corner. The model and trim benches now measure all five in their own runs: a 100 µs hold in the counter session, the noise bench's .noise runs and one photon on the front-end rig in a second session. That photon comes 15 ns into the run, not 400 ns, which cuts its cost sixfold and moved neither figure by more than 2.3 ps against the pulse bench.

**The trim procedure could not run on a tester.** It injected exactly 64 photons 25 ns apart and took the rise over 8. A tester can only light the SPAD, so the count is Poisson, 64 ± 8 or ±1.9 mV on a 15 mV step against a 0.3 to 0.7 mV code, and photons closer than the dead time are lost. The procedure now lights the SPAD at 3 Mcps of seeded Poisson light, counts the falling edges of residue[2] and closes the gate after the eighth, so the rise is eight steps whatever the light. It chose the same codes as before at the three corners and the same range of codes and steps over the ten mismatch samples at each.

**A seed that was no number started the light from an unknown state.** Icarus leaves a `%d` plusarg unknown when its text is no number, and `seed < 1` let the unknown through, so the light sent 13 photons in 100 µs and the exposure ran out. The procedure bench checks the seed for unknown bits.

**The droop bound first lay at a hundredth of a code.** With wraps counted, the two reads of a code lie 20 to 30 µs apart in place of 1.8 µs, so the droop between them grows with them. The fast die's int rose 0.65 µV/µs at 27 C, which moved a step by 0.0022 mV against a bound of 0.003 mV, so a leakier die would have failed the trim bench with its code right. The bound is a tenth of the smallest code, 0.03 mV, below the 0.034 mV that the step noise gives the mean of eight steps.

**signoff refused to sweep the SPAD's series resistance.** The SPAD model's behavioural sources named spad_series bare in their expressions, and signoff sets a parameter only in a deck that writes it in braces. The expressions write `{spad_series}`.

**The SPAD sweep's table read no gate decision.** signoff's values.csv leaves out a whole row once any of its runs gives no value, and five of the 18 gate profile runs failed, so the table held only the dead time. scripts/spad_table.py reads the figure that each run printed in its own folder and lists each run that gave none with its reason.

**The leakage deck's comparisons were read as output redirects.** In a `let` line ngspice takes `>` for a redirect, so the residue and the latch check came out empty and signoff voided the run. The deck writes `gt`.

## Photon front end

**The quench's own gate kicked its bias.** A large weak-inversion quench device (30u/10u) pulled iq up by 0.18 V at every photon and doubled its current, because its gate takes channel charge from the 0.5 µA diode node as the anode leaves triode. A small strong-inversion quench (4.2u/2u), a long diode and 0.5 pF on iq keep the kick under 20 mV.

**The SPAD model chattered at turn-off.** The avalanche state compared a voltage instead of the current it drives, so it toggled near 100 µA. It now decides on the state times the excess bias.

**The sense node rose too slowly.** With a 1 µA limit the sense node rose at 0.1 V/ns, the next inverter drew about 100 fC per photon, and the dead time grew to 15 to 20 ns. A weak-PMOS snap inverter with an anode-gated hold path and a 2.5 µA limit end the slow edge.

**The sampler's floating node was lifted.** The set device's gate coupled 0.6 to 0.9 V onto the sampler's node, so the latch set slowly with a heavy crowbar current. The sampled device sits at the supply side of the set stack, and the latch's own output clears the sampler.

**The gate edges decided 0.3 ns apart.** Clocking the sampler's pull-up from the snap node made the closing edge decide later than the opening edge. The pull-down closes on clock_b and the pull-up one inverter later, and a 0.6u/1.8u PMOS holds the anode path back to the gate path's delay.

**The photon pulse was too short at ss.** A 4 µA starved discharge gave 1.23 ns at ss_cold. It was cut to 1.4 µA.

**A slow or large SPAD takes the front end past its rows.** `make spad_sweep` runs the dead time and both gate decisions against the SPAD's junction and series resistance at ss_cold and ff_hot. A 200 fF junction gives a dead time of 16.3 to 16.6 ns, over the row's 15 ns, because the quench recharges more charge. At 5 kΩ the anode charges through the series resistance with a time constant of 0.6 to 1.1 ns, so the sampler sees each avalanche later and the opening decision moves more than 0.4 ns before the gate pin's edge, outside the gate profile's sweep, with 150 and 200 fF at both corners and with 100 fF at ff_hot. The datasheet's SPAD integration table gives the limits that a SPAD must keep.

**The photon pulse rested on 1.5 fF of junctions at the ramp node.** Each femtofarad of wire on clear would have added about 1 ns to the pulse, and 3 fF on every inner node took it from 2.8 to 8.9 ns at tt. A 4 × 4 µm cap_cmim of 25 fF on clear now sets the ramp, and a starved source of 4.5u/0.45u, about 12 times the old one's W/L, ramps it with about 9 µA to the clear device's threshold. The clear device is 2 µm wide, so pulse falls soon after clear passes its threshold. The pulse is 2.59 ns at tt, 3.09 ns at ss_cold and 1.98 ns at ff_hot, and 1.82 to 3.37 ns over the ten mismatch samples at each corner.

**A wide starved source gave a third of its current.** The first scaled ramp, a 20u/1u starved source behind the minimum supply-side switch with 35 fF on clear, gave a 6.5 ns pulse at tt. The switch dropped about 30 mV, the source's gate charge lifted bias_p by 10 mV, and the source, at the bias diode's moderate inversion, lost two thirds of its current to the two. The switch is now 2 µm wide and the source 0.45 µm long, which cuts its gate area fivefold for the same W/L.

**The pulse spreads more over the corners.** With the ramp set by a MIM capacitor, the pulse follows the clear device's threshold, which is high on the slow die and low on the fast one. The nominal pulse spans 1.98 to 3.09 ns over the corners, against 2.47 to 2.76 ns before, and the starved source is sized so that the mismatch samples keep 0.32 ns to the lower limit and 0.63 ns to the upper one.

**3 fF on every inner node still moves the pulse by 0.4 to 0.7 ns.** `make oneshot_wiring` writes a copy of the one-shot with 3 fF on each of its 22 inner nodes (scripts/wire_loads.py) and runs the pulse bench on it through sweeps/oneshot_wiring.toml at ss_cold and ff_hot. The pulse goes from 3.09 to 3.81 ns at ss_cold and from 1.98 to 2.39 ns at ff_hot, against a goal of 0.3 ns, so at ss_cold it would pass 4 ns with a few femtofarads more. Single-node runs at ss_cold on an earlier sizing (8u/0.45u source, 2 µm clear device) showed where it comes from: 0.29 ns from clear itself, 0.13 ns from pulse and 0.11 ns from set_x, whose charge the clear device must also remove, because the set path's clock device stays on through the dead time. The 2 µm clear device took 0.08 ns off the added width at tt against a 1 µm one. A stronger fire_hb pull-up and an NMOS that empties set_x with clear took off less than 0.05 ns each at ss_cold. Halving the clear node's share takes twice the capacitor and the current, about 1 µW more. The pulse latch's own nodes need a sharper end, for example a ramp that starts from a pedestal just below the clear device's threshold, which would also cut the ramp's charge.

## Analog counter

**vrst came out at 0.125 V.** The bias copies were single wide devices whose threshold differs from the 0.3 µm reference units, so they gave 40 % less current. Every copy is built from the same unit.

**The step depended on the pulse spacing.** When switched off, the pump's source node floated and drained about 30 % of a step into int over microseconds. An NMOS pulls it to ground between pulses.

**The pump current was too low after that.** The 3.3 V swing of the source node kicked vbp up by about 60 mV through the units' gate capacitance. A 30-unit dummy array swinging the opposite way brings the kick down to 10 to 25 mV.

**A vcas of 1.8 V starved the units at ss_cold.** Narrow NMOS diodes set vcas that high and left the source units 0.19 V. The diodes were widened to 0.6u/1.5u.

**Every pulse fell 20 % short of the nominal charge.** The cascode's source node swings about 0.3 V at each pulse. Five extra main units make up for it at tt, and the trim absorbs the rest.

**The lost first step at ss_cold.** After an idle, the first step was 0 mV at ss_cold and 15 % short at tt, and the staircase INL reached 1.13 step. The cascode's source node floated between pulses and leaked down to 0.19 V, so the first pulse spent its charge recharging it. A small switch now parks the node at a level from a replica of the cascode, and the first step is within 2 to 4 % of the rest.

**The park switch was first driven from pump_h.** The step at code 8 fell from 14.9 to 10.8 mV, because pump_h's rising edge is several ns slower than its complement's falling edge, so the park switch stayed on while the units conducted. Its gate is the source node itself.

**The trim gain halved with the park level.** Each selected unit charges its own drain up from the park level at every pulse, so a code gave 0.26 mV instead of about 0.5 mV. The trim groups were doubled and the main branch resized.

**The trim steps were uneven.** Code 7 to 8 jumped 1.2 mV, two LSBs, because each selected group's switches cost about one unit of charge. One extra unit in each group (3, 5, 9 and 17 units) brings that step back to 0.5 mV.

**The trimmed step drifted 8 % over supply and temperature.** The pump pulse started on the pump shifter's slow rising output, which a weak cross-coupled load pulls up 2.0 to 2.5 ns after the pin, and ended on its fast falling output. On the extracted core the switch stayed on for 7.4 to 8.0 ns of the 10 ns clk period, and that width followed both supplies and temperature (a diagnostic deck on the counter rig, outside the project). The earlier crossings run in the crossed-corners record found the trimmed step at 16.16 mV on a slow die at 0 C with 3.6 V and 1.32 V and at 13.91 mV on a fast die at 70 C with 3.0 V and 1.08 V, about 8 % from where it was trimmed. A pump latch between the shifter and the core now sets on the fall of pump_hb and clears on the fall of pump_h, so both ends of the pulse follow a pull-down, and the switch is on for 10.12 to 10.15 ns at the crossings where the edges are fastest and slowest. `signoff sim crossings/havlic_crossings.toml trim` now finds the trimmed step within 1 % of the model's step at every crossing. The longer pulse raised every step by a quarter, so the main branch went from 29 to 15 units, which puts the chosen codes at 8, 10 and 5 at tt, ss_cold and ff_hot, with the code's step near 0.7 mV.

**The pump latch's first cut doubled the counter rig's cost.** Each edge detector delayed its input through three inverters, and the 27 devices and their sharp edges made the counter rig's runs 47 % slower. One long inverter per edge gives the same 0.5 ns pulse with 23 devices, and the slow edge lifts neither pulse node above 0.15 V at the corners where the edges are fastest and slowest.

**The pump latch came up set and ran int to the rail.** The first latch was cleared by rst_h alone. The droop bench holds rst low from the start, the latch's operating point came out set, and the pump ran for the whole hold: int reached 1.4 to 1.7 V and the droop row read 1705 mV at ff_hot. The same latch also left the counter rig's operating point unsolved on two ss_cold dies, with every node NaN after gmin and source stepping. The latch is now held clear by pump_hb between pulses. pump_hb falls before the set pulse rises, so the hold lets go in time, and a latch that starts up set clears as soon as the pump is idle. The droop at ff_hot, 70 C is 0.19 mV again, and both dies solve.

## Whole circuit

**The first whole-circuit runs took 12 minutes for 2.8 µs.** The bench's 50 ps print step also capped the time step, and reltol=1e-4 doubled the cost. The whole-circuit decks use ngspice's default tolerances, and the counter's own decks keep reltol=1e-4.

**A 20 µs run stopped with 'timestep too small'.** With a 0.2 ns maximum step, the full-scale run stopped 3.3 ns after photon 158, at the end of a photon pulse. The whole-circuit decks capped the step at 0.1 ns until the rigs were made leaner (see Bench speed).

## Bench speed

**CI took 340 CPU minutes and missed its hour.** A whole-circuit microsecond cost 3.5 to 4 CPU minutes, 86 % of it device evaluation, and the full-scale run alone did not finish in 60 minutes. Three things set that cost. The core's 77 units were separate instances, every static pin had a kit buffer, and the prescaler view buffered every bridge, so about 210 PSP instances were evaluated at every Newton iteration. The step was capped at 0.1 ns, which put ten points in every idle nanosecond. And each clock edge through two kit buffers took about 25 points. Each group of units is now one instance with m = N (the kit scales a draw's sigma by 1/sqrt(m), so a group's current keeps its statistics), the rigs drive static pins and the clock through a buffer's 1.5 kOhm output resistance and load the logic's inputs with a buffer's 2.3 fF, and the front-end rows run without the counter core.

**A bridge that switched 1 ps after its input's crossing stopped runs.** With the view's input buffers gone, a larger step let the clock and photon edges cross the bridge thresholds inside a step, and ngspice stopped with 'timestep too small' within a microsecond. The bridges switch 50 ps after the crossing, which is the kit buffer's own delay, and those runs finished.

**Runs stopped with 'timestep too small' at the one-shot's latches.** With the step capped at 0.5 ns, and at 0.2 ns, runs of the whole circuit and of the front end stopped 4 ns or 11 ns after a photon, where the pulse latch or the snap stage regenerates, with no trouble node named. A small change anywhere in the netlist moved the point where they stopped, and neither a 1 TOhm shunt on every node, a larger gmin nor more Newton iterations removed it. The decks cap the step at 0.1 ns, where no run has stopped. The full-scale deck ran through at 0.5 ns until the drawn core replaced the schematic one, and then stopped 14.1 µs in. With the step capped at 0.3 ns the same deck stopped 0.49 µs in, with 50 ps instead of 20 ps photon edges 10.6 µs in, and with trapezoidal integration 2.2 µs in, each with a step of 6e-22 s and no trouble node named, so it too caps the step at 0.1 ns.

**Newton runs away where the sense stage releases.** A step over 0.15 ns can hold the whole release, where the snap stage, the clock inverters and the sampler flip together. Newton starts that step from the point before it, and the snap inverter's gain puts snap, hold_x, sample_x, set_x and sample_b, each a femtofarad or two, tens of volts outside the rails in the first iteration. The kit's PSP models have no voltage limiting under OSDI, and ngspice allows 100 iterations, so now and then an attempt climbs to 1e11 V, where the models return NaN. ngspice retries a cut step from that last iterate, so every shorter step starts from NaN as well, and the run stops with a step of 6e-22 s and no cause named. On the front end, 100 photons gave 57 runaway attempts with the step capped at 0.5 ns, 28 at 0.3 ns, 11 at 0.2 ns and none at 0.15 or 0.1 ns. The full-scale deck stopped 11.1 ns after the 112th photon at 0.5 ns and after the 148th at 0.3 ns. Holding the snap inverter through a 0.5 ns step would take its transconductance times the step, some 25 fF, far more than the drawn block's wiring. With 2 fF on snap, sensed and sample_b a front-end run still stopped, and 5 fF on those and the three stack nodes left 2 runaway attempts. The decks keep the 0.1 ns cap, which costs the burst deck 28 % more Newton iterations than a 0.5 ns cap.

**The front-end decks idled for most of their run.** With the step capped at 0.1 ns, idle time sets the cost. The gate profile's sweep with its photons removed took 84 % of the CPU time of the same sweep with them. Their reset ended at 200 ns and their first photon came at 300 or 400 ns, and the gate profile's 42 photons came 30 ns apart. Reset now ends at 50 ns, the first photon comes at 100 ns, and the gate profile's photons come 25 ns apart, the burst's spacing, which leaves each photon's count readable. The gate profile runs 1.33 µs in place of 2.2 µs, the pulse deck 0.14 µs in place of 0.44 µs and the retrigger deck 3.3 µs in place of 3.9 µs. At tt the decision points moved by less than 1 ps, the dead time by none and the photon pulse by 13 ps (`signoff sim signoff/havlic.toml gate_profile pulse retrigger`, schematic front end). The saving pays for ten mismatch samples of both gate edges at each skewed supply pair. The gate profile then swept 0.4 ns to either side of each edge in place of 0.5 ns, still past the rows' 0.35 ns, and the retrigger sweep 0.3 ns to either side of the release in place of 0.5 ns, where a 51-pair sweep had seen the count change within 0.04 ns of the middle at every locked corner.

**The whole-circuit decks idled too.** Their reset also ends at 50 ns now, and burst, full scale, gating and power start 250 ns earlier. The model bench's whole-circuit run first read out 30 and 90 ns after the reset's release and stopped, because out still moved 0.5 mV between the reads. Its photons start at 250 ns, so the reads come 130 and 190 ns after the release as before.

**The photon pulse hangs on the ramp node's own capacitance.** The pulse timer ramps clear from a 0.66 µA source, and clear carries only the junctions of three devices. An estimated 1 fF of wire on each of the one-shot's inner nodes took the pulse from 2.7 to 4.9 ns at tt and to 5.6 ns at ss_cold, past the 4 ns limit. The schematic has no such wire loads yet, so the rows are met, but the drawn one-shot needs a timing capacitor on clear that swamps its wiring.

**CI came near its budget, and the rows of the margins added 23 runs.** A clean clone had taken 129 to 182 CPU-minutes for a budget of 150, the full-scale run 20 to 27 of its 30 minutes, and the two crossed-supply trim rows and the read bench add 23 runs. Three attempts were made, each measured in iterations of one run, because CPU-seconds on a shared machine swing by a third.

1. Tolerances. The counter rig ran at a relative tolerance of 1e-4. At 3e-4 the untrimmed step at tt moved from 15.303 to 15.321 mV with 20 % fewer iterations, and at 1e-3 it moved to 15.393 mV, which is too far. The counting and gate-edge decks ran at the default 1e-3. At 1e-2 the burst at tt counted the same 10 steps with 29 % fewer iterations (86,897 against 122,607), and the gate profile at tt moved its decisions by at most 2 ps with a third fewer (39,183 against 58,799). Both tolerances are in the decks.
2. Forced time points. A PWL source of no load, repeated every 25 ns, put points 0.1 ns apart only where the one-shot's pulse ends and where its sense stage releases, with a 0.5 ns cap elsewhere. The burst then took 129,845 iterations, more than with the plain cap, because ngspice shortens its step after every forced point. Dropped.
3. A longer cap. At 1e-2 the points of the cap itself were four fifths of the burst's, so the cap was worth raising where it stays safe. With 0.5 ns and a tolerance of 3e-3 the burst stopped with 'timestep too small' 1.004 µs in. The full-scale deck at tt took 745,264 iterations at 0.1 ns, 622,361 at 0.15 ns and 577,815 at 0.2 ns, all with 100 steps and an empty residue, and stopped at 9.96 µs with 0.3 ns and at 3.16 µs with 0.5 ns. A clean-clone CI with 0.15 ns in the counting and gate-edge decks and 0.2 ns in the full-scale deck passed those decks once, and after a small change to the pump latch the burst at ff_hot stopped with 'timestep too small' 2.01 µs in. The decks are back at 0.1 ns.

The crossed-supply trim rows first ran as twenty runs of their own, each trimming its die again at 27 C and nominal supply. Each ss_cold and ff_hot die is now checked at the opposite ends of the supply range in its own trim session, which adds one check of 8 pulses to those runs and saves twenty runs.

Three clean-clone CI runs on this machine, with an empty HOME, took 197, 218 and 229 CPU-minutes in 31.5, 38 and 42 minutes. The first two failed on the runs below and on the longer caps, and the third, with the 0.1 ns cap back and the retries, ended SIGNOFF PASS in both configurations. Its full-scale run took 29.6 minutes, and the trim bench's 53 runs 52 core-minutes. On this machine the landed design's burst deck at tt took 267 CPU-seconds against about 150 a run in the CI of the last release, so neither 120 nor 150 CPU-minutes was reached, and the pending list carries both figures.

**A fourth attempt made the clock, the tolerances and the reset bench cheaper.** Each figure below is from a run on this machine with other simulations beside it, so only iterations and time points compare from run to run.

1. A clock with no corners. At the 0.1 ns cap the burst at tt spent 15 % of its time points within half a nanosecond of a clock edge. A pulse source's corners are breakpoints, and after each one ngspice cuts the step to a tenth of the gap to the next, a few picoseconds at the end of a 100 ps edge, and then takes eight steps to grow back. The pins now give the clock as a smooth wave, vddl/2 (1 + tanh(40 sin(2 pi f (t − 50 ps)))), whose edges take 90 ps from 10 to 90 % and cross half the swing where the pulse source's did. The burst's first 0.6 µs took 18,942 iterations in place of 20,100. The power bench keeps the same clock, and its prescaler branch rose from 6.58 to 6.85 µW at tt, the whole from 32.52 to 32.79 µW. That rise was not traced further.
2. trtol. ngspice cuts its truncation-error factor trtol from 7 to 1 in any deck with an XSPICE device, here the prescaler's bridges. Set back to 7 (`set xtrtol=7`), with the clock above, the burst's first 0.6 µs took 17,418 iterations, 13 % fewer than before. It also moved the gate profile's decisions: on a slow die at 0 C with 3.6 V and 1.08 V (mismatch sample 4) the opening and closing decisions lay at 0.221 and 0.328 ns with trtol at 7 and a 0.15 ns cap, against 0.171 and 0.230 ns with trtol at 1 and a 0.05 ns cap at a tolerance of 1e-3. With trtol at 1, caps of 0.1 and 0.15 ns gave 0.168 and 0.173 ns, and 0.230 ns for both. Only the burst and the full-scale deck, which count whole steps in an open gate, set trtol to 7.
3. A 0.15 ns cap with a rerun. With the clock above, the full-scale deck at tt took 636,856 iterations at 0.1 ns and 493,019 at 0.15 ns, with 100 steps and an empty residue, against 745,264 before at 0.1 ns. It stopped with 'timestep too small' at 1.14 µs with 0.2 ns, where the pump latch sets on the fall of pump_hb and the fast edge pulls its delayed copy 0.58 V below ground, at 2.15 µs with 0.3 ns and at 3.16 µs with 0.5 ns, at the sense release. A limit on Newton's iterations (itl4 of 3, 5, 20 or 100) did not move the point where it stopped. The counting and gate-edge decks then capped the step at 0.15 ns and ran again at 0.1 ns when a run stopped short. signoff voids a deck's run whose log holds 'timestep too small', though, even when the deck's second run went through, and one schematic gate-profile sample (ff_hot, sample 2, with the one-shot's wire loads dropped) stopped at 0.15 ns and so lost its row's value. Every deck is back at 0.1 ns. Only the model bench's whole-circuit run, which reruns within its own session and prints that it did, keeps 0.15 ns.
4. The reset bench filled int with 225 pump pulses and spent two thirds of its points on their edges. One long pump pulse now fills it, on for 1.05 µs to reach full scale and for 1.3 µs to go past it, and the run takes 48 CPU-seconds in place of about 280. The reset row moved from 0.0066 to 0.0070 step at ss_cold.
5. The trim and model benches' block runs carried the zero-height late pump pulses of the checks, whose corners still cut the step. The late pulses now lie 1 ms on while they are off, and a block run at tt takes 1,100 time points in place of 1,204.

A clean-clone CI run of commit 16f2f2f with an empty HOME, every deck at 0.1 ns and the quench and both shifters drawn, took 197 CPU-minutes in 40 minutes on 8 cores and ended SIGNOFF PASS in all five configurations, against 229 CPU-minutes and 42 minutes before this attempt. A second clean-clone run of commit dc0c1db, which differs only in the late pulses and in shared layout helpers, took 236 CPU-minutes in 44 minutes, so CPU-minutes on this machine swing by a fifth from run to run. Its full-scale run took 25.3 minutes and the trim bench's 33 runs 59.7 core-minutes. A run of commit 2b8980e with the 0.15 ns caps and another job's simulations beside it took 195 CPU-minutes in 44 minutes. Since signoff starts a bench's runs in the order of the rows, and the locked rows of trim, staircase, step_raw and burst come before the full-scale row, the full-scale run starts about 9 minutes into the sign-off and sets the wall time.

**Direct Newton stopped on a false operating point.** With the clock above, one mismatch sample of the gate profile at tt counted no photon of its opening sweep, because the SPAD never quenched: the transient started with the quench gate iq at 4.18 V, above vdd, and the anode stopped at 2.5 V. At the decks' relative tolerance of 1e-2, direct Newton had taken a point where successive iterates moved by under 1 % as converged, though it solves nothing. At 1e-3, or reached by gmin stepping, the same deck starts with iq at 1.24 V and counts all 34 photons. The decks at 1e-2 now reach their operating point by gmin stepping (`.option noopiter`).

**Runs found no operating point now and then.** In two clean-clone CI runs, four runs of about 250 stopped at t = 0 with every node NaN after direct Newton, gmin stepping and source stepping had failed: two trim dies and the model bench at ss_cold, and the power bench at tt. The same power deck found its point with 500 Newton iterations or with a shunt of 1e13 or 1e15 Ohm on every node, and not with 1e14 Ohm, so the failure hangs on rounding rather than on the circuit. The trim and model sessions now run such a run once more with a 1e15 Ohm shunt, and the power deck always has it. Both move the figures by less than their printed digits.

## Power

**The power row was missed at 43.0 µW.** The photon path drew about 346 fC per photon and the gate path about 279 fC per gate, against a budget of 9 µW for both. A delay inverter on the slow sense node, a pulse timer built from starved inverters, and 6 µm shifter pull-downs cost most of it. The sense node drives the clock inverter directly, the pulse timer is a current source that ramps the clear node, devices off the timed paths are at minimum width, and the shifter pull-downs are 3.5 µm, which still sink 3.8 times their load at ss, 0 C, 3.6 V with 1.08 V. The power bench gives 35.9 µW at tt.

**A slower sense edge cost more than it saved.** Cutting the sense limit while the delay inverter was still there raised the charge per photon, because the slow rise added crowbar current in both inverters on the sense node. Removing the delay inverter fixed it.

**The dead time grew over a train of photons.** The sense and ramp devices kicked their 31 nA bias diode by up to 95 mV at each photon, and the diode recovers from a rise far slower than from a fall, so its level crept up by 22 mV over three pairs of photons and the retrigger sweep counted no second photon. A 0.5 pF capacitor to vdd holds the bias within 0.1 mV.

**The power bench could not tell the branches apart.** ngspice's `.probe` meters only the instances at a deck's top level, and the macro sits two levels down in the rig, while `option savecurrents` gives no currents for the kit's OSDI transistors. The power bench now includes a copy of the top level whose blocks take their supplies through one 0 V meter per branch and rail. scripts/meter_supplies.py writes it from circuits/havlic.sp (`make metered`) and stops on any block that takes a supply but belongs to no branch, so the copy can't drift from the macro. The deck prints each branch from the same transient and fails when the branches miss the rails' total by more than 0.05 µW. They miss it by under 1e-5 µW. The core's reference diode draws the iref pin's current from vdd, which the deck books under bias, as the budget does. The static branch (reset, read select and trim shifters, deselected column buffer) comes out at −0.007 µW, so a failed measure is caught by a start value of 1 A and not by its sign.

**The branches stood at 39.75 µW, 5.75 µW over the 34 µW budget.** The power bench at tt, before and after the repairs below, gives:

| Branch (µW) | Before | After |
|---|---|---|
| Bias on vdd, with the iref pin's current | 10.16 | 5.33 |
| Photon path, the whole one-shot with its gate stage and ls_down | 9.09 | 10.50 |
| Gate path, the gate's shifter | 3.97 | 3.97 |
| Pump, the core without iref and the pump's shifter | 5.79 | 5.79 |
| Prescaler on vddl | 10.75 | 6.58 |
| Static shifters and the deselected buffer | −0.01 | −0.01 |
| Sum | 39.75 | 32.16 |

The one-shot holds the gate's set-reset stage too, so its share of the gate path sits in the photon branch. A copy of the deck with a meter on every stage of the one-shot and every cell of the prescaler, run once outside the project, split the 9.09 µW of the photon branch into 2.16 µW for the gate stage, 2.14 µW for the pulse latch, 1.60 µW for the sense stage, 1.30 µW for the gate memory, 1.19 µW for the sampler clock and 0.41 µW for the sampler, and the 10.75 µW of the prescaler into 6.03 µW for the three synchroniser flip-flops, 2.81 µW for the clock's input buffer and 1.41 µW for the counter.

**The reset level's copy drew 3.3 µW between resets.** Its ten units ran 1.0 µA into the rppd load all the time, and only a reset uses vrst. The bias block now takes rst_h through a new port, and the copy runs only while rst is high.

**A copy switched at its load's foot made the buffer's reading creep after each reset.** The first cut opened the load's foot while rst was low, so the copy lifted vrst to vdd and fell from saturation to no drain voltage. Its gate charge moved vbp by 0.8 mV at tt, vbp took a microsecond to return, and the column buffer's bias with it, so out crept 0.5 mV after the reset's release. The model bench stopped, because out moved 0.145 mV in the 60 ns before its first read, against 0.05 mV. Lifting vrst with its own switch and cutting the copy's gate off vbp first still left 0.44 mV on vbp while vrst swung 3.1 V. The copy's gate now leaves vbp through a minimum pass switch before a second switch lifts it to vdd, one inverter later, and vrst falls through its load to 0 V. vbp then moves 0.3 mV, about the charge of the pass switch's channel, and out moves 0.03 mV in that 60 ns window at tt, against 0.01 mV with the copy always on (counter rig, outside the project). The core's reset switch sees 0 V on both gate and source while rst is low, in place of −0.2 V of gate-source voltage, and the droop row gives 0.19 mV at ff_hot, 70 C, against 0.20 mV before. The reset row gives 0.0067 step at ss_cold, as before, and the reset level at tt is 0.2066 V, as before (noise bench's operating point).

**The synchroniser's clock drew 8.8 µW at 100 MHz.** Its three flip-flops and the clock's input buffer took most of the prescaler's share, although the synchroniser moves only when the count's top bit changes. The RTL gives the three flip-flops a synchronous enable, high while any stage differs from the one before it, so it changes no cycle of the logic. The gate-level view's synthesis turns the enable into the kit's clock gate (Yosys `clockgate`, naming sg13g2_lgcp_1, which the kit's Liberty marks dont_use), and the prescaler's share fell by 4.2 µW. The enable rises from the count's top bit, which is not in clk's domain. A late or runt gated edge that this causes can only reach sync_first, the synchroniser's first stage, and flip-flops whose input already equals their state. The stock flow synthesises the RTL on its own and keeps the enable as a multiplexer.

**The quench and sense copies drew more current than their diodes need.** The quench diode is half as wide (0.3u/20u), so half the current, 0.25 µA from five stacked pairs of units, sets the same gate voltage. The sense diode is 2.5 times as long (0.5u/10u), so 0.1 µA from two stacked pairs gives bias_p its 31 nA as before. Together they save 1.3 µW. With both changes and the timing capacitor the dead time fell from 11.24 to 10.62 ns at tt, because neither copy scales its current exactly.

## Layout

**The kit's deck refused the ties of the switch row.** It grows a buried layer under every n-well wider than 3 µm, and with the well edge 0.24 µm past an ntap1 the grown layer and the tie's own buried layer left slivers under 1 µm (NBL.a), with too little well and thick oxide around the tie (NW.e1, TGO.a). The wells and the thick oxide reach 1.3 µm past each tie.

**The cascode and its neighbours sat 25 µm from a well tie.** LU.a allows 20 µm. The switch row's well has a tie at each end.

**The quench's reference diode is too long for one substrate tie.** Its 20 µm gate puts the far end of its active area 21.3 µm from the tie beside the sources, and LU.b allows 20 µm. A second tie lies under that end and reaches vss through a via stack in the margin of the capacitor's Metal5 plate, so every part of both devices lies within about 9 µm of a tie. The tie lies inside the cell's outline, and the extracted quench gives a dead time of 10.65 ns at tt (`signoff run signoff/havlic_quench.toml`).

**Neighbouring tracks coupled the pump's switched nodes into its bias.** With every net on a 0.46 µm pitch, source coupled 45 fF into vbp, and adjacent trim groups 20 to 31 fF into each other, while an unselected group follows source over the full supply. A vdd shield now separates every line that swings the full supply from vbp, iref, park, vcas and int, and drain and the groups keep wide gaps. source and anti couple 11 fF and 14 fF into vbp, with opposite swings, and no two groups more than 6 fF.

**The extracted pump delivered no charge.** The cascode's source node (drain) climbs from its park level to the running level at every pulse, so each femtofarad on it or on a selected group costs about 1.6 % of the step at tt (20 fF added to the schematic's drain take the step at code 8 from 15.0 to 10.1 mV). Full-width tracks to a trunk field beside the integrator, shielded on both sides, gave drain 115 fF and group3 86 fF, and a step of 0 mV. Spines over the array's centre, the switch row centred under them and wide unshielded gaps bring drain to 45 fF and group3 to 26 fF. The step at code 8 is then 10.2, 10.8 and 9.1 mV at tt, ss_cold and ff_hot, against 16.0, 13.7 and 18.3 mV on the schematic, which the trim range can't make up. It needed a pump whose drain node holds its level.

**The extracted trim is not monotonic.** `make trim_sweep` runs all 16 codes at 27 C and nominal supply on the extracted core of the drawn design. At tt the step climbs from 7.8 mV at code 0 to 11.4 mV at code 10 and falls to 2.5 mV at code 15, with ss_cold and ff_hot shifted by about 2 mV either way (doc/trim.png). Each selected group adds its drain's wiring to the charge that every pulse loses, so the heavier codes lose more than their units add. No code reaches 13.5 mV at any corner.

**Turning the cascode off by its gate did not close the extracted trim either.** A second attempt parked drain close to its running level and turned the cascode off by its gate, through a small inverter from the source node, with MOS capacitors holding vcas and the park level, binary trim groups of 1, 2, 4 and 8 units, a main branch of 22 and the array shrunk to 15 by 5 units. That removed the drain-swing loss, but the source node couples 4.3 fF into drain, and an unselected group follows the source node and couples into drain and the selected groups. Each coupled charge lifts drain at the start of a pulse and the cascode passes it into int, which adds 4 to 5 mV to every step and code-dependent offsets of up to 2 mV, so the extracted trim was not monotonic. That design is not in the core that the project signs off. The next attempt should switch each trim group at its source side, so an unselected group no longer swings beside drain, and draw the switch row away from the source node's wiring.

| Step at trim code (mV), second attempt | 0 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|
| Schematic, tt | 10.7 | 12.9 | 15.2 | 17.5 | 19.3 |
| Extracted, tt | 17.1 | 19.6 | 19.1 | 19.9 | 19.1 |
| Extracted, ss_cold | 14.1 | 16.7 | 16.6 | 17.7 | 17.5 |
| Extracted, ff_hot | 19.5 | 22.1 | 21.2 | 21.7 | 20.1 |

**The third design switches each trim group at its sources, and its extracted trim holds.** drain holds its running level between pulses, parked there by a replica at the cascode's current density (0.36u/1u carrying a 0.9u/1u feed's 0.3 µA), and the cascode is turned off by its gate, which sits on vcas while the pump runs and on vdd between pulses. Each trim group's sources join the source node through a transmission gate when selected and sit at ground otherwise, so nothing that swings shares drain's wiring. The groups are 2, 4, 8 and 16 units over a main branch of 29. On the extracted core at 27 C and nominal supply the step climbs monotonically from 11.4 to 18.6 mV at tt, 10.0 to 15.9 mV at ss_cold and 12.9 to 21.5 mV at ff_hot, 0.30 to 0.67 mV a code (`make trim_sweep`, doc/trim.png). The notes below are the failures met on the way.

**With a PMOS alone, a group's sources stayed near 1 V.** A PMOS can't pull its far side below its threshold, so a selected group's sources decayed slowly from about 1 V between pulses and the first pulse after a pause came out a millivolt short. An NMOS beside each select empties the group with the source node.

**The source node's edges hung on the trim code.** The shifter's rising output is slow, and with the pump switch on it the source node rose over 1.5 ns, later as more groups loaded it, so code 15 gave less than code 12. Three inverters on the core's own rail now drive a 16 µm pump switch and a 2 µm pull-down.

**A group lost its charge when its sources lagged the source node.** The units sit in weak inversion, so a group whose sources reach the source node's level 0.3 ns late loses much of that time's current. 15 fF on a group's sources took away code 1's whole step. The selects are 1, 2, 4 and 8 µm wide.

**The vbp kick compressed the trim.** The units' gate charge kicks vbp at each edge, and the kick grows with the number of selected units, so the upper codes gave less. A 1.6 pF capacitor over the unit array holds vbp. The dummy array that swung against the source node went, because it cost the power row more than it saved.

**vcas climbed 80 mV in each pulse.** The cascode's gate takes its charge from vcas when it falls to it, and the bias block's diodes restore vcas over about 200 ns, so the step fell by a fifth. A 1 pF capacitor over the switch row's channel holds vcas.

**The extracted source node coupled 6.8 fF into vbp.** Each unit's gate contact sat beside its source stub, and vbp rose 34 mV during the pulse, which took away most of the upper groups' charge. The units' gates are contacted on their drain side, where nothing swings, and the coupling is 0.8 fF.

**Long driver tracks delayed the extracted pulse by 4 ns.** The inverters' NMOS and PMOS halves sat 30 µm apart, and their parallel tracks put 15 fF of Miller load on the shifter's slow rising edge. The halves now sit on either side of the well's edge, and each driver node is shielded from the next.

**The first pulse after a pause came out 1.5 mV larger on the extracted core.** At the pulse's end the falling driver node pulled the cascode's gate 0.2 V below vcas through the NMOS pass, the cascode drained drain 0.2 V into int, and a feed of one unit took 100 ns to restore drain. The pass is a PMOS alone, whose gate rises at the end and lifts the cascode's gate, and the park feed carries 0.3 µA. Three pulses 100 ns apart then give 11.05, 10.78 and 10.82 mV at code 0 on the drawn core at tt. A 0.5 µA feed left no difference at all but cost the power row 0.7 µW.

**The drawn pump cost the power row 8.6 µW.** The power bench gave 43.9 µW at tt against 40 µW, and a pump pulse drew 2.1 pC from vdd on the extracted core against 0.55 pC on the schematic. Most of it charged wiring: the 16 µm pump switch's eight fingers and its gate track, the dummy units on that gate, and the source node and the selected groups swinging the full 3.3 V. The switch is 8 µm, the dummy units are gone, and a PMOS in the pull-down path stops the source node's fall at about 1.2 V, where the units are already off. Each pulse then draws 1.2 pC, and the park feed carries 0.3 µA instead of 0.5 µA. The power bench gives 39.8 µW at tt, 0.2 µW inside the row. The pulse charge and the feed alone would give 39.5 µW, and the difference was not traced.

**The park switch was too weak once the source node rested at 1.2 V.** Its gate was the source node, so between pulses it had only 1.4 V of drive, drain recovered slowly and the step fell by 1 mV. The switch's gate is the driver's middle node, which rests at ground.

**The column buffer's reading crept 0.3 mV after a train of pulses.** vbp's hold capacitor recovers from the pulses' kick over a few hundred nanoseconds, and the buffer's bias comes from vbp. The trim and model benches read out 500 ns after the last pulse, where it moves less than 0.05 mV in 60 ns.

**The extracted netlist was too slow for the whole-circuit benches.** Magic writes every unit as its own instance, 158 devices against the schematic's 45. `make extracted` merges the units that share all four nets into one instance with m = N and drops the ring's shorted dummies (scripts/merge_units.py), and signoff/havlic.toml simulates that netlist, which keeps all of Magic's capacitance.

**The droop row on the core alone was judged on the schematic.** signoff takes a row as met only on the schematic while its bench holds a listed cell with no layout, and the bias block and the level shifters have none. The core's own configuration lists the core alone, and the droop deck brings the bias block and the shifters in as schematics, so the row is judged on the extracted core with its neighbours as part of the bench.

**The up shifter's two outputs carried unequal wire.** The first extraction gave out 0.17 fF more to vss than outb, because the vdd well stopped at the lower crossing track and out's Metal1 ran 1 µm longer. The well now runs up under both crossing tracks and the vdd rail, and both nets rise to the upper track on Metal1 of the same length. The upper Metal2 track still carries about 0.09 fF more, and outb, the earlier edge, takes it, which brought the extracted difference between the falling delays from 28 to 25 ps at ss_cold with 3.6 V and 1.08 V.

**The down shifter's pins sat on Metal1 that only the tie cells held.** The kit's deck flagged two Pin.e errors, since the vddl and vss pin shapes lay over metal inside the tie PCells. The script now draws Metal1 in the top cell under every pin.

**The one-shot's first extraction gave a dead time of 14.7 ns.** sensed took 1.6 fF from the anode and 1.2 fF from snap, and each femtofarad on sensed adds about 1 ns. Empty tracks beside sensed and clear, series nodes joined by Metal1 bars inside the rows, one anode column shared by the sense device and xholdp2, and a direct bias_p riser brought it to 11.7 to 11.9 ns. The schematic gives 10.7 to 10.9 ns.

**The one-shot's schematic wire loads failed LVS.** The ideal capacitors on clock, clock_b and gate_h have no drawn counterpart, so the schematic dropped them once the extraction carried the cell's wiring. Without them the schematic's opening decision at ff_hot moved from −0.168 to −0.130 ns.

**The first one-shot layout moved the gate decisions early and cost 7 µW.** On its extraction (68 fF of wiring in 36.0 × 23.7 µm), the anode path is slower than the gate path: the opening decision lies at −0.280 ns at tt, −0.075 ns at ss_cold and −0.379 ns at ff_hot, against −0.083, +0.078 and −0.130 ns on the schematic without wire loads, and the closing decision 0.1 to 0.15 ns earlier than on the schematic. snap carries 3.1 fF and clock_b 5.0 fF, and each femtofarad on snap moves the ff_hot opening decision by about 0.13 ns. The power bench at tt gives 40.8 µW with this one-shot drawn as well, against 33.6 µW with only the quench and the shifters drawn: the photon branch rises from 10.6 to 16.0 µW, about 50 fF more switched at each photon, and the gate branch from 4.6 to 6.3 µW. A second layout puts the NMOS and PMOS of the timed stages (close stage, gate inverter, sampler, clock inverters, snap and sense stages) face to face across a 1.4 µm gap that holds no track, with their shared nets on Metal1 in the gap, xholdp1 beside the clock_b inverter so snap stays clear of sensed, and clock_b on Metal3 straight to xsetp2. snap falls to 1.12 fF, clock_b to 2.61 fF, gate_hb to 1.10 fF and the cell to 59.1 fF. Every gate decision then lies within one 50 ps sweep step of the schematic's, the dead time at 10.2 to 11.7 ns over mismatch, and the closing decision on a slow die at 0 C with 3.6 V and 1.08 V at 0.273 to 0.326 ns, 0.05 ns later than on the schematic, most of it from gate_t's 12 µm run to the gate memory's NOR (3.9 fF). The power row with it reads 37.6 µW at tt, the photon branch 13.65 µW and the gate branch 5.48 µW, still over the 34 µW budget row. The macro therefore keeps the schematic one-shot, with its estimated wire loads, until a layout meets the gate rows and the power budget (`signoff sim signoff/havlic.toml power` and `gate_profile` with the one-shot's layout listed as a drawn cell). Both layouts stay on the branch draw_oneshot.

## Crossed corners

**The column bench found no operating point at ff, 0 C, 3.6 V with 1.32 V.** Gmin stepping, source stepping and the transient operating point all failed. The bench's core, there only to set vbp, holds its reset off, so its integrator floats with nothing but sub-picoampere leakage to define it, and at ff, 0 C ngspice cannot resolve that node. The same deck converges with the core's reset held on (0.00006 step), with 1 TΩ from that integrator to ground (0.00005 step) or with gmin at 1e-15, so the buffer works there. The fix is in the column bench, which should hold that core in reset. Until then column_shared has no figure at this crossing.

**The trim search picked its code at the corner's temperature.** The session sets `option temp=27` before each `reset`, and `reset` restores the deck's own temperature, so every run of the session ran at the corner's temperature. At ss, 70 C the search chose code 12 instead of 11, and at ff, 70 C with 3.0 V and 1.08 V code 4 instead of 3. Setting the temperature after each reset fixes it. With that order the steps at those crossings are 14.61 and 14.52 mV, and at the locked ss_cold and ff_hot 15.41 and 14.33 mV, all inside the limit.

## Column buffer

**A read moved int for good.** The follower's source sat on the column line, which floats between reads. Its 20u × 0.5u gate holds about 48 fF of channel against that source, so a read that pulled the line from vdd down to int's level took that channel's charge off int, and it stayed off. On the former buffer at tt the read bench gave −3.80 steps after a read from a line preset to vdd, −2.38 from 2.4 V and +0.59 from 0 V, which is the 57 mV of the second design review's finding D11. The follower now drives the line through a transmission gate, and between reads its source is parked on vdd with the drain switch open. Each read ends with the follower's terminals where they began, so int comes back to its level, within 0.0003 step at every corner.

**A read select edge kicked vbp.** The 50 bias units hung on vbp through a select pair that closed before it opened, because the shifter's rising output lags its falling one. On the former buffer at tt the read bench gave pumps 0.115 to 0.155 step short within 100 ns after a rising edge, and up to 0.055 step short near a falling edge. The buffer now biases itself from a branch of its own. Four units on vbp feed an NMOS diode through a drain switch, and a tenfold copy sets the PMOS diode that the 50 bias units mirror, so vbp sees only the feed's drain move. The feed switch and the park on nbias each open on a falling shifter output and close on a rising one, so they break before they make at both edges. The bench gives at most 0.0071 step at every corner.

**A single feed unit made the buffer five times noisier.** One 0.1 µA unit copied 50 times raised the buffer's part of the noise row from 0.085 to 0.45 mV at tt, 1.08 mV in all. Four units bring it to 0.27 mV, 1.01 mV in all, and move the pumps near an edge by at most 0.0055 step at tt instead of 0.0038.

**A source parked at ground would bend the count.** With source, drain and well at ground the gate sits in depletion, and its capacitance climbs from 24 fF at 0.2 V to 47 fF at 1.9 V. Charge counted while deselected then reads 0.18 to 0.20 step off a straight line over the swing (a gate ramp on the lone follower at each corner). Parked on vdd the channel stays inverted at 45 to 50 fF, and the count bends by at most 0.011 step. The price is 48 fF from int to vdd between reads, so a change of vdd between reset and read moves the reading by 2.3 % of that change.

**int sits lower while a read lasts.** When the source leaves vdd, the inverted channel's charge leaves the gate, so int lies 57 mV lower near the reset level at tt and 14 to 39 mV lower at full scale over the corners. It returns when rdsel falls. out follows int as before, and the model's buffer shift, out minus int, is taken during a read. A reset released while rdsel is low therefore reads about 57 mV lower at tt than one released while rdsel is high, and the zero that you read after each reset takes that up.

**A read from an empty line takes up to 1 µs.** The line switch shares the line with the follower's source, and from 0 V the 5 µA bias charges the 2 pF line at 2.5 V/µs. With int held at 1.72 V by an initial condition on the counter rig, a read from a line at 0 V settles within 0.05 step 0.90 µs after rdsel rises at ss_cold, 0.74 µs at tt and 0.59 µs at ff_hot, and a read from a line at vdd within 180 ns. Allow 1 µs before you read.
