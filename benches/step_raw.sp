Havlic step before trim

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Draw 1.0 uA out of the iref pin through a 1 GOhm sink.
isink iref 0 dc 1u
rsink iref 0 1g

* eight pump pulses of one clock period
vpump pump_in 0 pwl(
+ 0 0
+ 1500n 0 1500.1n {vddl} 1510n {vddl} 1510.1n 0
+ 1700n 0 1700.1n {vddl} 1710n {vddl} 1710.1n 0
+ 1900n 0 1900.1n {vddl} 1910n {vddl} 1910.1n 0
+ 2100n 0 2100.1n {vddl} 2110n {vddl} 2110.1n 0
+ 2300n 0 2300.1n {vddl} 2310n {vddl} 2310.1n 0
+ 2500n 0 2500.1n {vddl} 2510n {vddl} 2510.1n 0
+ 2700n 0 2700.1n {vddl} 2710n {vddl} 2710.1n 0
+ 2900n 0 2900.1n {vddl} 2910n {vddl} 2910.1n 0)

* reset, read select and trim code 8
vrst rst_in 0 pwl(0 {vddl} 1u {vddl} 1.0001u 0)
vrdsel rdsel_in 0 dc {vddl}
vtrim0 trim0_in 0 dc 0
vtrim1 trim1_in 0 dc 0
vtrim2 trim2_in 0 dc 0
vtrim3 trim3_in 0 dc {vddl}

* kit buffers on vddl
xbpump pump pump_in vddl 0 sg13g2_buf_1
xbrst rst rst_in vddl 0 sg13g2_buf_1
xbrdsel rdsel rdsel_in vddl 0 sg13g2_buf_1
xbtrim0 trim0 trim0_in vddl 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vddl 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vddl 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vddl 0 sg13g2_buf_1

* level shifters
xlpump pump pump_h pump_hb vdd vddl 0 havlic_ls_up
xlrst rst rst_h rst_hb vdd vddl 0 havlic_ls_up
xlrdsel rdsel rdsel_h rdsel_hb vdd vddl 0 havlic_ls_up
xltrim0 trim0 trim_h0 trim_hb0 vdd vddl 0 havlic_ls_up
xltrim1 trim1 trim_h1 trim_hb1 vdd vddl 0 havlic_ls_up
xltrim2 trim2 trim_h2 trim_hb2 vdd vddl 0 havlic_ls_up
xltrim3 trim3 trim_h3 trim_hb3 vdd vddl 0 havlic_ls_up

* counter blocks
xbias vbp iq isense vcas vrst vdd 0 havlic_bias
xcore int iref vbp vcas vrst pump_h pump_hb rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd 0 havlic_core
xbuffer int out vbp rdsel_h rdsel_hb vdd 0 havlic_buffer

* Load iq and isense with the NMOS diodes that quench and one-shot hold.
xquench_diode iq iq 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_diode isense isense 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* column line
cline out 0 2p

* Tighten the tolerance, because a step is 1 % of the integrator's swing.
.option reltol=1e-4

.control
set num_threads=1
save v(out) v(int) i(vsupply) v(iref)
tran 1n 4u

* Measure out before the first pulse and 1 us after the last.
let first = -1
let last = -1
meas tran first find v(out) at=1.45u
meas tran last find v(out) at=3.9u
if first < 0 or last < 0
  echo "error: a measure of out failed"
else
  let step = (last - first) / 8 * 1000
  echo "step_mv = $&step"
end

* Report the pin current at the end of the run.
let iref_current = -1
meas tran iref_current find v(iref) at=3.9u
let iref_ua = (1e-6 + iref_current / 1e9) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
