* Havlic one photon through the front end
* The deck includes the SPAD, the prescaler and the front-end rig before this file.

* one photon in an open gate
.param first = 100n
vphoton photon 0 pulse(0 1 {first} 20p 20p 50p 1u 1)
vgate gate_source 0 pwl(0 0 75n 0 75.1n {vddl})

* pins
.include $ROOT/benches/lib/frontend_pins.sp

.control
set num_threads=1
save vdd vddl xrig.xspad.avalanche xrig.xoneshot.sensed xrig.fire v.xrig.viref#branch
* Cap the step at 0.1 ns. A longer step lets Newton run away at the one-shot's release, and the
* run stops with 'timestep too small' (design notes, Bench speed).
tran 0.1n 140n

* measure the photon's events
let supply = -1
let supply_low = -1
let avalanche_start = -1
let sense_release = -1
let fire_rise = -1
let fire_fall = -1
meas tran supply find v(vdd) at=100n
meas tran supply_low find v(vddl) at=100n
let half = supply / 2
let half_low = supply_low / 2
meas tran avalanche_start when v(xrig.xspad.avalanche)=0.5 rise=1
meas tran sense_release when v(xrig.xoneshot.sensed)=$&half rise=1 from=101n
meas tran fire_rise when v(xrig.fire)=$&half_low rise=1 from=100n
meas tran fire_fall when v(xrig.fire)=$&half_low fall=1 from=100n
if supply < 0 | supply_low < 0 | avalanche_start < 0 | sense_release < 0 | fire_rise < 0 | fire_fall < 0
  echo "Error: no photon, no release or no pulse"
  quit 1
end

* report the dead time and the pulse width
let dead_ns = (sense_release - avalanche_start) * 1e9
let pulse_ns = (fire_fall - fire_rise) * 1e9
echo "dead_ns = $&dead_ns"
echo "pulse_ns = $&pulse_ns"

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=75n to=140n
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
