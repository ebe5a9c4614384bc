Havlic level shifter down edges

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* one photon pulse of 2.5 ns
* The one-shot's pulse node is high for the photon, so shape is low then.
vshape shape 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd})

* shape the driver's input edges
* An inverter of the driver's own size gives its input the edges that the pulse latch gives.
xshapen pulse shape 0 0 sg13_hv_nmos w=0.3u l=0.45u    ; as the one-shot's xfiren
xshapep pulse shape vdd vdd sg13_hv_pmos w=0.6u l=0.45u    ; as the one-shot's xfirep

* fire_hb driver
xfiren fire_hb pulse 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; the one-shot's own
xfirep fire_hb pulse vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; the one-shot's own

* the one-shot's other gates on fire_hb
* Each device of the one-shot that fire_hb drives is here with its channel tied to its rail.
xsampleclear vdd fire_hb vdd vdd sg13_hv_pmos w=0.3u l=0.45u    ; the one-shot's xsampleclear
xkeepn 0 fire_hb 0 0 sg13_hv_nmos w=0.3u l=2u    ; the one-shot's xkeepn
xtimep vdd fire_hb vdd vdd sg13_hv_pmos w=2u l=0.45u    ; the one-shot's xtimep
xtimen 0 fire_hb 0 0 sg13_hv_nmos w=0.3u l=0.45u    ; the one-shot's xtimen

* shifter under test
xdown fire_hb fire vddl 0 havlic_ls_down

* one prescaler input
xload sink fire vddl 0 sg13g2_buf_1    ; the kit's smallest buffer, as the prescaler's input load

.control
set num_threads=1
save fire_hb fire vdd vddl
tran 5p 15n

* Read the two thresholds from the supplies.
let supply = -1
let supply_low = -1
meas tran supply find v(vdd) at=4n
meas tran supply_low find v(vddl) at=4n
let half = supply / 2
let half_low = supply_low / 2

* time both edges
* fire rises when fire_hb falls, at the start of the photon pulse, and falls at its end.
let input_fall = -1
let input_rise = -1
let output_rise = -1
let output_fall = -1
meas tran input_fall when v(fire_hb)=$&half fall=1
meas tran input_rise when v(fire_hb)=$&half rise=1
meas tran output_rise when v(fire)=$&half_low rise=1
meas tran output_fall when v(fire)=$&half_low fall=1
if supply < 0 | supply_low < 0 | input_fall < 0 | input_rise < 0 | output_rise < 0 | output_fall < 0
  echo "Error: an edge of fire_hb or fire was not found"
  quit 1
end

* report both delays, the later one and their difference
let rise_ns = (output_rise - input_fall) * 1e9
let fall_ns = (output_fall - input_rise) * 1e9
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
let skew_ns = fall_ns - rise_ns
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
