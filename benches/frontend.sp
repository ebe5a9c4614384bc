Havlic front-end block bench

.include $ROOT/benches/lib/spad.sp

* photon and gate schedule
* Each 100 ns period opens one 3.9 ns gate at period start + 50 ns and may hold one photon.
* The control section moves the photons once it has measured the gate pin's edges.
.param period=100n gate_delay=50n gate_width=3.9n
.param photon0=20n photon1=2u photon2=2u photon3=2u photon4=2u photon5=2u

* supplies, split to meter each block
vfrontend vdd_frontend 0 {vdd}
vshift vdd_shift 0 {vdd}
vshiftl vddl_shift 0 {vddl}
vdown vddl_down 0 {vddl}
vlogic vddl_logic 0 {vddl}

* bias currents
* Bench sources stand in for havlic_bias in this block bench only.
vbias vdd_bias 0 {vdd}
iquench vdd_bias iq 0.5u
isense vdd_bias isense 0.25u

* SPAD on the anode
vcathode cathode 0 15
vphoton photon 0 pwl(0 0
+ {photon0} 0 {photon0+10p} 1 {photon0+60p} 1 {photon0+70p} 0
+ {photon1} 0 {photon1+10p} 1 {photon1+60p} 1 {photon1+70p} 0
+ {photon2} 0 {photon2+10p} 1 {photon2+60p} 1 {photon2+70p} 0
+ {photon3} 0 {photon3+10p} 1 {photon3+60p} 1 {photon3+70p} 0
+ {photon4} 0 {photon4+10p} 1 {photon4+60p} 1 {photon4+70p} 0
+ {photon5} 0 {photon5+10p} 1 {photon5+60p} 1 {photon5+70p} 0)
xspad anode cathode photon spad

* gate through the kit buffer
* Eight periods have a gate, and the ninth stays closed for the idle current.
vgatesource gate_source 0 pwl(0 0
+ {0*period+gate_delay} 0 {0*period+gate_delay+50p} {vddl} {0*period+gate_delay+gate_width} {vddl} {0*period+gate_delay+gate_width+50p} 0
+ {1*period+gate_delay} 0 {1*period+gate_delay+50p} {vddl} {1*period+gate_delay+gate_width} {vddl} {1*period+gate_delay+gate_width+50p} 0
+ {2*period+gate_delay} 0 {2*period+gate_delay+50p} {vddl} {2*period+gate_delay+gate_width} {vddl} {2*period+gate_delay+gate_width+50p} 0
+ {3*period+gate_delay} 0 {3*period+gate_delay+50p} {vddl} {3*period+gate_delay+gate_width} {vddl} {3*period+gate_delay+gate_width+50p} 0
+ {4*period+gate_delay} 0 {4*period+gate_delay+50p} {vddl} {4*period+gate_delay+gate_width} {vddl} {4*period+gate_delay+gate_width+50p} 0
+ {5*period+gate_delay} 0 {5*period+gate_delay+50p} {vddl} {5*period+gate_delay+gate_width} {vddl} {5*period+gate_delay+gate_width+50p} 0
+ {6*period+gate_delay} 0 {6*period+gate_delay+50p} {vddl} {6*period+gate_delay+gate_width} {vddl} {6*period+gate_delay+gate_width+50p} 0
+ {7*period+gate_delay} 0 {7*period+gate_delay+50p} {vddl} {7*period+gate_delay+gate_width} {vddl} {7*period+gate_delay+gate_width+50p} 0)
xgatebuffer gate gate_source vddl_logic 0 sg13g2_buf_1
xwiregate gate 0 cparasitic c=3f

* front end
xgateshift gate gate_t gate_c vdd_shift vddl_shift 0 havlic_ls_up
xwiretrue gate_t 0 cparasitic c=3f
xwirecomplement gate_c 0 cparasitic c=3f
xquench anode iq 0 havlic_quench
xoneshot anode gate_t gate_c isense fire_hb vdd_frontend 0 havlic_oneshot
xwirefire fire_hb 0 cparasitic c=3f
xdown fire_hb fire vddl_down 0 havlic_ls_down

* prescaler input bridge as the load
xload fire_buffered fire vddl_logic 0 sg13g2_buf_1

.control
set num_threads=1
save v(anode) v(gate) v(fire) v(vddl_logic) v(vdd_frontend) v(xspad.avalanche) v(xoneshot.sensed)
+ i(vfrontend) i(vshift) i(vshiftl) i(vdown)

* measure the gate pin and the photon lag
echo "frontend: gate edges and photon lag"
tran 20p 62n
let gate_level = v(gate) / v(vddl_logic)
let pin_rise = -1
let pin_fall = -1
let lag_start = -1
meas tran pin_rise when gate_level=0.5 rise=1
meas tran pin_fall when gate_level=0.5 fall=1
meas tran lag_start when v(xspad.avalanche)=0.5 rise=1
if pin_rise < 0 | pin_fall < 0 | lag_start < 0
  echo "frontend: error: gate edge or photon not seen"
  quit 1
end
let rise_delay = pin_rise - 50n
let fall_delay = pin_fall - 53.9n
let photon_lag = lag_start - 20n

* place the schedule's photons
* Periods 1 and 4 hold photons 0.5 ns outside the gate, periods 2 and 3 photons 0.5 ns inside.
let photon_time = 51.95n - photon_lag
alterparam photon0 = $&photon_time
let photon_time = 150n + rise_delay - 0.5n - photon_lag
alterparam photon1 = $&photon_time
let photon_time = 250n + rise_delay + 0.5n - photon_lag
alterparam photon2 = $&photon_time
let photon_time = 353.9n + fall_delay - 0.5n - photon_lag
alterparam photon3 = $&photon_time
let photon_time = 453.9n + fall_delay + 0.5n - photon_lag
alterparam photon4 = $&photon_time
let photon_time = 551.95n - photon_lag
alterparam photon5 = $&photon_time
reset

* run the schedule
echo "frontend: schedule of 9 periods"
tran 50p 900n
let supply_high = v(vdd_frontend)
let supply_low = v(vddl_logic)
meas tran vdd_level find supply_high at=1n
meas tran vddl_level find supply_low at=1n
let fire_level = v(fire) / supply_low
let sensed_level = v(xoneshot.sensed) / supply_high

* dead time and pulse width of the first photon
let avalanche_start = -1
let sense_release = -1
let fire_rise = -1
let fire_fall = -1
meas tran avalanche_start when v(xspad.avalanche)=0.5 rise=1
meas tran sense_release when sensed_level=0.5 rise=1 from=45n
meas tran fire_rise when fire_level=0.5 rise=1 from=45n
meas tran fire_fall when fire_level=0.5 fall=1 from=45n
if avalanche_start < 0 | sense_release < 0 | fire_rise < 0 | fire_fall < 0
  echo "frontend: error: first photon not seen"
  quit 1
end
let dead_ns = (sense_release - avalanche_start) * 1e9
let pulse_ns = (fire_fall - fire_rise) * 1e9
echo "dead_ns = $&dead_ns"
echo "pulse_ns = $&pulse_ns"

* decide each edge photon
meas tran fire_outside_open max fire_level from=145n to=165n
meas tran fire_inside_open max fire_level from=245n to=265n
meas tran fire_inside_close max fire_level from=345n to=365n
meas tran fire_outside_close max fire_level from=445n to=465n
let gate_wrong = 0
if fire_outside_open > 0.5
  let gate_wrong = gate_wrong + 1
  echo "frontend: photon 0.5 ns before the gate was counted"
end
if fire_inside_open < 0.5
  let gate_wrong = gate_wrong + 1
  echo "frontend: photon 0.5 ns after the opening edge was lost"
end
if fire_inside_close < 0.5
  let gate_wrong = gate_wrong + 1
  echo "frontend: photon 0.5 ns before the closing edge was lost"
end
if fire_outside_close > 0.5
  let gate_wrong = gate_wrong + 1
  echo "frontend: photon 0.5 ns after the gate was counted"
end
echo "gate_wrong = $&gate_wrong"

* meter the photon and gate energy
* Period 5 holds a gate and a photon, period 7 only a gate, period 8 neither.
* The photon's share is its own charge on the one-shot's supply, the one-shot's idle current and ls_down.
* The gate's share is its charge on the gate shifter and on the one-shot's gate stage.
meas tran charge_photon integ i(vfrontend) from=540n to=640n
meas tran charge_gate integ i(vfrontend) from=740n to=840n
meas tran charge_shift_gate integ i(vshift) from=740n to=840n
meas tran charge_shiftl_gate integ i(vshiftl) from=740n to=840n
meas tran charge_down integ i(vdown) from=540n to=640n
meas tran charge_idle integ i(vfrontend) from=800n to=900n
let frontend_uw = -(vdd_level * (charge_photon - charge_gate + charge_idle) + vddl_level * charge_down) / 100n * 1e6
let gate_uw = -(vdd_level * (charge_gate - charge_idle + charge_shift_gate) + vddl_level * charge_shiftl_gate) / 100n * 1e6
echo "frontend_uw = $&frontend_uw"
echo "gate_uw = $&gate_uw"

* find where each gate edge decides
* Each run holds one photon near the first gate, and 7 halvings of the 1 ns span leave 8 ps.
* The offset is the photon's avalanche start minus the gate pin's 50 % crossing.
alterparam photon1 = 2u
alterparam photon2 = 2u
alterparam photon3 = 2u
alterparam photon4 = 2u
alterparam photon5 = 2u
foreach edge 0 1
  set inside = 0.5e-9
  set outside = -0.5e-9
  if $edge = 1
    set inside = -0.5e-9
    set outside = 0.5e-9
  end
  set inside_offset = 0
  set outside_offset = 0
  repeat 7
    let trial = ($inside + $outside) / 2
    if $edge = 0
      let photon_time = 50n + trial
    else
      let photon_time = 53.9n + trial
    end
    set trial = "$&trial"
    alterparam photon0 = $&photon_time
    reset
    tran 20p 62n
    let gate_level = v(gate) / v(vddl_logic)
    let fire_level = v(fire) / v(vddl_logic)
    let edge_time = -1
    let photon_start = -1
    if $edge = 0
      meas tran edge_time when gate_level=0.5 rise=1
    else
      meas tran edge_time when gate_level=0.5 fall=1
    end
    meas tran photon_start when v(xspad.avalanche)=0.5 rise=1
    if edge_time < 0 | photon_start < 0
      echo "frontend: error: gate edge or photon not seen in the search"
      quit 1
    end
    meas tran fire_found max fire_level from=45n to=62n
    let offset = photon_start - edge_time
    if fire_found > 0.5
      set inside = $trial
      set inside_offset = "$&offset"
    else
      set outside = $trial
      set outside_offset = "$&offset"
    end
  end
  let inside_offset = $inside_offset
  let outside_offset = $outside_offset
  if inside_offset = 0 | outside_offset = 0
    echo "frontend: error: the search never saw both outcomes"
    quit 1
  end
  let edge_offset_ns = (inside_offset + outside_offset) / 2 * 1e9
  if $edge = 0
    echo "open_offset_ns = $&edge_offset_ns"
  else
    echo "close_offset_ns = $&edge_offset_ns"
  end
end
.endc
.end
