Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
specification and the plan. Each row below is a failing case they showed, with its fix and the
run that covers it. The rows from R1 to R15 come from the first review, the rows C1 and C2 from a
second one, the rows from C3 to C8 from the crossed corners and a review of the benches, and
the rows from C9 on from a review of the redrawn counter core. The rows D1 to D11 come from a
review of the landed macro, with whole-circuit cases run at that review and kept apart from the
project, and the row G5 from the review of the gate generator's plan, whose CPU budget binds the
benches that exist today. The rows from F1 on come from the sign-off runs of the drawn front-end
cells, each on its own configuration. Bench names are those of ``signoff/havlic.toml`` unless a
row names another configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A photon 0.5 ns before the gate opens keeps the anode high through the dead time, and a
       one-shot merely enabled by the gate fires when the gate rises.
     - serious
     - The sensed anode edge clocks a flip-flop on vdd that samples gate_h. The flip-flop starts
       the one-shot and the one-shot's delayed node clears it.
     - gating (gate_edges), gate_profile
   * - R2
     - A 1 µA iref source with 10 MΩ in parallel, at a pin near vdd − 0.9 V, moves every bias by
       24 % and empties the trim range at ff.
     - serious
     - iref is the total pin current, 1.0 µA at nominal supply, from a cascoded sink of at least
       1 GΩ, which the benches model and the datasheet requires.
     - trim at ss_cold and ff_hot, iref_ua printed by every bench that holds the core
   * - R3
     - A pump switch between the cascode and int dumps a charge that depends on int, up to 1.9
       steps of INL.
     - serious
     - The switch acts above the cascode, so int sees only a saturated cascode drain.
     - staircase (inl, first_mean_mv against last_mean_mv)
   * - R4
     - A deselected follower with only its bias off pulls a shared column line down.
     - serious
     - An NMOS switch in the follower's drain, driven by rdsel_h, opens its current path.
     - column
   * - R5
     - A 2 µs reset from full scale through about 200 kΩ leaves int up to 3 steps high at
       ss_cold, worse with a decoupling capacitor on vrst.
     - serious
     - No decoupling capacitor on vrst, at most 200 kΩ in rppd, and a minimum reset of 5 µs.
     - reset
   * - R6
     - A photon at the end of the dead time leaves a runt trigger, and a runt clock can update
       some counter bits and not others.
     - serious
     - The pulse comes from the bistable element of R1, so a short trigger gives a whole pulse
       or none.
     - retrigger
   * - R7
     - 80, 800 and 64 are multiples of eight, so added counts stay hidden, and "steps" was
       undefined.
     - serious
     - steps is the sum of the staircase's rises, each rounded to whole 15 mV steps, plus
       residue / 8. Each gating test photon follows seven counted ones and the residue is read.
     - burst, fullscale, gating, tests of the staircase code
   * - R8
     - One level shifter output cannot hold the gate edges at ss_cold, since its rising edge lags
       its falling edge by up to 2.2 ns.
     - serious
     - gate_h is set by the falling edge of the shifter's complement output and cleared by the
       falling edge of its true output, so both gate edges pass one NMOS pull-down.
     - gating, gate_profile, frontend
   * - R9
     - The power budget left out the sense inverter's crowbar current and the gate's switching.
     - serious
     - The sense stage is current-limited, the bias is budgeted branch by branch, and the power
       run uses 3.9 ns gates at 10 MHz with one photon in each.
     - power
   * - R10
     - A step completes up to 45 ns after its photon, and a clock that stops with pump high
       leaves the pump on.
     - minor
     - The datasheet gives 45 ns and requires clk to run whenever rst is low.
     - datasheet
   * - R11
     - The mismatch row checked only the code search, since tt trims and checks at the same
       conditions.
     - minor
     - step_trimmed_mismatch runs 10 samples at all three corners, each trimmed at 27 C and
       nominal supply.
     - trim with samples
   * - R12
     - The buffer's bias PMOS keeps only 0.13 V at ss_cold with full scale on int.
     - minor
     - vrst in rppd, the follower at no more than 0.08 V overdrive, headroom booked at the
       highest int the rows allow.
     - staircase at ss_cold
   * - R13
     - Trim quantisation is 2.2 % at the low codes.
     - minor
     - The step budget books half an LSB at code 0.
     - trim
   * - R14
     - The droop allowance is 135 pA at ff_hot, where the MIM is 1.8 pF.
     - minor
     - The budget quotes the allowance there.
     - droop
   * - R15
     - The CPU table did not add up and left out the planted faults and the core's own
       configuration.
     - minor
     - The table was redone, about 150 CPU minutes.
     - CI run time
   * - C1
     - Every corner keeps vdd/vddl near 2.75, yet a slow die at 0 C with vdd 3.6 V and vddl
       1.08 V meets PMOS loads a third stronger, so a shifter sized at ss_cold may not flip.
     - serious
     - havlic_ls_up is sized at ss, 0 C, 3.6 V with 1.08 V, and counting and gating run at both
       skewed supply pairs.
     - burst_skew_slow, gating_skew_slow, burst_skew_fast, gating_skew_fast
   * - C2
     - The droop row had only a maximum, so a droop that raises int passes, and opposite
       leakages cancel at full scale while near the reset level the pump's leakage alone lifts
       int.
     - serious
     - droop_mv is the largest absolute change of int over the 100 µs hold from two starting
       levels, just above reset and at full scale.
     - droop
   * - C3
     - The column bench's second core, there only to set vbp, held its reset off, so its
       integrator floated and no operating point was found on a fast die at 0 C with 3.6 V and
       1.32 V.
     - minor
     - The bench holds that core in reset.
     - column_shared_fast_cold
   * - C4
     - The trim search set its temperature before each reset, which restores the deck's own, so
       every code was picked at the corner's temperature and the step after trim hid the
       temperature drift between 27 C and the corner.
     - serious
     - The search set the temperature after each reset, and the trim bench that replaced it does
       the same in its block runs and its check.
     - trim (step_trimmed, step_trimmed_mismatch)
   * - C5
     - The droop bench set vcas and vrst from ideal sources at their tt values, so no corner held
       its own bias levels.
     - minor
     - The bench takes both from havlic_bias.
     - droop, in both configurations
   * - C6
     - The counter decks each wrote out their own rig and loaded the column line with an ideal
       capacitor, while the whole-circuit rig used the kit's.
     - minor
     - One counter rig in the bench library serves step_raw, staircase, reset, droop and the
       trim and model benches' block runs, with the kit's capacitor on the column line. One
       first pass in the bench library times the gate driver and the photon for gating,
       gate_profile and retrigger.
     - step_raw, staircase, reset, droop, trim, gating, gate_profile, retrigger
   * - C7
     - The gate decision, the dead time and the photon pulse depend on matched paths, and no
       mismatch run judged them.
     - serious
     - Fixed-seed mismatch rows of 10 samples at every corner: dead time, pulse and both gate
       edges. Both gate edges also run 10 samples at each of the two skewed supply pairs, where
       the gate's shifter is slowest and fastest.
     - dead_time_mismatch, photon_pulse_mismatch, gate_open_edge_mismatch,
       gate_close_edge_mismatch, gate_open_edge_mismatch_skew_slow,
       gate_close_edge_mismatch_skew_slow, gate_open_edge_mismatch_skew_fast,
       gate_close_edge_mismatch_skew_fast
   * - C8
     - ``make demo`` wrote its plot over the committed staircase picture.
     - minor
     - The demo writes under build/.
     - make demo
   * - C9
     - int resets through vrst's 205 kΩ and the switch's 20 kΩ with a time constant of about
       450 ns, so a 1 µs reset leaves a full frame about 11 steps high.
     - minor
     - No change. The datasheet and every bench reset for at least 5 µs, where a reset from full
       scale ends within 0.01 step of one from empty.
     - reset (reset_full_scale)
   * - C10
     - The park replica runs at a fixed current, so drain's running level sits up to 13 mV below
       the park level at code 0 and up to 68 mV above it at code 15. The top codes lose about
       1.9 mV, and a slow die at minus three sigma of mismatch would top out near 13.7 mV when hot
       at low supply.
     - minor
     - One more main unit raises every code by about 0.3 mV. A replica feed switched with the
       trim bits, which would track the code, is not built.
     - trim (step_trimmed_mismatch), make trim_sweep
   * - C11
     - The design notes' power arithmetic, 2.1 pC down to 1.2 pC a pulse, gives 40.2 µW, not the
       39.8 µW they report.
     - minor
     - The notes now count the park feed's cut from 0.5 to 0.3 µA too, and say that the pulse
       charge and the feed alone would give 39.5 µW against the bench's 39.8 µW, a difference
       not traced.
     - power
   * - D1
     - The trimmed step drifts by −8.5 % from 27 C and 3.3 V to 70 C, 3.0 V and 1.08 V on a fast
       die and by +7.9 % at 0 C, 3.6 V and 1.32 V on a slow one, because the pump pulse starts on
       the pump shifter's slow rising edge. Twenty dies of another seed landed at 13.55 to
       16.30 mV at those two crossings, and one needed the last code.
     - serious
     - A pump latch between the shifter and the core sets on the fall of pump_hb and clears on the
       fall of pump_h, so both ends of the pulse follow a pull-down and the switch is on for the
       clk period at every corner. The main branch went from 29 to 15 units to bring the codes
       back to the middle of the range.
     - trim (step_trimmed_mismatch_cold_high, step_trimmed_mismatch_hot_low,
       step_trimmed_mismatch), ``make crossings``
   * - D2
     - The power row stood at 39.75 µW of 40 µW, and the drawn front end's wiring and timing
       capacitor add 1.7 to 3 µW.
     - serious
     - The reset level's branch runs only while rst is high, the quench and sense copies draw half
       and two fifths of their current, and the prescaler's synchroniser has its clock gated while
       idle. The power bench prints each branch of the budget from its one transient.
     - power (power, power_budget), with each branch's share printed
   * - D3
     - The photon pulse hangs on about 1.1 fF at the one-shot's ramp node, so under 1 fF of wiring
       breaks the 4 ns row.
     - serious
     - A 25 fF cap_cmim on clear, ramped by a starved source scaled to match. 3 fF on every inner
       node still moves the pulse by 0.72 ns at ss_cold and 0.41 ns at ff_hot, against a goal of
       0.3 ns, and the pulse latch's own nodes take half of it.
     - pulse (photon_pulse, photon_pulse_mismatch), ``make oneshot_wiring``
   * - D4
     - The buffer's bias select pair conducts together for 1 to 2 ns at each read select edge and
       dumps the bias units' gate charge onto vbp, so a pump within a few hundred ns of the edge
       comes out 0.15 to 0.4 step short.
     - serious
     - The buffer takes its bias from a branch of its own, fed from vbp through a switch that
       opens on a leading shifter output and closes on a lagging one, so it breaks before it
       makes.
     - read (read_pump_change)
   * - D5
     - The trim procedure injects exactly 64 photons, which a tester cannot do. Under light the
       count is Poisson, ±12.5 % at a mean of 64, and photons inside the dead time are lost.
     - serious
     - The procedure counts eight falling edges of residue[2] with the gate open under light and
       then closes the gate, so the rise is eight steps whatever the light.
     - trim (the procedure on the model under seeded Poisson light)
   * - D6
     - With vdd up and vddl absent the shifters latch at random, so the pump can run and several
       macros can drive one column line.
     - minor
     - The datasheet requires a reset after both supplies and iref are up, and the pump latch
       clears in reset.
     - datasheet (power-up)
   * - D7
     - The sampler floats while the anode stays above the sense threshold, for microseconds under
       light that paralyses the quench.
     - minor
     - No change. Held for 10 µs on a fast die at 70 C, sample_b fell 0.17 V, short of the PMOS
       threshold below vdd where the latch would set, and neither the sampler nor the latch fired.
     - ``make sampler_leakage``
   * - D8
     - The prescaler's constraints clock fire at 25 ns, but the front end re-arms after the dead
       time.
     - minor
     - fire is clocked at 7 ns, the shortest dead time that the dead-time row allows.
     - flow (flow_setup_slack, flow_hold_slack)
   * - D9
     - rst falls asynchronously to fire, so a photon at the release may be counted or not.
     - minor
     - The datasheet states it.
     - datasheet (reset)
   * - D10
     - The datasheet gives no limit on the SPAD's capacitance and series resistance, while the dead
       time and the closing decision depend on both.
     - minor
     - The integration table gives the dead time and both gate decisions for 100 to 200 fF and
       0.5 to 5 kΩ at ss_cold and ff_hot.
     - ``make spad_sweep``
   * - D11
     - A read moves int by the line's swing through the follower's gate, for good: after 1.7 µs
       deselected the line leaked to 3.29 V, and the first read took int down 57 mV, 3.8 steps.
     - serious
     - The follower drives the line through a transmission gate, and between reads its source is
       parked on vdd with its drain switch open, so every read ends with the follower's terminals
       where they started.
     - read (read_int_change)
   * - G5
     - CI used 132 to 182 CPU-minutes of its 150, and the full-scale bench came within three
       minutes of its 30-minute time-out, before any of the generator's benches.
     - serious
     - The counter rig runs at a relative tolerance of 3e-4 and the counting and gate-edge decks
       at 1e-2, and each slow and fast die is checked at the crossed supplies in its own trim
       session. The benches' clock is a smooth wave, whose edges cost no breakpoints, the burst
       and full-scale decks keep trtol at 7, the decks at 1e-2 reach their operating point by gmin
       stepping, and the reset bench fills int with one long pump pulse. Forced time points and
       caps longer than 0.1 ns did not hold. On this machine CI took 197 CPU-minutes in 40
       minutes and the full-scale run 25.3 minutes, which the pending list carries.
     - the CI run named in the README
   * - F1
     - The down shifter's two edges differ by 0.29 to 0.64 ns: its PMOS pull-up sees only vddl of
       gate drive and rises fire in 0.30 to 0.67 ns, while the NMOS drops it in 0.01 to 0.03 ns.
       Every nanosecond of that difference comes off the photon pulse at the prescaler input.
     - minor
     - No change. The difference is in the schematic too, and the photon pulse rows are judged
       at the prescaler input, where it is already counted. The drawn cell adds about 0.01 ns.
     - ``signoff/havlic_ls_down.toml`` (ls_down_delay), pulse (photon_pulse_mismatch)
   * - F2
     - The up shifter's true output, which passes the input inverter, falls 16 to 32 ps after
       its complement, so the closing edge of the gate trails the opening edge by that much.
     - minor
     - No change. The delay is in the schematic too, and the gate rows judge both decisions
       against the gate pin. The up shifter's own row bounds only the later edge.
     - ``signoff/havlic_ls_up.toml`` (ls_up_delay), gate_profile
   * - F3
     - The quench's anode strap, 3 µm of Metal1, is sized at 1 µm a milliampere for the 3 mA
       avalanche peak. The kit's current-density table was not read, so the figure is not
       checked.
     - minor
     - Open.
     - none
