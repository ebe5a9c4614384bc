* Havlic level shifter up
.subckt havlic_ls_up in out outb vdd vddl vss

* input inverter on vddl
xpi inb in vddl vddl sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u                   ; sized to the right pull-down's gate, as the pin drives the left
xni inb in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u                     ; half the PMOS width for equal edges

* pull-downs from vddl
xnl outb in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        ; at ss, 0 C, 1.08 V and 3.6 V it still sinks 4 times the load's current
xnr out inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u                        ; same as the left, both gate edges use one pull-down each

* cross-coupled loads
xpl outb out vdd vdd sg13_hv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u                    ; long and narrow so the pull-downs win, little gate on the other output
xpr out outb vdd vdd sg13_hv_pmos w=0.3u l=1.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u                    ; same as the left
.ends havlic_ls_up
