* Havlic level shifter down
.subckt havlic_ls_down in out vddl vss

* thick-oxide inverter on vddl
xpull_up out in vddl vddl sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u              ; only 1.08 V of gate drive at ss, into one buffer input, small load on fire_hb
xpull_down out in vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u              ; full vdd of gate drive
.ends havlic_ls_down
