Havlic gate profile
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/frontend.sp

* sweep
* One photon in each 3.9 ns gate, gates 30 ns apart. Photons come every 30.05 ns, so each
* one sits 50 ps later against its gate's edge than the one before: 21 photons from 0.5 ns
* before to 0.5 ns after the opening edge, then 21 across the closing edge. Times are at the
* gate pin and at the start of the avalanche; a first pass measures the driver's delays.
.param width = 3.9n
.param period = 30n
.param stride = 30.05n
.param sweep = 21
.param open_first = 400n
.param close_first = 1100n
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
vphoton_open photon photon_mid pulse(0 1 {open_first - 0.5n - photon_lag} 20p 20p 50p {stride} {sweep})
vphoton_close photon_mid 0 pulse(0 1 {close_first + width - 0.5n - photon_lag} 20p 20p 50p {stride} {sweep})

* pins
.include $ROOT/benches/lib/frontend_pins.sp

.control
set num_threads=1
save vddl gate residue0 residue1 residue2 xrig.xspad.avalanche v.xrig.viref#branch

* measure the driver and photon delays
* Cap the step at 0.1 ns, because longer steps stopped runs at the one-shot's latches with 'timestep too small'.
tran 0.1n 405n
let supply = -1
let pin_rise = -1
let pin_fall = -1
let avalanche_start = -1
meas tran supply find v(vddl) at=100n
let half = supply / 2
meas tran pin_rise when v(gate)=$&half rise=1
meas tran pin_fall when v(gate)=$&half fall=1
meas tran avalanche_start when v(xrig.xspad.avalanche)=0.5 rise=1
if supply < 0 | pin_rise < 0 | pin_fall < 0 | avalanche_start < 0
  echo "Error: the first pass found no gate edge or photon"
  quit 1
end
* Parameters can't be read here, so the schedule's first edges are written out.
let rise_delay = pin_rise - 400n
let fall_delay = pin_fall - 403.9n
let lag = avalanche_start - 399.5n
alterparam driver_rise = $&rise_delay
alterparam driver_fall = $&fall_delay
alterparam photon_lag = $&lag
reset

* run the sweep
tran 0.1n 1.8u
let residue0 = v(residue0)
let residue1 = v(residue1)
let residue2 = v(residue2)
let gate = v(gate)
let avalanche = v(xrig.xspad.avalanche)
set wr_singlescale
set wr_vecnames
wrdata gate_profile.txt residue0 residue1 residue2 gate avalanche

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=300n to=1.8u
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
