* Havlic counter core
.subckt havlic_core int iref vbp vcas vrst pump_h pump_hb rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd vss

* Every unit is 0.3u x 1u and carries 0.1 uA at vbp.

* reference diode
xref iref vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; ten units set 1.0 uA against the 0.1 uA unit

* Tie the diode's gate to its drain with a short poly strap, so the pin and
* the gate net keep their own names.
xstrap iref vbp vss rppd w=2u l=2u b=0    ; about 260 Ohm, no current flows

* pump switch on the source node
xswitch source pump_hb vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 3.3 V of drive keeps its drop near 10 mV at 4.5 uA

* Pull the source node to ground between pulses. A floating source node
* drains its charge into int for microseconds after each pulse.
xpulldown source pump_hb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; empties 40 fF in under 1 ns

* Swing a dummy array against the source node. The units' gate charge moves
* at each edge, and without the dummies it kicks vbp by 60 mV.
xanti_up anti pump_h vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; the same one gate delay as the source node
xanti_down anti pump_h vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdummy anti vbp anti vdd sg13_hv_pmos w=0.3u l=1u m=46 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 46 units cancel most of the kick of the 67 switched ones, their mismatch is harmless

* main branch, 31.5 units
xmain drain vbp source vdd sg13_hv_pmos w=0.3u l=1u m=31 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 31.5 units give 22.5 and the charge that the cascode's source takes from its park level at each pulse

* Stack two units for the half unit.
xh0 half vbp source vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; two units in series carry about half a unit
xh1 drain vbp half vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim bit 0, 3 units
xtrim0 group0 vbp source vdd sg13_hv_pmos w=0.3u l=1u m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 0.3 uA, twice the binary weight because each unit also charges its drain from the park level, and one unit for the group's switches

* trim bit 1, 5 units
xtrim1 group1 vbp source vdd sg13_hv_pmos w=0.3u l=1u m=5 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 0.5 uA, twice the binary weight because each unit also charges its drain from the park level, and one unit for the group's switches

* trim bit 2, 9 units
xtrim2 group2 vbp source vdd sg13_hv_pmos w=0.3u l=1u m=9 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 0.9 uA, twice the binary weight because each unit also charges its drain from the park level, and one unit for the group's switches

* trim bit 3, 17 units
xtrim3 group3 vbp source vdd sg13_hv_pmos w=0.3u l=1u m=17 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 1.7 uA, twice the binary weight because each unit also charges its drain from the park level, and one unit for the group's switches

* trim selects, static
xs0 drain trim_hb0 group0 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, smallest switch
xs1 drain trim_hb1 group1 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2 drain trim_hb2 group2 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 drain trim_hb3 group3 vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Park an unselected group's drain on its source, so it carries no current.
xp0 group0 trim_h0 source vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, smallest switch
xp1 group1 trim_h1 source vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 group2 trim_h2 source vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 group3 trim_h3 source vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Park the cascode's source between pulses. A floating source node decays
* for as long as the pump idles, so the first pulse after a pause came out
* short. The park level is a replica of the cascode, its bulk on its own
* source in its own well, which sits 0.38 V (ss, 0 C) to 0.70 V (ff, 70 C)
* below the running level, so the parked cascode passes at most 30 pA.
xpark_feed park vbp vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; one unit, 0.1 uA settles the park level within 10 ns of each pulse
xpark_replica park vcas vss park sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; the cascode's own size, so the level tracks its threshold

* Gate the park switch from the source node, so it opens exactly while the
* units conduct. pump_h rises slowly, and a switch on it took a third of
* each pulse into the park level.
xpark_switch drain source park vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest switch, settles the node in under 1 ns

* cascode
xcascode int vcas drain vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; wide, so 4.5 uA needs little more than its threshold

* integrator
xcap int vss cap_cmim w=36.45u l=36.45u    ; 1329 um2 at 1.5 fF/um2 is 2.0 pF

* reset switch to vrst
xreset int rst_h vrst vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; narrow and long for low leakage, still 20 kOhm on
.ends havlic_core
