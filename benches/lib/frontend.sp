* Havlic front-end rig
* The rig holds the photon path and the prescaler with the wire loads of the top level, for the
* rows that time photons and gate edges and read the residue. The counter core, the column buffer
* and the static shifters are left out, so each step evaluates half the devices.
.subckt frontend photon gate_source clk_source rst_source anode gate residue0 residue1 residue2
+ vdd vddl vdrive vss

* SPAD at 3 V excess bias
vcathode cathode vss 15
xspad anode cathode photon spad

* pin drivers
* The gate's edges decide the counting window, so a kit buffer drives that pin, and the
* others see a kit buffer's 1.5 kOhm output resistance.
xdrive_gate gate gate_source vdrive vss sg13g2_buf_1
rdrive_clk clk clk_source 1.5k
rdrive_rst rst rst_source 1.5k

* iref sink
* The chip's generator is a cascoded sink of at least 1 GOhm, modelled as 1.0 uA in parallel with 1 GOhm.
viref vbp iref_sink 0
iiref iref_sink vss 1u
riref iref_sink vss 1g

* reference for the bias block
* The core's reference diode sets vbp from the iref pin, so the rig copies it, and the units'
* gates that the core hangs on vbp (124 of them, about 0.7 fF each) load it.
xreference vbp vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_vbp vbp vdd cparasitic c=90f

* photon path
* The rig holds no core, so the reset level's branch stays off, as it is whenever rst is low.
xbias vbp iq isense vcas vrst vss vdd vss havlic_bias
xquench anode iq vss havlic_quench
xgate gate gate_t gate_c vdd vddl vss havlic_ls_up
xoneshot anode gate_t gate_c isense fire_hb vdd vss havlic_oneshot
xdown fire_hb fire vddl vss havlic_ls_down

* prescaler, with the pump shifter as its load
xlogic fire clk rst pump residue0 residue1 residue2 vddl vss prescaler
xpump pump pump_h pump_hb vdd vddl vss havlic_ls_up

* residue readers
* Each reader is a kit buffer's 2.3 fF input.
xread_residue0 residue0 vss cparasitic c=2.3f
xread_residue1 residue1 vss cparasitic c=2.3f
xread_residue2 residue2 vss cparasitic c=2.3f

* wire loads of the top level
xw_anode anode vss cparasitic c=5f
xw_gate_t gate_t vss cparasitic c=3f
xw_gate_c gate_c vss cparasitic c=3f
xw_fire fire vss cparasitic c=4f
xw_pump_h pump_h vss cparasitic c=4f
xw_vbp vbp vss cparasitic c=8f
xw_iq iq vss cparasitic c=5f
xw_isense isense vss cparasitic c=5f
xw_vcas vcas vss cparasitic c=4f
xw_vrst vrst vss cparasitic c=4f
.ends frontend
