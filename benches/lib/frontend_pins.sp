* Havlic front-end pin sources
* The deck drives photon and gate_source itself.

* supplies
* The gate driver and the SPAD's cathode run from sources of their own.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrive vdrive 0 {vddl}

* clock and reset
vclk clk_source 0 pulse(0 {vddl} 0 100p 100p 4.9n 10n)
vrst rst_source 0 pwl(0 {vddl} 200n {vddl} 200.1n 0)

* front end in its rig
xrig photon gate_source clk_source rst_source anode gate residue0 residue1 residue2 vdd vddl vdrive 0 frontend
