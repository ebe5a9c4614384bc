Havlic level shifter up delays

* The configuration lists the shifter alone, so the deck brings the one-shot as a schematic.
.include $ROOT/circuits/havlic_oneshot.sp

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* input driver
* A kit buffer on vddl drives the pin, as the prescaler's cells do, from a source with 100 ps edges.
vsource source 0 pulse(0 {vddl} 2n 100p 100p 10n 40n)
xdrive in source vddl 0 sg13g2_buf_1

* shifter
xdut in out outb vdd vddl 0 havlic_ls_up

* loads of the gate shifter
* out is gate_t and outb is gate_c, each on the one-shot's inputs and the top level's 3 fF wire.
* The one-shot waits with its anode low and its sense bias at the bias block's 0.1 uA.
vanode anode 0 0
isense vdd isense 100n
xoneshot anode out outb isense fire_hb vdd 0 havlic_oneshot
xw_gate_t out 0 cparasitic c=3f
xw_gate_c outb 0 cparasitic c=3f

.control
set num_threads=1

* run both input edges
* Cap the step at 5 ps, a fiftieth of the edges timed.
tran 5p 24n

* find the half levels
let supply_high = -1
let supply_low = -1
meas tran supply_high find v(vdd) at=1n
meas tran supply_low find v(vddl) at=1n
if supply_high < 0 | supply_low < 0
  echo "error: the supply measures failed"
  quit 1
end
let half_high = supply_high / 2
let half_low = supply_low / 2

* time the input's crossings
let in_rise = -1
let in_fall = -1
meas tran in_rise when v(in)=$&half_low rise=1
meas tran in_fall when v(in)=$&half_low fall=1

* time the falling outputs
let outb_low = -1
let out_low = -1
meas tran outb_low when v(outb)=$&half_high fall=1
meas tran out_low when v(out)=$&half_high fall=1
if in_rise < 0 | in_fall < 0 | outb_low < 0 | out_low < 0
  echo "error: an edge of in, out or outb was not found"
  quit 1
end

* report both delays, their difference and the later one
let outb_fall_ns = (outb_low - in_rise) * 1e9
let out_fall_ns = (out_low - in_fall) * 1e9
let skew_ns = outb_fall_ns - out_fall_ns
let delay_ns = outb_fall_ns
if out_fall_ns > delay_ns
  let delay_ns = out_fall_ns
end
echo "outb_fall_ns = $&outb_fall_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "skew_ns = $&skew_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
