Havlic sampler leakage under a paralysed quench
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* one photon that keeps the SPAD firing
* The photon comes 25 ns after the gate opens, and its source stays high for 10 us, as light strong
* enough to paralyse the passive quench would keep it. The avalanche holds the anode near the 3 V
* excess bias, above the sense threshold, so the sampler floats for the whole hold. Then the light
* ends, the quench recharges the SPAD and the front end re-arms with no further photon.
.param first = 100n
.param hold = 10u
vphoton photon 0 pulse(0 1 {first} 20p 20p {hold} 1 1)
vgate gate_source 0 pwl(0 0 75n 0 75.1n {vddl})

* pins
.include $ROOT/benches/lib/frontend_pins.sp

.control
set num_threads=1
save vdd vddl anode residue0 residue1 residue2 xrig.fire xrig.xoneshot.pulse
+ xrig.xoneshot.sample_b xrig.xoneshot.sample_x xrig.xoneshot.sample_y
* Cap the step at 0.1 ns. A longer step lets Newton run away at the one-shot's release, and the
* run stops with 'timestep too small' (design notes, Bench speed).
tran 0.1n 10.2u

* read the rails and the hold's ends
* The hold starts 30 ns after the photon, once the photon's own pulse has ended, and stops 10 ns
* before the light ends. Each level starts at -1000 V, which no node reaches, so a measure that
* finds nothing shows.
let supply = -1000
let supply_low = -1000
meas tran supply find v(vdd) at=90n
meas tran supply_low find v(vddl) at=90n
let half = supply / 2
let half_low = supply_low / 2
let anode_lowest = -1000
let sample_b_start = -1000
let sample_b_end = -1000
let sample_b_lowest = -1000
let sample_b_highest = -1000
let sample_x_start = -1000
let sample_x_end = -1000
let sample_y_start = -1000
let sample_y_end = -1000
let pulse_highest = -1000
let fire_highest = -1000
meas tran anode_lowest min v(anode) from=130n to=10.09u
meas tran sample_b_start find v(xrig.xoneshot.sample_b) at=130n
meas tran sample_b_end find v(xrig.xoneshot.sample_b) at=10.09u
meas tran sample_b_lowest min v(xrig.xoneshot.sample_b) from=130n to=10.09u
meas tran sample_b_highest max v(xrig.xoneshot.sample_b) from=130n to=10.09u
meas tran sample_x_start find v(xrig.xoneshot.sample_x) at=130n
meas tran sample_x_end find v(xrig.xoneshot.sample_x) at=10.09u
meas tran sample_y_start find v(xrig.xoneshot.sample_y) at=130n
meas tran sample_y_end find v(xrig.xoneshot.sample_y) at=10.09u
meas tran pulse_highest max v(xrig.xoneshot.pulse) from=130n to=10.09u
meas tran fire_highest max v(xrig.fire) from=130n to=10.09u

* read the residue after the front end has re-armed
let residue_0 = -1000
let residue_1 = -1000
let residue_2 = -1000
meas tran residue_0 find v(residue0) at=10.19u
meas tran residue_1 find v(residue1) at=10.19u
meas tran residue_2 find v(residue2) at=10.19u

* check that every measure found its value
if supply < -999 | supply_low < -999 | anode_lowest < -999 | sample_b_start < -999 | sample_b_end < -999 | sample_b_lowest < -999
  echo "Error: a rail, the anode or sample_b has no value"
  quit 1
end
if sample_b_highest < -999 | sample_x_start < -999 | sample_x_end < -999 | sample_y_start < -999 | sample_y_end < -999
  echo "Error: a sampler node has no value"
  quit 1
end
if pulse_highest < -999 | fire_highest < -999 | residue_0 < -999 | residue_1 < -999 | residue_2 < -999
  echo "Error: the pulse latch, fire or the residue has no value"
  quit 1
end

* check that the anode stayed above the sense threshold
* The sense device is a thick-oxide NMOS, which conducts well below 1 V.
if anode_lowest < 1
  echo "Error: the anode fell to $&anode_lowest V during the hold, so the sampler did not float"
  quit 1
end

* report the residue, the false counts and the sampler's drift
* A control line takes '>' for an output redirect, so the comparisons are written 'gt'.
let residue = (residue_0 gt half_low) + 2 * (residue_1 gt half_low) + 4 * (residue_2 gt half_low)
let false_counts = residue - 1
let sample_b_drift_v = sample_b_end - sample_b_start
let sample_x_drift_v = sample_x_end - sample_x_start
let sample_y_drift_v = sample_y_end - sample_y_start
let latch_fired = (pulse_highest gt half) + (fire_highest gt half_low)
echo "residue = $&residue"
echo "false_counts = $&false_counts"
echo "latch_fired = $&latch_fired"
echo "anode_lowest_v = $&anode_lowest"
echo "sample_b_start_v = $&sample_b_start"
echo "sample_b_end_v = $&sample_b_end"
echo "sample_b_lowest_v = $&sample_b_lowest"
echo "sample_b_drift_v = $&sample_b_drift_v"
echo "sample_x_drift_v = $&sample_x_drift_v"
echo "sample_y_drift_v = $&sample_y_drift_v"
echo "pulse_highest_v = $&pulse_highest"
echo "fire_highest_v = $&fire_highest"
.endc
.end
