* Havlic pin sources
* The deck sets the parameters code (trim code) and read (1 for read select high), and drives
* photon and gate_source itself.

* supplies
* The gate driver and the SPAD's cathode run from sources of their own.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrive vdrive 0 {vddl}

* clock, reset and read select
* Reset ends at 50 ns, and the decks open the gate 50 ns later.
* The clock is a smooth wave with no corners. A pulse source's corners are breakpoints, and each one
* cut the step to a few picoseconds, which cost a whole-circuit run a sixth of its time points. Its
* edges take 90 ps from 10 to 90 %, and it crosses half the swing 50 ps into each period, as the
* pulse source did.
bclk clk_source 0 v = {vddl} / 2 * (1 + tanh(40 * sin(6.283185307e8 * (time - 5e-11))))
vrst rst_source 0 pwl(0 {vddl} 50n {vddl} 50.1n 0)
vrdsel rdsel_source 0 {vddl * read}

* trim code on pins
vtrim0 trim0_source 0 {vddl * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_source 0 {vddl * floor(code / 8)}

* macro in its rig
xrig photon gate_source clk_source rst_source rdsel_source trim0_source trim1_source trim2_source
+ trim3_source anode gate out residue0 residue1 residue2 vdd vddl vdrive 0 rig
