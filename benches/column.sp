Havlic shared column line

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* Draw 1.0 uA out of the iref pin through a 1 GOhm sink.
isink iref 0 dc 1u
rsink iref 0 1g

* Read the first buffer from 1 us to 3 us, then the second from 3 us to 5 us.
vsel_a sel_a_in 0 pwl(0 0 1u 0 1.0001u {vddl} 3u {vddl} 3.0001u 0)
vsel_b sel_b_in 0 pwl(0 0 3u 0 3.0001u {vddl} 5u {vddl} 5.0001u 0)
vsel_c sel_c_in 0 dc {vddl}
xbsel_a sel_a sel_a_in vddl 0 sg13g2_buf_1
xbsel_b sel_b sel_b_in vddl 0 sg13g2_buf_1
xbsel_c sel_c sel_c_in vddl 0 sg13g2_buf_1
xlsel_a sel_a rdsel_ha rdsel_hba vdd vddl 0 havlic_ls_up
xlsel_b sel_b rdsel_hb rdsel_hbb vdd vddl 0 havlic_ls_up
xlsel_c sel_c rdsel_hc rdsel_hbc vdd vddl 0 havlic_ls_up

* bias, and a core that sets vbp
* Hold that core in reset, because its floating integrator defeated the operating point at ff, 0 C.
vpump pump_in 0 dc 0
vrst rst_in 0 dc {vddl}
xbpump pump pump_in vddl 0 sg13g2_buf_1
xbrst rst rst_in vddl 0 sg13g2_buf_1
xlpump pump pump_h pump_hb vdd vddl 0 havlic_ls_up
xlrst rst rst_h rst_hb vdd vddl 0 havlic_ls_up
xbias vbp iq isense vcas vrst rst_h vdd 0 havlic_bias
xcore int_core iref vbp vcas vrst pump_h rst_h 0 0 0 0 vdd vdd vdd vdd vdd 0 havlic_core
xquench_diode iq iq 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_diode isense isense 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold each integrator at the reset level or at full scale. Sources stand in
* for held integrators here, because a floating int defeats the operating point.
vint_a int_a 0 0.2
vint_b int_b 0 1.7
vint_c int_c 0 1.7

* two buffers on the shared line, and a lone one at full scale for reference
xbuffer_a int_a out vbp rdsel_ha rdsel_hba vdd 0 havlic_buffer
xbuffer_b int_b out vbp rdsel_hb rdsel_hbb vdd 0 havlic_buffer
xbuffer_c int_c alone vbp rdsel_hc rdsel_hbc vdd 0 havlic_buffer
xline out 0 cparasitic c=2p
xalone alone 0 cparasitic c=2p

* lone reference at the reset level
vint_d int_d 0 0.2
xbuffer_d int_d alone_low vbp rdsel_hc rdsel_hbc vdd 0 havlic_buffer
xalone_low alone_low 0 cparasitic c=2p

.control
set num_threads=1
save v(out) v(alone) v(alone_low) v(iref)
tran 2n 5u

* Compare each read, 1 us after its select, with a lone buffer.
let read_a = -1
let read_b = -1
let lone_low = -1
let lone_high = -1
meas tran read_a find v(out) at=2u
meas tran lone_low find v(alone_low) at=2u
meas tran read_b find v(out) at=4u
meas tran lone_high find v(alone) at=4u
if read_a < 0 or read_b < 0 or lone_low < 0 or lone_high < 0
  echo "error: a measure of the line failed"
else
  let error_a = abs(read_a - lone_low) / 0.015
  let error_b = abs(read_b - lone_high) / 0.015
  let column_error_step = error_a
  if error_b > error_a
    let column_error_step = error_b
  end
  echo "column_error_low_step = $&error_a"
  echo "column_error_high_step = $&error_b"
  echo "column_error_step = $&column_error_step"
end

* Report the pin current.
let iref_volts = -1
meas tran iref_volts find v(iref) at=4.9u
if iref_volts < 0
  echo "error: the measure of iref failed"
else
  let iref_ua = (1e-6 + iref_volts / 1e9) * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
