Havlic gate edges
.include $ROOT/circuits/havlic.sp
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/rig.sp

* schedule
* Each test photon follows seven counted ones, so it alone decides whether a step appears.
* Long gates hold the fillers. Test gates are 3.9 ns long, with one photon 0.5 ns from an edge.
* Times are at the macro's gate pin and at the start of the avalanche. The first pass measures
* the driver's delays, and the second moves the sources by them.
.param margin = 0.5n
.param width = 3.9n
.param code = 8
.param driver_rise = 0
.param driver_fall = 0
.param photon_lag = 0

* gate at the pin
* Each source edge takes 100 ps, so it crosses half the swing 50 ps after it starts.
vgate gate_source 0 pwl(0 0
+ {150n - driver_rise - 50p} 0 {150n - driver_rise + 50p} {vddl}
+ {350n - driver_fall - 50p} {vddl} {350n - driver_fall + 50p} 0
+ {550n - driver_rise - 50p} 0 {550n - driver_rise + 50p} {vddl}
+ {550n + width - driver_fall - 50p} {vddl} {550n + width - driver_fall + 50p} 0
+ {750n - driver_rise - 50p} 0 {750n - driver_rise + 50p} {vddl}
+ {750n + width - driver_fall - 50p} {vddl} {750n + width - driver_fall + 50p} 0
+ {950n - driver_rise - 50p} 0 {950n - driver_rise + 50p} {vddl}
+ {1150n - driver_fall - 50p} {vddl} {1150n - driver_fall + 50p} 0
+ {1350n - driver_rise - 50p} 0 {1350n - driver_rise + 50p} {vddl}
+ {1350n + width - driver_fall - 50p} {vddl} {1350n + width - driver_fall + 50p} 0
+ {1550n - driver_rise - 50p} 0 {1550n - driver_rise + 50p} {vddl}
+ {1550n + width - driver_fall - 50p} {vddl} {1550n + width - driver_fall + 50p} 0)

* photons
* Two filler bursts of seven and four test photons, in series sources.
vfill_first photon fill_a pulse(0 1 {175n - photon_lag} 20p 20p 50p 25n 7)
vfill_second fill_a fill_b pulse(0 1 {975n - photon_lag} 20p 20p 50p 25n 7)
vtest fill_b 0 pwl(0 0
+ {550n - margin - photon_lag} 0 {550n - margin - photon_lag + 20p} 1
+ {550n - margin - photon_lag + 70p} 1 {550n - margin - photon_lag + 90p} 0
+ {750n + margin - photon_lag} 0 {750n + margin - photon_lag + 20p} 1
+ {750n + margin - photon_lag + 70p} 1 {750n + margin - photon_lag + 90p} 0
+ {1350n + width + margin - photon_lag} 0 {1350n + width + margin - photon_lag + 20p} 1
+ {1350n + width + margin - photon_lag + 70p} 1 {1350n + width + margin - photon_lag + 90p} 0
+ {1550n + width - margin - photon_lag} 0 {1550n + width - margin - photon_lag + 20p} 1
+ {1550n + width - margin - photon_lag + 70p} 1 {1550n + width - margin - photon_lag + 90p} 0)

* pins
.param read = 1
.include $ROOT/benches/lib/pins.sp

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
save vddl gate photon out residue0 residue1 residue2 xrig.xspad.avalanche v.xrig.viref#branch
let first_pass_stop = 400n
let photon_at = 175n
let gate_rise_at = 150n
let gate_fall_at = 350n
.endc
.include $ROOT/benches/lib/first_pass.sp

.control
reset

* run the schedule
* Cap the step at 0.1 ns. Newton can run away where the one-shot or the pump latch switches within
* a longer step, and the run then stops with 'timestep too small' (design notes, Bench speed).
tran 0.1n 1800n
let out = v(out)
let residue0 = v(residue0)
let residue1 = v(residue1)
let residue2 = v(residue2)
let gate = v(gate)
let avalanche = v(xrig.xspad.avalanche)
set wr_singlescale
set wr_vecnames
wrdata gating.txt out residue0 residue1 residue2 gate avalanche

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=100n to=1800n
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
