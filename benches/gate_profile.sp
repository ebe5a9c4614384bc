Havlic gate profile
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* sweep
* One photon in each 3.9 ns gate, gates 25 ns apart as the photons of a burst. Photons come
* every 25.05 ns, so each one sits 50 ps later against its gate's edge than the one before: 17
* photons from 0.4 ns before to 0.4 ns after the opening edge, then 17 across the closing edge.
* The sweep reaches past the rows' 0.35 ns, so a decision outside them is measured there or, past
* 0.4 ns, leaves one side of the sweep empty and fails. Times are at the gate pin and at the start
* of the avalanche, and the first pass measures the driver's delays.
.param width = 3.9n
.param period = 25n
.param stride = 25.05n
.param sweep = 17
.param open_first = 100n
.param close_first = 550n
.param driver_rise = 0
.param driver_fall = 0
.param photon_lag = 0

* gates at the pin
* Each source edge takes 100 ps, so it crosses half the swing 50 ps after it starts.
vgate_open gate_source gate_mid pulse(0 {vddl} {open_first - driver_rise - 50p} 100p 100p
+ {width - driver_fall + driver_rise - 100p} {period} {sweep})
vgate_close gate_mid 0 pulse(0 {vddl} {close_first - driver_rise - 50p} 100p 100p
+ {width - driver_fall + driver_rise - 100p} {period} {sweep})

* photons
vphoton_open photon photon_mid pulse(0 1 {open_first - 0.4n - photon_lag} 20p 20p 50p {stride} {sweep})
vphoton_close photon_mid 0 pulse(0 1 {close_first + width - 0.4n - photon_lag} 20p 20p 50p {stride} {sweep})

* pins
.include $ROOT/benches/lib/frontend_pins.sp

* Loosen the relative tolerance to 1e-2. The rows count photons against edges swept in 50 ps
* steps, and against the default 1e-3 the gate profile at tt moved its decisions by 2 ps with a
* third fewer iterations.
.option reltol=1e-2

* Reach the operating point by gmin stepping. At this tolerance direct Newton once stopped on a
* point that solves nothing, with the quench gate at 4.2 V, and the SPAD never quenched.
.option noopiter

* first pass
* The control sections run in order, so this one feeds the shared first pass below it.
.control
set num_threads=1
save vddl gate residue0 residue1 residue2 xrig.xspad.avalanche v.xrig.viref#branch
let first_pass_stop = 105n
let photon_at = 99.6n
let gate_rise_at = 100n
let gate_fall_at = 103.9n
.endc
.include $ROOT/benches/lib/first_pass.sp

.control
reset

* run the sweep
* Cap the step at 0.1 ns. Newton can run away where the one-shot or the pump latch switches within
* a longer step, and the run then stops with 'timestep too small' (design notes, Bench speed).
tran 0.1n 1.02u
let residue0 = v(residue0)
let residue1 = v(residue1)
let residue2 = v(residue2)
let gate = v(gate)
let avalanche = v(xrig.xspad.avalanche)
set wr_singlescale
set wr_vecnames
wrdata gate_profile.txt residue0 residue1 residue2 gate avalanche

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=100n to=1.02u
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
