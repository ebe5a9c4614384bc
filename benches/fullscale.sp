Havlic full scale of 800 photons
.include $ROOT/circuits/havlic.sp
.include $ROOT/benches/lib/spad.sp
.include $ROOT/benches/lib/prescaler_cosim.sp
.include $ROOT/benches/lib/rig.sp

* burst and trim
* Code 8 sits mid-range. The count rounds each rise to whole steps, so any code of the range serves.
.param first = 150n
.param spacing = 25n
.param photons = 800
.param code = 8

* photons, one every 25 ns
vphoton photon 0 pulse(0 1 {first} 20p 20p 50p {spacing} {photons})

* gate open through the burst
vgate gate_source 0 pwl(0 0 100n 0 100.1n {vddl})

* pins
.param read = 1
.include $ROOT/benches/lib/pins.sp

* Loosen the relative tolerance to 1e-2. The row counts whole steps, and against the default 1e-3
* the burst at tt gave the same count with 29 % fewer iterations.
.option reltol=1e-2

* Reach the operating point by gmin stepping. At this tolerance direct Newton once stopped on a
* point that solves nothing, with the quench gate at 4.2 V, and the SPAD never quenched.
.option noopiter

.control
set num_threads=1
save out residue0 residue1 residue2 v.xrig.viref#branch
* Keep trtol at 7, where ngspice would cut it to 1 for the prescaler's XSPICE devices. The row
* counts whole steps, and the run takes 6 % fewer points. Decks that time an edge keep 1, since 7
* moved the gate profile's decisions by up to 0.1 ns.
set xtrtol=7

* Cap the step at 0.1 ns. Newton can run away where the one-shot or the pump latch switches within
* a longer step, and the run then stops with 'timestep too small' (design notes, Bench speed).
tran 0.1n 20.45u

* write the staircase for the count
let out = v(out)
let residue0 = v(residue0)
let residue1 = v(residue1)
let residue2 = v(residue2)
set wr_singlescale
set wr_vecnames
wrdata count.txt out residue0 residue1 residue2

* report the iref pin current
meas tran iref_average avg v.xrig.viref#branch from=100n to=20.45u
let iref_ua = iref_average * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
