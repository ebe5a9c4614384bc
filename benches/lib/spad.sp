* SPAD bench model

* Ports: anode, cathode (15 V, 3 V above breakdown), photon (a pulse above 0.5 V fires the diode).
* The photon time is the instant the inner node avalanche rises through 0.5 V, when the avalanche
* current starts, about 12 ps after the photon pulse's own 0.5 V crossing.

* junction capacitance and series resistance
* A run sets either with signoff's --at to see how another SPAD integrates (make spad_sweep).
.param spad_junction = 100f
.param spad_series = 1k

.subckt spad anode cathode photon

* junction and anode wiring
cjunction cathode anode {spad_junction}
cwiring anode 0 20f

* latch the avalanche
* A photon sets the state, and the state holds itself while the avalanche current
* (cathode to anode above the 12 V breakdown, through the series resistance) stays above 100 uA.
* A photon during an avalanche finds the state already set and changes nothing.
bstate drive 0 v = (v(photon) > 0.5 || (v(avalanche) > 0.5 && v(avalanche) * (v(cathode, anode) - 12) > 100u * {spad_series})) ? 1 : 0
rstate drive avalanche 1k
cstate avalanche 0 10f

* avalanche current
* The excess bias drives the current through the series resistance, and the
* state scales it so that it starts and stops within the state's 10 ps filter.
bavalanche cathode anode i = v(avalanche) * max(v(cathode, anode) - 12, 0) / {spad_series}
.ends spad
