Havlic noise at the operating points

* Give the supply an ac value, which the noise runs need as their input.
vsupply vdd 0 dc {vdd} ac 1
vlogic vddl 0 {vddl}

* Draw 1.0 uA out of each iref pin through a 1 GOhm sink.
isink iref 0 dc 1u
rsink iref 0 1g
isink_reset iref_reset 0 dc 1u
rsink_reset iref_reset 0 1g

* logic levels: pump on, reset off, read select on, trim code 8
vhigh high_in 0 dc {vddl}
vlow low_in 0 dc 0
xbhigh high high_in vddl 0 sg13g2_buf_1
xblow low low_in vddl 0 sg13g2_buf_1
xlhigh high level_h level_hb vdd vddl 0 havlic_ls_up
xllow low low_h low_hb vdd vddl 0 havlic_ls_up

* Hold int at mid-scale and sense its current. The transresistance of
* 1 MOhm turns the pump's noise current into volts at sense.
xbias vbp iq isense vcas vrst low_h vdd 0 havlic_bias
xcore int iref vbp vcas vrst level_h low_h low_h low_h low_h level_h low_hb low_hb low_hb level_hb vdd 0 havlic_core
xquench_diode iq iq 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_diode isense isense 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vhold hold 0 dc 1.0
vprobe int hold dc 0
hsense sense 0 vprobe 1e6

* buffer on the held int, loaded by the column line
xbuffer int out vbp level_h level_hb vdd 0 havlic_buffer
cline out 0 2p

* A second core sits in reset, pump off, so int_reset carries the reset kTC.
xbias_reset vbp_reset iq_reset isense_reset vcas_reset vrst_reset level_h vdd 0 havlic_bias
xcore_reset int_reset iref_reset vbp_reset vcas_reset vrst_reset low_h level_h low_h low_h low_h low_h low_hb low_hb low_hb low_hb vdd 0 havlic_core
xquench_reset iq_reset iq_reset 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_reset isense_reset isense_reset 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* A lone rppd like the reset level's load, fed from a noiseless source,
* shows whether the resistor model makes thermal noise.
icheck 0 check dc 1u ac 1
xcheck check 0 0 rppd w=0.5u l=38u b=9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Record the operating point that the noise runs linearise.
op
let pump_ua = i(vprobe) * 1e6
let out_v = v(out)
let reset_v = v(int_reset)
let check_ohm = v(check) / 1e-6
echo "pump_ua = $&pump_ua"
echo "out_v = $&out_v"
echo "reset_level_v = $&reset_v"
echo "check_ohm = $&check_ohm"
if abs(pump_ua) < 1 or out_v < 0.5 or reset_v < 0.05
  echo "error: an operating point is off"
  quit
end
set check_ohm = "$&check_ohm"

* Write each spectrum as density against frequency.
noise v(sense) vsupply dec 20 1 1g
setplot noise1
let density = onoise_spectrum
wrdata noise_pump.txt density

noise v(out) vsupply dec 20 1 1g
setplot noise3
let density = onoise_spectrum
wrdata noise_buffer.txt density

noise v(int_reset) vsupply dec 20 1 1g
setplot noise5
let density = onoise_spectrum
wrdata noise_reset.txt density

noise v(check) icheck dec 20 1 1g
setplot noise7
let density = onoise_spectrum
let resistance = density * 0 + $check_ohm
wrdata noise_check.txt density resistance
.endc
.end
