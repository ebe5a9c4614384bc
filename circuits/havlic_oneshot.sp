* Havlic photon one-shot
.subckt havlic_oneshot anode gate_t gate_c isense fire_hb vdd vss

* bias from isense
xsensediode isense isense vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; 0.1 uA in moderate inversion
xbiascopy bias_p isense vss vss sg13_hv_nmos w=0.5u l=32u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; 10/32 of it, 31 nA, to keep the static share small
xbiasdiode bias_p bias_p vdd vdd sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; long, so 31 nA gives the gate voltage of the sense and ramp sources

* hold bias_p still
* The sense and ramp sources kick bias_p at every photon, and its 31 nA diode recovers from a rise
* far slower than from a fall, so without the capacitor the dead time grows over a train of photons.
xdecouple bias_p vdd cap_cmim w=18u l=18u                                                                ; 0.5 pF keeps each kick to a few mV

* sense stage
* The pull-up is a 1.8 uA source, so the slow anode fall costs little crowbar charge.
xsense sensed anode vss vss sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u            ; 2 fF on the anode, trips early in the anode rise
xlimit sensed bias_p vdd vdd sg13_hv_pmos w=2.2u l=1u as=0.748p ad=0.748p ps=5.08u pd=5.08u              ; 59 times the bias diode's W/L, 1.8 uA

* snap the slow edge
* The snap inverter trips early on the slow rise of sensed, and the hold path then finishes the rise.
* The anode device in the hold path opens it during an avalanche, so the sense device never fights it.
* The snap node also starts the sampler clock, so no second inverter draws crowbar current on the slow rise.
xsnapn snap sensed vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; minimum
xsnapp snap sensed vdd vdd sg13_hv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; weak and long, low trip point, little crowbar, paces the anode path
xholdp1 hold_x snap vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; minimum, snaps sensed high once snap trips
xholdp2 sensed anode hold_x vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; off with the anode at the top of its swing

* clock the sampler
* The sampler closes its pull-down on clock_b and its pull-up one inverter later, which
* balances the closing gate edge, decided by the pull-up, against the opening one.
xclockbn clock_b snap vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; minimum
xclockbp clock_b snap vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; minimum, the rise ends the dead time and is not timed
xclockn clock clock_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; minimum
xclockp clock clock_b vdd vdd sg13_hv_pmos w=0.45u l=0.45u as=0.153p ad=0.153p ps=1.58u pd=1.58u         ; paces the anode path against the gate path
xwireclock clock vss cparasitic c=2f                                                                      ; estimated wire to the sampler
xwireclockb clock_b vss cparasitic c=2f                                                                  ; estimated wire to the sampler and the set devices

* remember the last gate state
* Both shifter outputs are low for a moment at each gate edge, so the stage needs the state before it.
xrememberp1 remember_x gate_t vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum NOR, off the timed path
xrememberp2 remember remember_b remember_x vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum NOR
xremembern1 remember gate_t vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum
xremembern2 remember remember_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xforgetp1 forget_x gate_c vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; minimum NOR, off the timed path
xforgetp2 remember_b remember forget_x vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum NOR
xforgetn1 remember_b gate_c vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum
xforgetn2 remember_b remember vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum

* open on the falling edge of gate_c
xopenp1 open_x remember_b vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; wider, two PMOS in series on the opening edge
xopenp2 open gate_c open_x vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; wider, two PMOS in series on the opening edge
xopenn1 open gate_c vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; minimum, the fall is not timed
xopenn2 open remember_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; minimum

* close on the falling edge of gate_t
xclosep1 gate_x open vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; minimum, paces the closing edge against the opening one
xclosep2 gate_hb gate_t gate_x vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; minimum, paces the closing edge against the opening one
xclosen1 gate_hb gate_t vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; minimum, gate_t only holds gate_hb low
xclosen2 gate_hb open vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; fast opening edge
xgaten gate_h gate_hb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; minimum
xgatep gate_h gate_hb vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u          ; twice the NMOS width for equal edges
xwiregate gate_h vss cparasitic c=3f                                                                     ; estimated wire from the gate stage to the sampler

* sample gate_h
* The sampler is transparent while the anode is low and floats while it is high, at most 15 ns.
xsamplep1 sample_x gate_h vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; minimum
xsamplep2 sample_b clock sample_x vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; clock device next to the floating node
xsamplen1 sample_b clock_b sample_y vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, clock device next to the floating node
xsamplen2 sample_y gate_h vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; minimum
xsampleclear sample_b fire_hb vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum, empties the sampler once the latch has set

* set the pulse latch
* Put the sampled device at the supply side, so the rising latch does not couple into the floating sampler.
* The pulse node holds its high level as charge for the few ns of the pulse, so only its low level has a keeper.
xsetp1 set_x sample_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u          ; overrides the weak keeper, small load on sample_b
xsetp2 pulse clock_b set_x vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; overrides the weak keeper, small load on clock_b
xfiren fire_hb pulse vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; drives ls_down and the one-shot
xfirep fire_hb pulse vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u           ; twice the NMOS width for equal edges
xkeepn pulse fire_hb vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; weak, the set path overrides it
xclearpulse pulse clear vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; wide, so pulse falls soon after clear passes its threshold and its wiring counts little

* time the pulse
* A starved pull-up ramps clear from the start of the pulse, and clear ends it once it passes the threshold of the clear device.
* The switch sits at the supply side, so no charge waits on the ramp node between photons.
* The timing capacitor sets the ramp, so the drawn wire on clear moves the pulse by a few percent.
xtimep timed_x fire_hb vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; wide, its drop would starve the ramp and spread the pulse over the corners
xstarve clear bias_p timed_x vdd sg13_hv_pmos w=4.5u l=0.45u as=1.53p ad=1.53p ps=9.68u pd=9.68u          ; about 9 uA from bias_p ramps the timing capacitor to the clear threshold in 2.5 ns
xtiming clear vss cap_cmim w=4u l=4u                                                                     ; 25 fF, over five times the ramp node's own devices, so 1 to 2 fF of drawn wire moves the pulse by under 0.2 ns
xtimen clear fire_hb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; minimum, empties the ramp after the pulse
.ends havlic_oneshot
