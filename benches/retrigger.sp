Havlic retrigger at the end of the dead time
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* sweep
* Pairs of photons 60 ns apart in an open gate. The second photon of each pair comes 20 ps later
* against the end of the first one's dead time than in the pair before, from 0.3 ns before to 0.3 ns
* after it: 31 pairs. A 51-pair sweep at the locked corners saw the count change within 0.04 ns
* of the middle. The end of the dead time is where the sense stage releases, measured in a
* first pass with one photon.
.param first = 100n
.param period = 60n
.param stride = 60.02n
.param pairs = 31
.param release = 100n
.param photon_lag = 0

* photons
vphoton_first photon photon_mid pulse(0 1 {first - photon_lag} 20p 20p 50p {period} {pairs})
vphoton_second photon_mid 0 pulse(0 1 {first + release - 0.3n - photon_lag} 20p 20p 50p {stride} {pairs})

* gate open through the sweep
vgate gate_source 0 pwl(0 0 75n 0 75.1n {vddl})

* pins
.include $ROOT/benches/lib/frontend_pins.sp

* Loosen the relative tolerance to 1e-2. The row only counts how far each pair advances the
* counter, and against the default 1e-3 the gate profile at tt moved its decisions by 2 ps with a
* third fewer iterations.
.option reltol=1e-2

* Reach the operating point by gmin stepping. At this tolerance direct Newton once stopped on a
* point that solves nothing, with the quench gate at 4.2 V, and the SPAD never quenched.
.option noopiter

* first pass
* The control sections run in order, so this one feeds the shared first pass below it. The
* gate stays open, so the pass times the photon alone.
.control
set num_threads=1
save vdd gate residue0 residue1 residue2 xrig.xspad.avalanche xrig.xoneshot.sensed v.xrig.viref#branch
let first_pass_stop = 140n
let photon_at = 100n
let gate_rise_at = 0
let gate_fall_at = 0
.endc
.include $ROOT/benches/lib/first_pass.sp

* measure the dead time of one photon
.control
let supply = -1
let sense_release = -1
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran sense_release when v(xrig.xoneshot.sensed)=$&half rise=1 from=101n
if supply < 0 | sense_release < 0
  echo "Error: the first pass found no release"
  quit 1
end
let dead = sense_release - avalanche_start
alterparam release = $&dead
reset

* run the sweep
tran 0.1n 2.0u
let residue0 = v(residue0)
let residue1 = v(residue1)
let residue2 = v(residue2)
let gate = v(gate)
let avalanche = v(xrig.xspad.avalanche)
set wr_singlescale
set wr_vecnames
wrdata retrigger.txt residue0 residue1 residue2 gate avalanche

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=75n to=2.0u
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
