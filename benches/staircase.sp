Havlic staircase of 100 steps
.include $ROOT/benches/lib/counter.sp

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* 100 pump pulses of one clock period, 120 ns apart
vpump pump_source 0 pulse(0 {vddl} 800n 100p 100p 9.9n 120n 100)

* reset, read select and trim code 9
vrst rst_source 0 pwl(0 {vddl} 300n {vddl} 300.1n 0)
vrdsel rdsel_source 0 dc {vddl}
vtrim0 trim0_source 0 dc {vddl}
vtrim1 trim1_source 0 dc 0
vtrim2 trim2_source 0 dc 0
vtrim3 trim3_source 0 dc {vddl}

* counter chain
xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source
+ int out iref vdd vddl 0 counter

* Tighten the tolerance, because a step is 1 % of the integrator's swing. A tolerance of 1e-4
* moved the step by 0.1 % against this one and cost a quarter more.
.option reltol=3e-4

.control
set num_threads=1
save v(out) v(iref)
tran 2n 13.1u

* Write out against time for the staircase measurement.
set wr_singlescale
set wr_vecnames
let out = v(out)
wrdata staircase.txt out

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=13u
if iref_volts < 0
  echo "error: the measure of iref failed"
  quit 1
end
let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
