* Havlic level shifter up
.subckt havlic_ls_up in out outb vdd vddl vss

* input inverter on vddl
xpi inb in vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; drives the right pull-down as fast as the pin drives the left
xni inb in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; half the PMOS width for equal edges

* pull-downs from vddl
xnl outb in vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; 0.28 V of overdrive at ss, 0 C and 1.08 V still sinks 5 times the load at 3.6 V
xnr out inb vss vss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; same as the left, both gate edges use one pull-down each

* cross-coupled loads
xpl outb out vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long and narrow so the pull-downs win
xpr out outb vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; same as the left
.ends havlic_ls_up
