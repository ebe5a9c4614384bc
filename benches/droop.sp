Havlic integrator droop

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Draw 1.0 uA out of the iref pin through a 1 GOhm sink.
isink iref 0 dc 1u
rsink iref 0 1g

* Bias the cascode gate and the reset level from the bias block, so each corner
* holds its own levels. The core's own configuration lists only the core, so
* the deck brings the bias block and the level shifters as schematics.
.include $ROOT/circuits/havlic_bias.sp
.include $ROOT/circuits/havlic_ls_up.sp
xbias vbp iq isense vcas vrst vdd 0 havlic_bias

* Load iq and isense with the NMOS diodes that quench and one-shot hold.
xquench_diode iq iq 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_diode isense isense 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pump and reset held off, trim code 8
vpump pump_in 0 dc 0
vrst rst_in 0 dc 0
vtrim0 trim0_in 0 dc 0
vtrim1 trim1_in 0 dc 0
vtrim2 trim2_in 0 dc 0
vtrim3 trim3_in 0 dc {vddl}

* kit buffers on vddl
xbpump pump pump_in vddl 0 sg13g2_buf_1
xbrst rst rst_in vddl 0 sg13g2_buf_1
xbtrim0 trim0 trim0_in vddl 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vddl 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vddl 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vddl 0 sg13g2_buf_1

* level shifters
xlpump pump pump_h pump_hb vdd vddl 0 havlic_ls_up
xlrst rst rst_h rst_hb vdd vddl 0 havlic_ls_up
xltrim0 trim0 trim_h0 trim_hb0 vdd vddl 0 havlic_ls_up
xltrim1 trim1 trim_h1 trim_hb1 vdd vddl 0 havlic_ls_up
xltrim2 trim2 trim_h2 trim_hb2 vdd vddl 0 havlic_ls_up
xltrim3 trim3 trim_h3 trim_hb3 vdd vddl 0 havlic_ls_up

* core
xcore int iref vbp vcas vrst pump_h pump_hb rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd 0 havlic_core

* Load int with the buffer's gate.
xfollower 0 int vdd vdd sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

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
