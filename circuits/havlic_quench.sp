* Havlic passive quench
.subckt havlic_quench anode iq vss

* reference diode
xdiode iq iq vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; 0.25 uA at the density of 0.5 uA in 0.6u, so the quench keeps its current, long for matching

* quench and recharge
xquench anode iq vss vss sg13_hv_nmos w=4.2u l=2u as=1.428p ad=1.428p ps=9.08u pd=9.08u    ; 45 uA brings the anode to the sense release in 10 ns, under half the latching current

* hold the gate still
* The quench gate takes up its channel charge from iq when the anode leaves triode at each photon.
* The capacitor keeps that kick under 20 mV, or 6 percent of the quench current.
xdecouple iq vss cap_cmim w=18u l=18u                                                     ; 0.5 pF, ten times the gate capacitance on iq
.ends havlic_quench
