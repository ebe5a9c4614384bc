* Havlic top level
.subckt havlic anode gate clk iref rst rdsel trim0 trim1 trim2 trim3 out residue0 residue1 residue2 vdd vddl vss

* bias
xbias vbp iq isense vcas vrst rst_h vdd vss havlic_bias

* photon path
xquench anode iq vss havlic_quench
xgate gate gate_t gate_c vdd vddl vss havlic_ls_up
xoneshot anode gate_t gate_c isense fire_hb vdd vss havlic_oneshot
xdown fire_hb fire vddl vss havlic_ls_down

* prescaler, whose view the testbench includes
xlogic fire clk rst pump residue0 residue1 residue2 vddl vss prescaler

* control shifters
xpump pump pump_h pump_hb vdd vddl vss havlic_ls_up
xpump_latch pump_h pump_hb pump_on vdd vss havlic_pump_latch
xrst rst rst_h rst_hb vdd vddl vss havlic_ls_up
xrdsel rdsel rdsel_h rdsel_hb vdd vddl vss havlic_ls_up
xtrim0 trim0 trim_h0 trim_hb0 vdd vddl vss havlic_ls_up
xtrim1 trim1 trim_h1 trim_hb1 vdd vddl vss havlic_ls_up
xtrim2 trim2 trim_h2 trim_hb2 vdd vddl vss havlic_ls_up
xtrim3 trim3 trim_h3 trim_hb3 vdd vddl vss havlic_ls_up

* counter core and column buffer
xcore int iref vbp vcas vrst pump_on rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd vss havlic_core
xbuffer int out vbp rdsel_h rdsel_hb vdd vss havlic_buffer

* wire loads between blocks
* Estimate each as 0.1 fF/um of Metal2 over the macro's planned floorplan.
xw_anode anode vss cparasitic c=5f        ; 50 um from the pad-side edge to the sense stage
xw_gate_t gate_t vss cparasitic c=3f      ; 30 um shifter to set-reset stage
xw_gate_c gate_c vss cparasitic c=3f
xw_fire fire vss cparasitic c=4f          ; 40 um to the prescaler
xw_pump_on pump_on vss cparasitic c=4f    ; 40 um prescaler side to the pump switch
xw_rst_h rst_h vss cparasitic c=6f        ; 60 um across the core
xw_rdsel_h rdsel_h vss cparasitic c=6f
xw_rdsel_hb rdsel_hb vss cparasitic c=6f
xw_vbp vbp vss cparasitic c=8f            ; 80 um bias rail to bias, buffer and core
xw_iq iq vss cparasitic c=5f
xw_isense isense vss cparasitic c=5f
xw_vcas vcas vss cparasitic c=4f
xw_vrst vrst vss cparasitic c=4f
xw_int int vss cparasitic c=5f            ; 50 um integrator to buffer gate
xw_out out vss cparasitic c=3f
.ends havlic
