Havlic retrigger at the end of the dead time
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* sweep
* Pairs of photons 60 ns apart in an open gate. The second photon of each pair comes 20 ps later
* against the end of the first one's dead time than in the pair before, from 0.5 ns before to 0.5 ns
* after it: 51 pairs. The end of the dead time is where the sense stage releases, measured in a
* first pass with one photon.
.param first = 400n
.param period = 60n
.param stride = 60.02n
.param pairs = 51
.param release = 100n
.param photon_lag = 0

* photons
vphoton_first photon photon_mid pulse(0 1 {first - photon_lag} 20p 20p 50p {period} {pairs})
vphoton_second photon_mid 0 pulse(0 1 {first + release - 0.5n - photon_lag} 20p 20p 50p {stride} {pairs})

* gate open through the sweep
vgate gate_source 0 pwl(0 0 300n 0 300.1n {vddl})

* pins
.include $ROOT/benches/lib/frontend_pins.sp

.control
set num_threads=1
save vdd gate residue0 residue1 residue2 xrig.xspad.avalanche xrig.xoneshot.sensed v.xrig.viref#branch

* measure the dead time of one photon
* Cap the step at 0.1 ns, because longer steps stopped runs at the one-shot's latches with 'timestep too small'.
tran 0.1n 440n
let supply = -1
let avalanche_start = -1
let sense_release = -1
meas tran supply find v(vdd) at=100n
let half = supply / 2
meas tran avalanche_start when v(xrig.xspad.avalanche)=0.5 rise=1
meas tran sense_release when v(xrig.xoneshot.sensed)=$&half rise=1 from=401n
if supply < 0 | avalanche_start < 0 | sense_release < 0
  echo "Error: the first pass found no photon or no release"
  quit 1
end
* Parameters can't be read here, so the first photon's time is written out.
let lag = avalanche_start - 400n
let dead = sense_release - avalanche_start
alterparam photon_lag = $&lag
alterparam release = $&dead
reset

* run the sweep
tran 0.1n 3.5u
let residue0 = v(residue0)
let residue1 = v(residue1)
let residue2 = v(residue2)
let gate = v(gate)
let avalanche = v(xrig.xspad.avalanche)
set wr_singlescale
set wr_vecnames
wrdata retrigger.txt residue0 residue1 residue2 gate avalanche

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=300n to=3.5u
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
