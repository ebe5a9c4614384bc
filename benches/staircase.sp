Havlic staircase of 100 steps

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Draw 1.0 uA out of the iref pin through a 1 GOhm sink.
isink iref 0 dc 1u
rsink iref 0 1g

* pump, reset and read select
vpump pump_in 0 pwl(
+ 0 0
+ 1500n 0 1500.1n {vddl} 1510n {vddl} 1510.1n 0
+ 1700n 0 1700.1n {vddl} 1710n {vddl} 1710.1n 0
+ 1900n 0 1900.1n {vddl} 1910n {vddl} 1910.1n 0
+ 2100n 0 2100.1n {vddl} 2110n {vddl} 2110.1n 0
+ 2300n 0 2300.1n {vddl} 2310n {vddl} 2310.1n 0
+ 2500n 0 2500.1n {vddl} 2510n {vddl} 2510.1n 0
+ 2700n 0 2700.1n {vddl} 2710n {vddl} 2710.1n 0
+ 2900n 0 2900.1n {vddl} 2910n {vddl} 2910.1n 0
+ 3100n 0 3100.1n {vddl} 3110n {vddl} 3110.1n 0
+ 3300n 0 3300.1n {vddl} 3310n {vddl} 3310.1n 0
+ 3500n 0 3500.1n {vddl} 3510n {vddl} 3510.1n 0
+ 3700n 0 3700.1n {vddl} 3710n {vddl} 3710.1n 0
+ 3900n 0 3900.1n {vddl} 3910n {vddl} 3910.1n 0
+ 4100n 0 4100.1n {vddl} 4110n {vddl} 4110.1n 0
+ 4300n 0 4300.1n {vddl} 4310n {vddl} 4310.1n 0
+ 4500n 0 4500.1n {vddl} 4510n {vddl} 4510.1n 0
+ 4700n 0 4700.1n {vddl} 4710n {vddl} 4710.1n 0
+ 4900n 0 4900.1n {vddl} 4910n {vddl} 4910.1n 0
+ 5100n 0 5100.1n {vddl} 5110n {vddl} 5110.1n 0
+ 5300n 0 5300.1n {vddl} 5310n {vddl} 5310.1n 0
+ 5500n 0 5500.1n {vddl} 5510n {vddl} 5510.1n 0
+ 5700n 0 5700.1n {vddl} 5710n {vddl} 5710.1n 0
+ 5900n 0 5900.1n {vddl} 5910n {vddl} 5910.1n 0
+ 6100n 0 6100.1n {vddl} 6110n {vddl} 6110.1n 0
+ 6300n 0 6300.1n {vddl} 6310n {vddl} 6310.1n 0
+ 6500n 0 6500.1n {vddl} 6510n {vddl} 6510.1n 0
+ 6700n 0 6700.1n {vddl} 6710n {vddl} 6710.1n 0
+ 6900n 0 6900.1n {vddl} 6910n {vddl} 6910.1n 0
+ 7100n 0 7100.1n {vddl} 7110n {vddl} 7110.1n 0
+ 7300n 0 7300.1n {vddl} 7310n {vddl} 7310.1n 0
+ 7500n 0 7500.1n {vddl} 7510n {vddl} 7510.1n 0
+ 7700n 0 7700.1n {vddl} 7710n {vddl} 7710.1n 0
+ 7900n 0 7900.1n {vddl} 7910n {vddl} 7910.1n 0
+ 8100n 0 8100.1n {vddl} 8110n {vddl} 8110.1n 0
+ 8300n 0 8300.1n {vddl} 8310n {vddl} 8310.1n 0
+ 8500n 0 8500.1n {vddl} 8510n {vddl} 8510.1n 0
+ 8700n 0 8700.1n {vddl} 8710n {vddl} 8710.1n 0
+ 8900n 0 8900.1n {vddl} 8910n {vddl} 8910.1n 0
+ 9100n 0 9100.1n {vddl} 9110n {vddl} 9110.1n 0
+ 9300n 0 9300.1n {vddl} 9310n {vddl} 9310.1n 0
+ 9500n 0 9500.1n {vddl} 9510n {vddl} 9510.1n 0
+ 9700n 0 9700.1n {vddl} 9710n {vddl} 9710.1n 0
+ 9900n 0 9900.1n {vddl} 9910n {vddl} 9910.1n 0
+ 10100n 0 10100.1n {vddl} 10110n {vddl} 10110.1n 0
+ 10300n 0 10300.1n {vddl} 10310n {vddl} 10310.1n 0
+ 10500n 0 10500.1n {vddl} 10510n {vddl} 10510.1n 0
+ 10700n 0 10700.1n {vddl} 10710n {vddl} 10710.1n 0
+ 10900n 0 10900.1n {vddl} 10910n {vddl} 10910.1n 0
+ 11100n 0 11100.1n {vddl} 11110n {vddl} 11110.1n 0
+ 11300n 0 11300.1n {vddl} 11310n {vddl} 11310.1n 0
+ 11500n 0 11500.1n {vddl} 11510n {vddl} 11510.1n 0
+ 11700n 0 11700.1n {vddl} 11710n {vddl} 11710.1n 0
+ 11900n 0 11900.1n {vddl} 11910n {vddl} 11910.1n 0
+ 12100n 0 12100.1n {vddl} 12110n {vddl} 12110.1n 0
+ 12300n 0 12300.1n {vddl} 12310n {vddl} 12310.1n 0
+ 12500n 0 12500.1n {vddl} 12510n {vddl} 12510.1n 0
+ 12700n 0 12700.1n {vddl} 12710n {vddl} 12710.1n 0
+ 12900n 0 12900.1n {vddl} 12910n {vddl} 12910.1n 0
+ 13100n 0 13100.1n {vddl} 13110n {vddl} 13110.1n 0
+ 13300n 0 13300.1n {vddl} 13310n {vddl} 13310.1n 0
+ 13500n 0 13500.1n {vddl} 13510n {vddl} 13510.1n 0
+ 13700n 0 13700.1n {vddl} 13710n {vddl} 13710.1n 0
+ 13900n 0 13900.1n {vddl} 13910n {vddl} 13910.1n 0
+ 14100n 0 14100.1n {vddl} 14110n {vddl} 14110.1n 0
+ 14300n 0 14300.1n {vddl} 14310n {vddl} 14310.1n 0
+ 14500n 0 14500.1n {vddl} 14510n {vddl} 14510.1n 0
+ 14700n 0 14700.1n {vddl} 14710n {vddl} 14710.1n 0
+ 14900n 0 14900.1n {vddl} 14910n {vddl} 14910.1n 0
+ 15100n 0 15100.1n {vddl} 15110n {vddl} 15110.1n 0
+ 15300n 0 15300.1n {vddl} 15310n {vddl} 15310.1n 0
+ 15500n 0 15500.1n {vddl} 15510n {vddl} 15510.1n 0
+ 15700n 0 15700.1n {vddl} 15710n {vddl} 15710.1n 0
+ 15900n 0 15900.1n {vddl} 15910n {vddl} 15910.1n 0
+ 16100n 0 16100.1n {vddl} 16110n {vddl} 16110.1n 0
+ 16300n 0 16300.1n {vddl} 16310n {vddl} 16310.1n 0
+ 16500n 0 16500.1n {vddl} 16510n {vddl} 16510.1n 0
+ 16700n 0 16700.1n {vddl} 16710n {vddl} 16710.1n 0
+ 16900n 0 16900.1n {vddl} 16910n {vddl} 16910.1n 0
+ 17100n 0 17100.1n {vddl} 17110n {vddl} 17110.1n 0
+ 17300n 0 17300.1n {vddl} 17310n {vddl} 17310.1n 0
+ 17500n 0 17500.1n {vddl} 17510n {vddl} 17510.1n 0
+ 17700n 0 17700.1n {vddl} 17710n {vddl} 17710.1n 0
+ 17900n 0 17900.1n {vddl} 17910n {vddl} 17910.1n 0
+ 18100n 0 18100.1n {vddl} 18110n {vddl} 18110.1n 0
+ 18300n 0 18300.1n {vddl} 18310n {vddl} 18310.1n 0
+ 18500n 0 18500.1n {vddl} 18510n {vddl} 18510.1n 0
+ 18700n 0 18700.1n {vddl} 18710n {vddl} 18710.1n 0
+ 18900n 0 18900.1n {vddl} 18910n {vddl} 18910.1n 0
+ 19100n 0 19100.1n {vddl} 19110n {vddl} 19110.1n 0
+ 19300n 0 19300.1n {vddl} 19310n {vddl} 19310.1n 0
+ 19500n 0 19500.1n {vddl} 19510n {vddl} 19510.1n 0
+ 19700n 0 19700.1n {vddl} 19710n {vddl} 19710.1n 0
+ 19900n 0 19900.1n {vddl} 19910n {vddl} 19910.1n 0
+ 20100n 0 20100.1n {vddl} 20110n {vddl} 20110.1n 0
+ 20300n 0 20300.1n {vddl} 20310n {vddl} 20310.1n 0
+ 20500n 0 20500.1n {vddl} 20510n {vddl} 20510.1n 0
+ 20700n 0 20700.1n {vddl} 20710n {vddl} 20710.1n 0
+ 20900n 0 20900.1n {vddl} 20910n {vddl} 20910.1n 0
+ 21100n 0 21100.1n {vddl} 21110n {vddl} 21110.1n 0
+ 21300n 0 21300.1n {vddl} 21310n {vddl} 21310.1n 0)
vrst rst_in 0 pwl(0 {vddl} 1u {vddl} 1.0001u 0)
vrdsel rdsel_in 0 dc {vddl}

* trim code
vtrim0 trim0_in 0 dc {vddl}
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
save v(out) v(iref)
tran 2n 22.5u

* Write out against time for the staircase measurement.
set wr_singlescale
set wr_vecnames
let out = v(out)
wrdata staircase.txt out

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=22u
if iref_volts < 0
  echo "error: the measure of iref failed"
else
  let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
