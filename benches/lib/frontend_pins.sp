* Havlic front-end pin sources
* The deck drives photon and gate_source itself.

* supplies
* The gate driver and the SPAD's cathode run from sources of their own.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrive vdrive 0 {vddl}

* clock and reset
* Reset ends at 50 ns, 50 ns before the decks' first photon. The front end's bias settles within
* 15 ns of the supplies, so the decks start their photons early and their runs stay short.
* The clock is a smooth wave with no corners. A pulse source's corners are breakpoints, and each one
* cut the step to a few picoseconds, which cost a whole-circuit run a sixth of its time points. Its
* edges take 90 ps from 10 to 90 %, and it crosses half the swing 50 ps into each period, as the
* pulse source did.
bclk clk_source 0 v = {vddl} / 2 * (1 + tanh(40 * sin(6.283185307e8 * (time - 5e-11))))
vrst rst_source 0 pwl(0 {vddl} 50n {vddl} 50.1n 0)

* front end in its rig
xrig photon gate_source clk_source rst_source anode gate residue0 residue1 residue2 vdd vddl vdrive 0 frontend
