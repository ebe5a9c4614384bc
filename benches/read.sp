Havlic reads that leave the integrator alone
.include $ROOT/benches/lib/counter.sp

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Each pump pulse lasts one clock period. The first and the last are far from
* any read select edge and give the reference charge. The others sit 300, 100,
* 30 and 10 ns after a rising edge, on it, and 10 and 50 ns before it, then
* the same around a falling edge. Every other edge is at least 350 ns before
* the pump or 150 ns after it.
vpump pump_source 0 pwl(0 0
+ 500n 0 500.1n {vddl} 510n {vddl} 510.1n 0
+ 2870n 0 2870.1n {vddl} 2880n {vddl} 2880.1n 0
+ 3370n 0 3370.1n {vddl} 3380n {vddl} 3380.1n 0
+ 3870n 0 3870.1n {vddl} 3880n {vddl} 3880.1n 0
+ 4370n 0 4370.1n {vddl} 4380n {vddl} 4380.1n 0
+ 4870n 0 4870.1n {vddl} 4880n {vddl} 4880.1n 0
+ 5370n 0 5370.1n {vddl} 5380n {vddl} 5380.1n 0
+ 5870n 0 5870.1n {vddl} 5880n {vddl} 5880.1n 0
+ 6490n 0 6490.1n {vddl} 6500n {vddl} 6500.1n 0
+ 6980n 0 6980.1n {vddl} 6990n {vddl} 6990.1n 0
+ 7470n 0 7470.1n {vddl} 7480n {vddl} 7480.1n 0
+ 7960n 0 7960.1n {vddl} 7970n {vddl} 7970.1n 0
+ 8450n 0 8450.1n {vddl} 8460n {vddl} 8460.1n 0
+ 8940n 0 8940.1n {vddl} 8950n {vddl} 8950.1n 0
+ 9430n 0 9430.1n {vddl} 9440n {vddl} 9440.1n 0
+ 9830n 0 9830.1n {vddl} 9840n {vddl} 9840.1n 0)

* Read three times after the line is preset to vdd, 2.4 V and 0 V, then once
* for each pump of the sweep.
vrdsel rdsel_source 0 pwl(0 0
+ 730n 0 730.1n {vddl} 1030n {vddl} 1030.1n 0
+ 1240n 0 1240.1n {vddl} 1540n {vddl} 1540.1n 0
+ 1750n 0 1750.1n {vddl} 2450n {vddl} 2450.1n 0
+ 2570n 0 2570.1n {vddl} 3020n {vddl} 3020.1n 0
+ 3270n 0 3270.1n {vddl} 3520n {vddl} 3520.1n 0
+ 3840n 0 3840.1n {vddl} 4020n {vddl} 4020.1n 0
+ 4360n 0 4360.1n {vddl} 4520n {vddl} 4520.1n 0
+ 4870n 0 4870.1n {vddl} 5020n {vddl} 5020.1n 0
+ 5380n 0 5380.1n {vddl} 5520n {vddl} 5520.1n 0
+ 5920n 0 5920.1n {vddl} 6020n {vddl} 6020.1n 0
+ 6140n 0 6140.1n {vddl} 6190n {vddl} 6190.1n 0
+ 6630n 0 6630.1n {vddl} 6880n {vddl} 6880.1n 0
+ 7120n 0 7120.1n {vddl} 7440n {vddl} 7440.1n 0
+ 7610n 0 7610.1n {vddl} 7950n {vddl} 7950.1n 0
+ 8100n 0 8100.1n {vddl} 8450n {vddl} 8450.1n 0
+ 8590n 0 8590.1n {vddl} 8950n {vddl} 8950.1n 0
+ 9080n 0 9080.1n {vddl} 9480n {vddl} 9480.1n 0)

* reset and trim code 8
vrst rst_source 0 pwl(0 {vddl} 300n {vddl} 300.1n 0)
vtrim0 trim0_source 0 dc 0
vtrim1 trim1_source 0 dc 0
vtrim2 trim2_source 0 dc 0
vtrim3 trim3_source 0 dc {vddl}

* counter chain
xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source
+ int out iref vdd vddl 0 counter

* line preset
* A pin driver of 1.5 kOhm sets the line through a transmission gate for
* 50 ns before each of the first three reads, then lets it float.
vpreset_level preset_source 0 pwl(0 {vdd} 1100n {vdd} 1100.1n 2.4 1600n 2.4 1600.1n 0)
rpreset preset preset_source 1.5k
vpreset_on preset_on 0 pwl(0 0
+ 650n 0 650.1n {vdd} 700n {vdd} 700.1n 0
+ 1160n 0 1160.1n {vdd} 1210n {vdd} 1210.1n 0
+ 1670n 0 1670.1n {vdd} 1720n {vdd} 1720.1n 0)
vpreset_off preset_off 0 pwl(0 {vdd}
+ 650n {vdd} 650.1n 0 700n 0 700.1n {vdd}
+ 1160n {vdd} 1160.1n 0 1210n 0 1210.1n {vdd}
+ 1670n {vdd} 1670.1n 0 1720n 0 1720.1n {vdd})
xpreset_n out preset_on preset 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 2 pF settles in under 20 ns
xpreset_p out preset_off preset vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tighten the tolerance, because a step is 1 % of the integrator's swing.
.option reltol=1e-4

.control
set num_threads=1
save v(int) v(out) v(iref)
tran 1n 10u

* A read's change is int settled 100 ns after its select falls, less int
* 10 ns before its select rises, with the line preset and floating and no
* pump in between. A pump's charge is int settled 120 ns after it, or 100 ns
* after the read that holds it, less int 20 ns before the pump or the read.
compose read_before values 720n 1230n 1740n
compose read_after values 1130n 1640n 2550n
compose pump_before values 480n 2550n 3250n 3820n 4340n 4850n 5350n 5850n 6120n 6610n 7100n 7590n 8080n 8570n 9060n 9810n
compose pump_after values 620n 3120n 3620n 4120n 4620n 5120n 5620n 6120n 6610n 7100n 7590n 8080n 8570n 9060n 9580n 9950n

* Measure int at every listed time.
let read_change = vector(3)
let pump_charge = vector(16)
let failed = 0
let index = 0
while index < 3
  let time_before = read_before[index]
  let time_after = read_after[index]
  let level_before = -10
  let level_after = -10
  meas tran level_before find v(int) at=$&time_before
  meas tran level_after find v(int) at=$&time_after
  if level_before < -1 or level_after < -1
    let failed = 1
  end
  let read_change[index] = (level_after - level_before) / 0.015
  let index = index + 1
end
let index = 0
while index < 16
  let time_before = pump_before[index]
  let time_after = pump_after[index]
  let level_before = -10
  let level_after = -10
  meas tran level_before find v(int) at=$&time_before
  meas tran level_after find v(int) at=$&time_after
  if level_before < -1 or level_after < -1
    let failed = 1
  end
  let pump_charge[index] = (level_after - level_before) / 0.015
  let index = index + 1
end
if failed > 0
  echo "error: a measure of int failed"
  quit 1
end

* Report each read's change of int.
let change_vdd = read_change[0]
let change_high = read_change[1]
let change_low = read_change[2]
let int_change_step = vecmax(abs(read_change))
echo "int_change_from_vdd_step = $&change_vdd"
echo "int_change_from_2v4_step = $&change_high"
echo "int_change_from_0v_step = $&change_low"
echo "int_change_step = $&int_change_step"

* Compare each swept pump with the mean of the two far from any edge.
let reference = (pump_charge[0] + pump_charge[15]) / 2
let sweep = pump_charge[1,14] - reference
let pump_change_step = vecmax(abs(sweep))
echo "pump_reference_step = $&reference"
let rising_300_before = sweep[0]
let rising_100_before = sweep[1]
let rising_30_before = sweep[2]
let rising_10_before = sweep[3]
let rising_at = sweep[4]
let rising_10_after = sweep[5]
let rising_50_after = sweep[6]
let falling_300_before = sweep[7]
let falling_100_before = sweep[8]
let falling_30_before = sweep[9]
let falling_10_before = sweep[10]
let falling_at = sweep[11]
let falling_10_after = sweep[12]
let falling_50_after = sweep[13]
echo "pump_change_rising_edge_300ns_before_step = $&rising_300_before"
echo "pump_change_rising_edge_100ns_before_step = $&rising_100_before"
echo "pump_change_rising_edge_30ns_before_step = $&rising_30_before"
echo "pump_change_rising_edge_10ns_before_step = $&rising_10_before"
echo "pump_change_rising_edge_at_pump_step = $&rising_at"
echo "pump_change_rising_edge_10ns_after_step = $&rising_10_after"
echo "pump_change_rising_edge_50ns_after_step = $&rising_50_after"
echo "pump_change_falling_edge_300ns_before_step = $&falling_300_before"
echo "pump_change_falling_edge_100ns_before_step = $&falling_100_before"
echo "pump_change_falling_edge_30ns_before_step = $&falling_30_before"
echo "pump_change_falling_edge_10ns_before_step = $&falling_10_before"
echo "pump_change_falling_edge_at_pump_step = $&falling_at"
echo "pump_change_falling_edge_10ns_after_step = $&falling_10_after"
echo "pump_change_falling_edge_50ns_after_step = $&falling_50_after"
echo "pump_change_step = $&pump_change_step"

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=9.9u
if iref_volts < 0
  echo "error: the measure of iref failed"
  quit 1
end
let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
