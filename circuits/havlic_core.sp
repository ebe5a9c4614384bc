* Havlic counter core
.subckt havlic_core int iref vbp vcas vrst pump_h rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd vss

* Every unit is 0.3u x 1u and carries 0.1 uA at vbp.

* The cascode's source node (drain) holds its running level between pulses,
* parked there by a replica, and the cascode is turned off by its gate. Every
* femtofarad that swings on drain would cost the pulse its charge, so nothing
* on drain swings: the trim groups are switched at their sources.

* reference diode
xref iref vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; ten units set 1.0 uA against the 0.1 uA unit

* Tie the diode's gate to its drain with a short poly strap, so the pin and
* the gate net keep their own names.
xstrap iref vbp vss rppd w=2u l=2u b=0    ; about 260 Ohm, no current flows

* pump driver
* Three inverters on the core's own rail give the switch's gate two sharp
* edges, whatever the load of the selected trim groups.
xfirst_up pump_low pump_h vdd vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; light load on the pump latch
xfirst_down pump_low pump_h vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsecond_up pump_high pump_low vdd vdd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; taper of three
xsecond_down pump_high pump_low vss vss sg13_hv_nmos w=0.75u l=0.45u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xthird_up switch_gate pump_high vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; drives the switch row's 60 fF in about 0.1 ns
xthird_down switch_gate pump_high vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pump switch on the source node
xswitch source switch_gate vdd vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; wide enough that the source node follows the gate's edge at every trim code, narrow for the power row

* Pull the source node down between pulses. A floating source node drains its
* charge into int for microseconds after each pulse. The PMOS in the path
* stops the fall at its threshold, about 1.2 V, where the units are already
* off, so each pulse takes a third less charge from vdd for the node and the
* selected groups.
xpulldown floor switch_gate vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; empties 150 fF in about 0.3 ns
xfloor floor vss source vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; as strong as the pull-down above its threshold

* Hold vbp against the units' gate charge, which kicks it at each edge by an
* amount that grows with the trim code.
xdecouple vbp vdd cap_cmim w=32.4u l=33.9u    ; 1.6 pF over the unit array, sixteen times vbp's own, keeps the trim monotonic

* main branch
xmain drain vbp source vdd sg13_hv_pmos w=0.3u l=1u m=15 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 15 units put a full clk period of pump at 15 mV near code 7 at tt on the drawn core, two codes from either end over process and mismatch

* trim groups, binary in pairs of units
xtrim0 drain vbp group0 vdd sg13_hv_pmos w=0.3u l=1u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; two units a code, so the codes span 10 to 20 mV at tt and cover the corners and mismatch
xtrim1 drain vbp group1 vdd sg13_hv_pmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrim2 drain vbp group2 vdd sg13_hv_pmos w=0.3u l=1u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrim3 drain vbp group3 vdd sg13_hv_pmos w=0.3u l=1u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Join a selected group's sources to the source node. The NMOS half of each
* pair empties the group's sources with the source node at the end of the
* pulse; with a PMOS alone they stayed near 1 V and decayed between pulses,
* so the first pulse after a pause came out a millivolt short.
xselect0 group0 trim_hb0 source vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; the units sit in weak inversion, so their sources must reach the source node's level within 0.3 ns of its edge
xselect1 group1 trim_hb1 source vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; wider with the group's units and wiring
xselect2 group2 trim_hb2 source vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xselect3 group3 trim_hb3 source vdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xempty0 group0 trim_h0 source vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; the NMOS half only empties the group at the end
xempty1 group1 trim_h1 source vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xempty2 group2 trim_h2 source vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xempty3 group3 trim_h3 source vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Hold an unselected group's sources at ground, so its units stay off.
xidle0 group0 trim_hb0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, smallest switch
xidle1 group1 trim_hb1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidle2 group2 trim_hb2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xidle3 group3 trim_hb3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode gate
* The gate sits on vcas while the pump runs and on vdd between pulses. The
* pull-up waits for the source node to fall, so the cascode passes the units'
* charge to the end of the pulse.
xgate_off cgate source vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest switch, lifts the gate in under 1 ns
xgate_on cgate switch_gate vcas vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; a PMOS alone, whose gate rises at the pulse's end and lifts cgate, so the cascode stops before the source node falls

* Hold vcas against the gate charge that each pulse brings.
xhold vcas vdd cap_cmim w=40u l=16u    ; 1 pF over the switch row's channel, without a hold vcas climbs 80 mV in a pulse and the step falls by a fifth

* Park drain at the running level between pulses. The replica carries the
* feed's current at the cascode's current density, with its bulk on vdd as
* the cascode's. Each pulse's end leaves drain up to 0.2 V off. A feed of one
* unit took 100 ns to restore it, and the first pulse after a pause came out
* 1.5 mV larger on the drawn core. Three units leave 0.3 mV, and more would
* cost the power row.
xpark_feed park vbp vdd vdd sg13_hv_pmos w=0.9u l=1u as=0.306p ad=0.306p ps=2.48u pd=2.48u    ; 0.3 uA restores drain within 40 ns of each pulse
xpark_replica vss vcas park vdd sg13_hv_pmos w=0.36u l=1u as=0.1224p ad=0.1224p ps=1.4u pd=1.4u    ; matches the running level within 15 mV at every corner

* Close the park switch while the driver's middle node is low, between pulses.
* Gated from the source node it opened exactly with the units, but the source
* node now rests at 1.2 V, where the switch was too weak to restore drain.
xpark_switch drain pump_high park vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest switch, settles the node in under 1 ns

* cascode
xcascode int cgate drain vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; wide, so 5.7 uA needs little more than its threshold

* integrator
xcap int vss cap_cmim w=36.45u l=36.45u    ; 1329 um2 at 1.5 fF/um2 is 2.0 pF

* reset switch to vrst
xreset int rst_h vrst vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; narrow and long for low leakage, still 20 kOhm on
.ends havlic_core
