* Havlic counter rig
* The rig holds the counter chain (control shifters, pump latch, bias, core and column buffer) with the
* wire loads of the top level, its pin drivers, the iref sink and the column line.
.subckt counter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source
+ trim3_source int out iref vdd vddl vss

* pump driver
* The pump's edges set the pulse width, so a kit buffer drives its pin.
xdrive_pump pump pump_source vddl vss sg13g2_buf_1

* Drive the static pins through a kit buffer's 1.5 kOhm output resistance.
rdrive_rst rst rst_source 1.5k
rdrive_rdsel rdsel rdsel_source 1.5k
rdrive_trim0 trim0 trim0_source 1.5k
rdrive_trim1 trim1 trim1_source 1.5k
rdrive_trim2 trim2 trim2_source 1.5k
rdrive_trim3 trim3 trim3_source 1.5k

* iref sink
* The chip's generator is a cascoded sink of at least 1 GOhm, modelled as 1.0 uA in parallel with 1 GOhm.
iiref iref vss 1u
riref iref vss 1g

* control shifters
xpump pump pump_h pump_hb vdd vddl vss havlic_ls_up
xrst rst rst_h rst_hb vdd vddl vss havlic_ls_up
xrdsel rdsel rdsel_h rdsel_hb vdd vddl vss havlic_ls_up
xtrim0 trim0 trim_h0 trim_hb0 vdd vddl vss havlic_ls_up
xtrim1 trim1 trim_h1 trim_hb1 vdd vddl vss havlic_ls_up
xtrim2 trim2 trim_h2 trim_hb2 vdd vddl vss havlic_ls_up
xtrim3 trim3 trim_h3 trim_hb3 vdd vddl vss havlic_ls_up

* pump latch
xpump_latch pump_h pump_hb pump_on vdd vss havlic_pump_latch

* bias
* The quench and one-shot blocks load iq and isense with their diodes.
xbias vbp iq isense vcas vrst rst_h vdd vss havlic_bias
xquench_diode iq iq vss vss sg13_hv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsense_diode isense isense vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core and column buffer
xcore int iref vbp vcas vrst pump_on rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd vss havlic_core
xbuffer int out vbp rdsel_h rdsel_hb vdd vss havlic_buffer

* wire loads of the top level
xw_pump_on pump_on vss cparasitic c=4f
xw_rst_h rst_h vss cparasitic c=6f
xw_rdsel_h rdsel_h vss cparasitic c=6f
xw_rdsel_hb rdsel_hb vss cparasitic c=6f
xw_vbp vbp vss cparasitic c=8f
xw_iq iq vss cparasitic c=5f
xw_isense isense vss cparasitic c=5f
xw_vcas vcas vss cparasitic c=4f
xw_vrst vrst vss cparasitic c=4f
xw_int int vss cparasitic c=5f
xw_out out vss cparasitic c=3f

* column line
xcolumn out vss cparasitic c=2p
.ends counter
