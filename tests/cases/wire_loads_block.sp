* Wire-load case
.subckt block in out vdd vss

* stage
xup middle in vdd vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; first
xdown middle in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcap ramp vss cap_cmim w=4u l=4u
xswitch out middle ramp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends block
