Havlic power at 10 Mcps
* The top level comes with a 0 V meter on each branch's supplies (make metered).
.include $ROOT/build/power/havlic_metered.sp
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
save v.xrig.xdut.vmeter_bias_vdd#branch v.xrig.xdut.vmeter_photon_vdd#branch v.xrig.xdut.vmeter_photon_vddl#branch
save v.xrig.xdut.vmeter_gate_vdd#branch v.xrig.xdut.vmeter_gate_vddl#branch v.xrig.xdut.vmeter_pump_vdd#branch
save v.xrig.xdut.vmeter_pump_vddl#branch v.xrig.xdut.vmeter_prescaler_vddl#branch v.xrig.xdut.vmeter_static_vdd#branch
save v.xrig.xdut.vmeter_static_vddl#branch
* Put a 1e15 Ohm shunt on every node. Without it the kit's models gave NaN on the way to this deck's
* operating point, and gmin and source stepping failed after it. The shunts carry 3 fA at vdd.
option rshunt=1e15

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
let iref_average = -1
meas tran iref_average avg v.xrig.viref#branch from=300n to=1.9u
if iref_average < 0
  echo "Error: iref pin current not measured"
  quit 1
end
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"

* average each branch's meters
* A meter reports the current flowing from the rail into its blocks, so the drawn power is plus it.
let bias_vdd = 1
let photon_vdd = 1
let photon_vddl = 1
let gate_vdd = 1
let gate_vddl = 1
let pump_vdd = 1
let pump_vddl = 1
let prescaler_vddl = 1
let static_vdd = 1
let static_vddl = 1
meas tran bias_vdd avg v.xrig.xdut.vmeter_bias_vdd#branch from=300n to=1.9u
meas tran photon_vdd avg v.xrig.xdut.vmeter_photon_vdd#branch from=300n to=1.9u
meas tran photon_vddl avg v.xrig.xdut.vmeter_photon_vddl#branch from=300n to=1.9u
meas tran gate_vdd avg v.xrig.xdut.vmeter_gate_vdd#branch from=300n to=1.9u
meas tran gate_vddl avg v.xrig.xdut.vmeter_gate_vddl#branch from=300n to=1.9u
meas tran pump_vdd avg v.xrig.xdut.vmeter_pump_vdd#branch from=300n to=1.9u
meas tran pump_vddl avg v.xrig.xdut.vmeter_pump_vddl#branch from=300n to=1.9u
meas tran prescaler_vddl avg v.xrig.xdut.vmeter_prescaler_vddl#branch from=300n to=1.9u
meas tran static_vdd avg v.xrig.xdut.vmeter_static_vdd#branch from=300n to=1.9u
meas tran static_vddl avg v.xrig.xdut.vmeter_static_vddl#branch from=300n to=1.9u

* A failed measure keeps its start of 1 A, far above any branch's current.
if bias_vdd >= 1 | photon_vdd >= 1 | photon_vddl >= 1 | gate_vdd >= 1 | gate_vddl >= 1 | pump_vdd >= 1 | pump_vddl >= 1
  echo "Error: a branch current not measured"
  quit 1
end
if prescaler_vddl >= 1 | static_vdd >= 1 | static_vddl >= 1
  echo "Error: a branch current not measured"
  quit 1
end

* report the branches of the budget
* The core's reference diode draws the iref pin's current from vdd, which the budget books under bias.
let iref_uw = iref_average * supply_high * 1e6
let bias_uw = bias_vdd * supply_high * 1e6 + iref_uw
let photon_uw = (photon_vdd * supply_high + photon_vddl * supply_low) * 1e6
let gate_uw = (gate_vdd * supply_high + gate_vddl * supply_low) * 1e6
let pump_uw = (pump_vdd * supply_high + pump_vddl * supply_low) * 1e6 - iref_uw
let prescaler_uw = prescaler_vddl * supply_low * 1e6
let static_uw = (static_vdd * supply_high + static_vddl * supply_low) * 1e6
echo "bias_uw = $&bias_uw"
echo "photon_uw = $&photon_uw"
echo "gate_uw = $&gate_uw"
echo "pump_uw = $&pump_uw"
echo "prescaler_uw = $&prescaler_uw"
echo "static_uw = $&static_uw"

* check that the branches hold the whole draw
* The meters carry every block's supply current, so the branches add up to the rails' power to
* within the solver's error. A block left out of the meters would show here.
let branch_sum_uw = bias_uw + photon_uw + gate_uw + pump_uw + prescaler_uw + static_uw
let branch_error_uw = branch_sum_uw - total_uw
echo "branch_sum_uw = $&branch_sum_uw"
echo "branch_error_uw = $&branch_error_uw"
if abs(branch_error_uw) > 0.05
  echo "Error: the branches add up to $&branch_sum_uw uW against $&total_uw uW, more than 0.05 uW apart"
  quit 1
end
.endc
.end
