* Havlic passive quench
.subckt havlic_quench anode iq vss

* reference diode
xdiode iq iq vss vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; 0.5 uA at 0.6 V overdrive, long for matching

* quench and recharge
xquench anode iq vss vss sg13_hv_nmos w=4.2u l=2u as=1.428p ad=1.428p ps=9.08u pd=9.08u    ; 45 uA brings the anode to the sense release in 10 ns, under half the latching current

* hold the gate still
* The quench gate takes up its channel charge from iq when the anode leaves triode at each photon.
* The capacitor keeps that kick under 20 mV, or 6 percent of the quench current.
xdecouple iq vss cap_cmim w=18u l=18u                                                     ; 0.5 pF, ten times the gate capacitance on iq
.ends havlic_quench
