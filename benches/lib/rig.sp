* Havlic whole-circuit rig
* The rig holds the macro with its neighbours on the chip and on the tester. The gate driver
* runs from vdrive, so the power bench can leave it out of the macro's power.
.subckt rig photon gate_source clk_source rst_source rdsel_source trim0_source trim1_source
+ trim2_source trim3_source anode gate out residue0 residue1 residue2 vdd vddl vdrive vss

* SPAD at 3 V excess bias
vcathode cathode vss 15
xspad anode cathode photon spad

* gate driver
* The gate's edges decide the counting window, so a kit buffer drives the pin.
xdrive_gate gate gate_source vdrive vss sg13g2_buf_1

* Drive the other pins through a kit buffer's 1.5 kOhm output resistance. A buffer on a static
* pin costs as many device evaluations as a switching one, so the rig leaves them out.
rdrive_clk clk clk_source 1.5k
rdrive_rst rst rst_source 1.5k
rdrive_rdsel rdsel rdsel_source 1.5k
rdrive_trim0 trim0 trim0_source 1.5k
rdrive_trim1 trim1 trim1_source 1.5k
rdrive_trim2 trim2 trim2_source 1.5k
rdrive_trim3 trim3 trim3_source 1.5k

* iref sink
* The chip's generator is a cascoded sink of at least 1 GOhm, modelled as 1.0 uA in parallel with 1 GOhm.
viref iref iref_sink 0
iiref iref_sink vss 1u
riref iref_sink vss 1g

* column line and residue readers
* Each reader is a kit buffer's 2.3 fF input.
xcolumn out vss cparasitic c=2p
xread_residue0 residue0 vss cparasitic c=2.3f
xread_residue1 residue1 vss cparasitic c=2.3f
xread_residue2 residue2 vss cparasitic c=2.3f

* macro
xdut anode gate clk iref rst rdsel trim0 trim1 trim2 trim3 out residue0 residue1 residue2 vdd vddl vss havlic
.ends rig
