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
vclk clk_source 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
vrst rst_source 0 pwl(0 {vddl} 50n {vddl} 50.1n 0)

* front end in its rig
xrig photon gate_source clk_source rst_source anode gate residue0 residue1 residue2 vdd vddl vdrive 0 frontend
