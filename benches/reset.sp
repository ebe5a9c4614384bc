Havlic reset from full scale
.include $ROOT/benches/lib/counter.sp

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* pump, reset and read select
* Fill int with one long pump pulse rather than a train of short ones. A train of 225 pulses spent
* two thirds of the run's time points on its edges, while the row asks only where int starts from.
* The pump on for 1.05 us raises int by 1.5 V at tt, to full scale, and on for 1.3 us takes it past
* full scale, where the pump runs out of headroom. The deck prints both levels.
vpump_full pump_source pump_mid pulse(0 {vddl} 6500n 100p 100p 1050n 1 1)
vpump_past pump_mid 0 pulse(0 {vddl} 14500n 100p 100p 1300n 1 1)
vrst rst_source 0 pwl(0 {vddl} 5u {vddl} 5.0001u 0 8u 0 8.0001u {vddl} 13u {vddl} 13.0001u 0 16.5u 0 16.5001u {vddl} 21.5u {vddl} 21.5001u 0)
vrdsel rdsel_source 0 dc {vddl}

* trim code
vtrim0 trim0_source 0 dc 0
vtrim1 trim1_source 0 dc 0
vtrim2 trim2_source 0 dc 0
vtrim3 trim3_source 0 dc {vddl}

* counter chain
xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source
+ int out iref vdd vddl 0 counter

.control
set num_threads=1
save v(out) v(int) v(iref)
tran 2n 22.6u

* Read out 1 us after each reset: from empty, from full scale, past full scale.
let empty = -1
let full = -1
let past = -1
let filled = -1
let peak = -1
meas tran empty find v(out) at=6u
meas tran full find v(out) at=14u
meas tran past find v(out) at=22.5u
meas tran filled find v(int) at=7.9u
meas tran peak find v(int) at=16.4u
if empty < 0 or full < 0 or past < 0 or filled < 0 or peak < 0
  echo "error: a measure of out failed"
else
  let error_full = abs(full - empty)
  let error_past = abs(past - empty)
  let reset_error_step = error_full / 0.015
  if error_past > error_full
    let reset_error_step = error_past / 0.015
  end
  echo "int_full_scale = $&filled"
  echo "int_past_full_scale = $&peak"
  echo "reset_error_step = $&reset_error_step"
end

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=22.5u
if iref_volts < 0
  echo "error: the measure of iref failed"
else
  let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
