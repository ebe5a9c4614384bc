* Havlic pump latch
.subckt havlic_pump_latch pump_h pump_hb pump_on vdd vss

* The pump shifter's outputs each have one fast falling edge, made by a pull-down, and one slow
* rising edge, made by a weak load whose delay follows both supplies and temperature. The latch
* sets on the fall of pump_hb and clears on the fall of pump_h, so the pump pulse keeps its clk
* period over supply and temperature. Each edge makes a short pulse while its input and the input's
* delayed copy are both low. On the slow rising edge the NMOS on the input holds the pulse node low
* until the delayed copy falls.

* delay the complement
xcdelayn cdelayed pump_hb vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long, sets the set pulse near 0.5 ns
xcdelayp cdelayed pump_hb vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long, sets the set pulse near 0.5 ns

* set pulse on the fall of pump_hb
xsetp1 set_x cdelayed vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; two in series, twice the minimum
xsetp2 set pump_hb set_x vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsetn1 set pump_hb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; minimum, keeps the slow edge's glitch under 0.15 V
xsetn2 set cdelayed vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; minimum

* delay the true output
xtdelayn tdelayed pump_h vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; long, sets the clear pulse near 0.5 ns
xtdelayp tdelayed pump_h vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; long, sets the clear pulse near 0.5 ns

* clear pulse on the fall of pump_h
xclearp1 clear_x tdelayed vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; two in series, twice the minimum
xclearp2 clear pump_h clear_x vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xclearn1 clear pump_h vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; minimum, keeps the slow edge's glitch under 0.15 V
xclearn2 clear tdelayed vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum

* set-reset latch
xonp1 on_x on_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u            ; two in series, twice the minimum
xonp2 on clear on_x vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xonn1 on clear vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; minimum
xonn2 on on_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; minimum
xoffp1 off_x on vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u            ; two in series, twice the minimum
xoffp2 on_b set off_x vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoffn1 on_b set vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; minimum
xoffn2 on_b on vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u             ; minimum

* Hold the latch clear while pump_hb is high, between pulses. The latch can start up set, and a
* set latch would hold the pump on. pump_hb falls before the set pulse rises, so the hold lets go
* in time at each pulse's start.
xidle on pump_hb vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u            ; overrides the latch's series pull-up

* output to the core's driver
xoutp pump_on on_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u         ; drives the core's first inverter and 40 um of wire
xoutn pump_on on_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends havlic_pump_latch
