Havlic step before trim
.include $ROOT/benches/lib/counter.sp

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* eight pump pulses of one clock period, 100 ns apart
vpump pump_source 0 pwl(0 0
+ 500n 0 500.1n {vddl} 510n {vddl} 510.1n 0
+ 600n 0 600.1n {vddl} 610n {vddl} 610.1n 0
+ 700n 0 700.1n {vddl} 710n {vddl} 710.1n 0
+ 800n 0 800.1n {vddl} 810n {vddl} 810.1n 0
+ 900n 0 900.1n {vddl} 910n {vddl} 910.1n 0
+ 1000n 0 1000.1n {vddl} 1010n {vddl} 1010.1n 0
+ 1100n 0 1100.1n {vddl} 1110n {vddl} 1110.1n 0
+ 1200n 0 1200.1n {vddl} 1210n {vddl} 1210.1n 0)

* reset, read select and trim code 8
vrst rst_source 0 pwl(0 {vddl} 300n {vddl} 300.1n 0)
vrdsel rdsel_source 0 dc {vddl}
vtrim0 trim0_source 0 dc 0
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
tran 1n 1.43u

* Measure out before the first pulse and 0.22 us after the last.
let first = -1
let last = -1
meas tran first find v(out) at=0.48u
meas tran last find v(out) at=1.42u
if first < 0 or last < 0
  echo "error: a measure of out failed"
  quit 1
end
let step = (last - first) / 8 * 1000
echo "step_mv = $&step"

* Report the pin current at the end of the run.
let iref_current = -1
meas tran iref_current find v(iref) at=1.42u
let iref_ua = (1e-6 + iref_current / 1e9) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
