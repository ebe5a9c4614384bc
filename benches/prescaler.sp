Havlic prescaler check
.include $ROOT/benches/lib/prescaler_cosim.sp

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* reset for the first 20 ns
vrst rst_source 0 pwl(0 {vddl} 20n {vddl} 20.1n 0)
xrst_driver rst rst_source vddl 0 sg13g2_buf_1

* clock at 100 MHz
vclk clk_source 0 pwl(0 0 0.1n 0 5n 0 5.1n {vddl} 10n {vddl} 10.1n 0) r=0.1n
xclk_driver clk clk_source vddl 0 sg13g2_buf_1

* 17 photon pulses of 2 ns, 25 ns apart
vfire fire_source 0 pwl
+ 0 0 40n 0 40.1n {vddl} 42.0n {vddl} 42.1n 0 65n 0 65.1n {vddl} 67.0n {vddl}
+ 67.1n 0 90n 0 90.1n {vddl} 92.0n {vddl} 92.1n 0 115n 0 115.1n {vddl} 117.0n {vddl}
+ 117.1n 0 140n 0 140.1n {vddl} 142.0n {vddl} 142.1n 0 165n 0 165.1n {vddl} 167.0n {vddl}
+ 167.1n 0 190n 0 190.1n {vddl} 192.0n {vddl} 192.1n 0 215n 0 215.1n {vddl} 217.0n {vddl}
+ 217.1n 0 240n 0 240.1n {vddl} 242.0n {vddl} 242.1n 0 265n 0 265.1n {vddl} 267.0n {vddl}
+ 267.1n 0 290n 0 290.1n {vddl} 292.0n {vddl} 292.1n 0 315n 0 315.1n {vddl} 317.0n {vddl}
+ 317.1n 0 340n 0 340.1n {vddl} 342.0n {vddl} 342.1n 0 365n 0 365.1n {vddl} 367.0n {vddl}
+ 367.1n 0 390n 0 390.1n {vddl} 392.0n {vddl} 392.1n 0 415n 0 415.1n {vddl} 417.0n {vddl}
+ 417.1n 0 440n 0 440.1n {vddl} 442.0n {vddl} 442.1n 0
xfire_driver fire fire_source vddl 0 sg13g2_buf_1

* prescaler
xprescaler fire clk rst pump residue0 residue1 residue2 vddl 0 prescaler

* Load pump with its level shifter and each residue bit with a pin
xpump_shifter pump pump_h pump_hb vdd vddl 0 havlic_ls_up
cresidue0 residue0 0 20f
cresidue1 residue1 0 20f
cresidue2 residue2 0 20f

.control
set num_threads=1
save v(vddl) v(pump) v(residue0) v(residue1) v(residue2)
tran 20p 500n

* Take the logic threshold from the supply
let supply = -1
meas tran supply find v(vddl) at=10n
if supply < 0
  echo "Error: supply not read"
end
let half = supply / 2

* Count the rising edges of pump
let high = v(pump) gt half
let samples = length(high)
let change = high[1,samples-1] - high[0,samples-2]
let pumps = floor(mean((abs(change) + change) / 2) * (samples - 1) + 0.5)

* Measure the first pump pulse
let pump_width = -1
meas tran pump_width trig v(pump) val=$&half rise=1 targ v(pump) val=$&half fall=1
if pump_width < 0
  echo "Error: pump never rose and fell"
end
let pump_ns = pump_width * 1e9

* Read the residue after the last pulse
let bit0 = -1
let bit1 = -1
let bit2 = -1
meas tran bit0 find v(residue0) at=490n
meas tran bit1 find v(residue1) at=490n
meas tran bit2 find v(residue2) at=490n
if bit0 < 0 | bit1 < 0 | bit2 < 0
  echo "Error: residue not read"
end
let residue = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)

echo "pumps = $&pumps"
echo "pump_ns = $&pump_ns"
echo "residue = $&residue"
.endc
.end
