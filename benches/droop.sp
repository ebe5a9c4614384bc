Havlic integrator droop

.include $ROOT/benches/lib/counter.sp

* blocks around the core
* The core's own configuration lists the core alone, so the deck brings the bias block, the
* shifters, the pump latch and the column buffer as schematics, and each corner holds its own bias levels.
.include $ROOT/circuits/havlic_bias.sp
.include $ROOT/circuits/havlic_ls_up.sp
.include $ROOT/circuits/havlic_pump_latch.sp
.include $ROOT/circuits/havlic_buffer.sp

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* pump, reset and read select held off, trim code 8
vpump pump_source 0 dc 0
vrst rst_source 0 dc 0
vrdsel rdsel_source 0 dc 0
vtrim0 trim0_source 0 dc 0
vtrim1 trim1_source 0 dc 0
vtrim2 trim2_source 0 dc 0
vtrim3 trim3_source 0 dc {vddl}

* counter chain
* The deselected column buffer loads int with its follower's gate.
xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source
+ int out iref vdd vddl 0 counter

* starting level of int
.param start=0.25
.ic v(int)={start}

.control
set num_threads=1
save v(int) v(iref)

* Hold from just above the reset level.
tran 100n 101u
let low_start = -10
let low_end = -10
let low_top = -10
let low_bottom = -10
meas tran low_start find v(int) at=1u
meas tran low_end find v(int) at=101u
meas tran low_top max v(int) from=1u to=101u
meas tran low_bottom min v(int) from=1u to=101u
if low_start < -1 or low_end < -1 or low_top < -1 or low_bottom < -1
  echo "error: a measure of int from the low start failed"
  quit
end
let low_mv = (low_end - low_start) * 1000
let low_worst = abs(low_top - low_start) * 1000
if abs(low_bottom - low_start) * 1000 > low_worst
  let low_worst = abs(low_bottom - low_start) * 1000
end
set droop_low = "$&low_mv"
set worst_low = "$&low_worst"

* Hold from full scale.
alterparam start=1.7
reset
tran 100n 101u
let high_start = -10
let high_end = -10
let high_top = -10
let high_bottom = -10
meas tran high_start find v(int) at=1u
meas tran high_end find v(int) at=101u
meas tran high_top max v(int) from=1u to=101u
meas tran high_bottom min v(int) from=1u to=101u
if high_start < -1 or high_end < -1 or high_top < -1 or high_bottom < -1
  echo "error: a measure of int from full scale failed"
  quit
end

* Take the largest change either way over either hold.
let droop_low_mv = $droop_low
let droop_high_mv = (high_end - high_start) * 1000
let high_worst = abs(high_top - high_start) * 1000
if abs(high_bottom - high_start) * 1000 > high_worst
  let high_worst = abs(high_bottom - high_start) * 1000
end
let droop_mv = $worst_low
if high_worst > droop_mv
  let droop_mv = high_worst
end
echo "droop_low_mv = $&droop_low_mv"
echo "droop_high_mv = $&droop_high_mv"
echo "droop_mv = $&droop_mv"

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=100u
if iref_volts < 0
  echo "error: the measure of iref failed"
else
  let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
