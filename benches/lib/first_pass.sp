* Havlic first pass
* A deck includes this after its pins and before its own control section. The pass runs the
* deck's schedule up to its first photon and times the stimulus where the macro sees it, so the
* deck can move its sources by the delays before its main run.
*
* The deck sets these vectors in a control section above the include, in seconds:
*   first_pass_stop   end of the pass
*   photon_at         start of the first photon's source, less photon_lag
*   gate_rise_at      first opening of the gate at the pin, or 0 where the gate's edges are not timed
*   gate_fall_at      first closing of the gate at the pin, or 0 as above
*
* The pass sets photon_lag, the delay from a photon's source to the start of its avalanche, and,
* where the gate's edges are timed, driver_rise and driver_fall, the gate driver's delays to the
* pin. It leaves its transient in place for the deck's own measures, and the deck runs reset.
.control

* run the schedule up to the first photon
* Cap the step at 0.1 ns. A longer step lets Newton run away at the one-shot's release, and the
* run stops with 'timestep too small' (design notes, Bench speed). The deck's main run takes the
* same cap.
tran 0.1n $&first_pass_stop

* time the photon
let avalanche_start = -1
meas tran avalanche_start when v(xrig.xspad.avalanche)=0.5 rise=1
if avalanche_start < 0
  echo "Error: the first pass found no photon"
  quit 1
end
let lag = avalanche_start - photon_at
alterparam photon_lag = $&lag

* time the gate driver
if gate_rise_at > 0
  let supply_low = -1
  let pin_rise = -1
  let pin_fall = -1
  meas tran supply_low find v(vddl) at=100n
  let half_low = supply_low / 2
  meas tran pin_rise when v(gate)=$&half_low rise=1
  meas tran pin_fall when v(gate)=$&half_low fall=1
  if supply_low < 0 | pin_rise < 0 | pin_fall < 0
    echo "Error: the first pass found no gate edge"
    quit 1
  end
  let rise_delay = pin_rise - gate_rise_at
  let fall_delay = pin_fall - gate_fall_at
  alterparam driver_rise = $&rise_delay
  alterparam driver_fall = $&fall_delay
end
.endc
