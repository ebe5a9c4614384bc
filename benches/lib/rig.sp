* Havlic whole-circuit rig
* The rig holds the macro with its neighbours on the chip and on the tester. Pin drivers and
* loads run from vdrive, so the power bench can leave them out of the macro's power.
.subckt rig photon gate_source clk_source rst_source rdsel_source trim0_source trim1_source
+ trim2_source trim3_source anode gate out residue0 residue1 residue2 vdd vddl vdrive vss

* SPAD at 3 V excess bias
vcathode cathode vss 15
xspad anode cathode photon spad

* pin drivers
xdrive_gate gate gate_source vdrive vss sg13g2_buf_1
xdrive_clk clk clk_source vdrive vss sg13g2_buf_1
xdrive_rst rst rst_source vdrive vss sg13g2_buf_1
xdrive_rdsel rdsel rdsel_source vdrive vss sg13g2_buf_1
xdrive_trim0 trim0 trim0_source vdrive vss sg13g2_buf_1
xdrive_trim1 trim1 trim1_source vdrive vss sg13g2_buf_1
xdrive_trim2 trim2 trim2_source vdrive vss sg13g2_buf_1
xdrive_trim3 trim3 trim3_source vdrive vss sg13g2_buf_1

* iref sink
* The chip's generator is a cascoded sink of at least 1 GOhm, modelled as 1.0 uA in parallel with 1 GOhm.
viref iref iref_sink 0
iiref iref_sink vss 1u
riref iref_sink vss 1g

* column line and residue readers
xcolumn out vss cparasitic c=2p
xread_residue0 read0 residue0 vdrive vss sg13g2_buf_1
xread_residue1 read1 residue1 vdrive vss sg13g2_buf_1
xread_residue2 read2 residue2 vdrive vss sg13g2_buf_1

* macro
xdut anode gate clk iref rst rdsel trim0 trim1 trim2 trim3 out residue0 residue1 residue2 vdd vddl vss havlic
.ends rig
