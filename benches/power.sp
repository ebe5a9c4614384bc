Havlic power at 10 Mcps
.include $ROOT/circuits/havlic.sp
.include $ROOT/benches/lib/spad.sp
.include $ROOT/build/prescaler/prescaler_gl.sp
.include $ROOT/benches/lib/rig.sp

* workload
* One photon in the middle of each 3.9 ns gate, gates at 10 MHz, read select low.
* The logic is the kit's standard cells, so its power is simulated on transistors.
.param code = 8
.param start = 100n
.param period = 100n
.param width = 3.9n

* gates and photons
vgate gate_source 0 pulse(0 {vddl} {start} 100p 100p {width - 100p} {period})
vphoton photon 0 pulse(0 1 {start + width / 2} 20p 20p 50p {period})

* pins
.param read = 0
.include $ROOT/benches/lib/pins.sp

.control
set num_threads=1
save vdd vddl vdd#branch vddl#branch residue0 residue1 residue2 v.xrig.viref#branch
* Cap the step at 0.1 ns. A longer step lets Newton run away at the one-shot's release, and the
* run stops with 'timestep too small' (design notes, Bench speed).
tran 0.1n 1.9u

* average over sixteen gate periods, two pump pulses among them
let supply_high = -1
let supply_low = -1
let current_high = 1
let current_low = 1
meas tran supply_high find v(vdd) at=200n
meas tran supply_low find v(vddl) at=200n
meas tran current_high avg vdd#branch from=300n to=1.9u
meas tran current_low avg vddl#branch from=300n to=1.9u
if supply_high < 0 | supply_low < 0 | current_high > 0 | current_low > 0
  echo "Error: supply current not measured"
  quit 1
end

* Sources report the current flowing into their positive node, so the drawn power is minus it.
let vdd_uw = -current_high * supply_high * 1e6
let vddl_uw = -current_low * supply_low * 1e6
let total_uw = vdd_uw + vddl_uw
echo "vdd_uw = $&vdd_uw"
echo "vddl_uw = $&vddl_uw"
echo "total_uw = $&total_uw"

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=300n to=1.9u
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
