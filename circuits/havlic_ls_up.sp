* Havlic level shifter up
.subckt havlic_ls_up in out outb vdd vddl vss

* input inverter on vddl
xpi inb in vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                       ; sized to the right pull-down's gate, as the pin drives the left
xni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                       ; half the PMOS width for equal edges

* pull-downs from vddl
xnl outb in vss vss sg13_hv_nmos w=3.5u l=0.45u as=1.19p ad=1.19p ps=7.68u pd=7.68u                      ; at ss, 0 C, 1.08 V and 3.6 V it still sinks 3.8 times the load's current
xnr out inb vss vss sg13_hv_nmos w=3.5u l=0.45u as=1.19p ad=1.19p ps=7.68u pd=7.68u                      ; same as the left, both gate edges use one pull-down each

* cross-coupled loads
xpl outb out vdd vdd sg13_hv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u                    ; long and narrow so the pull-downs win, little gate on the other output
xpr out outb vdd vdd sg13_hv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u                    ; same as the left
.ends havlic_ls_up
