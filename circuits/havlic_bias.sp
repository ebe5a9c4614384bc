* Havlic bias
.subckt havlic_bias vbp iq isense vcas vrst rst_h vdd vss

* Every copy is made of the reference's 0.3u x 1u unit, which carries 0.1 uA,
* because a wider device has another threshold. Two units in series carry
* about half a unit.

* quench current
xquench_top quench_mid vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=5 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; five stacked pairs give 0.25 uA
xquench_bottom iq vbp quench_mid vdd sg13_hv_pmos w=0.3u l=1u m=5 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense current
xsense_top sense_mid vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; two stacked pairs give 0.1 uA
xsense_bottom isense vbp sense_mid vdd sg13_hv_pmos w=0.3u l=1u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode bias
xcascode_top cascode_mid vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=5 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; five stacked pairs give 0.25 uA
xcascode_bottom vcas vbp cascode_mid vdd sg13_hv_pmos w=0.3u l=1u m=5 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstack_top vcas vcas stack vss sg13_hv_nmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u    ; two diodes put vcas between 1.35 V (ff, 70 C) and 1.7 V (ss, 0 C)
xstack_bottom stack stack vss vss sg13_hv_nmos w=0.6u l=1.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reset level
* Only a reset uses vrst, and the level settles in nanoseconds, so the copy runs only while rst
* is high. Its gate leaves vbp before it is lifted to vdd and meets vbp again only after the lift
* lets go, because a copy switched at its drain or source moved vbp by its gate charge and the
* column buffer's reading crept for a microsecond after each reset.
xorder_first_down rst_b rst_h vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; minimum, static between resets
xorder_first_up rst_b rst_h vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xorder_second_down rst_d rst_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xorder_second_up rst_d rst_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpass reset_gate rst_b vbp vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest switch, its channel charge is all that reaches vbp
xrelease reset_gate rst_d vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; one inverter after the pass, so the two never conduct together as rst falls
xreset vrst reset_gate vdd vdd sg13_hv_pmos w=0.3u l=1u m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; ten units give 1.0 uA
xload vrst vss vss rppd w=0.5u l=38u b=9    ; 765 squares of 260 Ohm give 0.2 V at 1.0 uA

* wire loads
xwire_vcas vcas vss cparasitic c=3f
xwire_vrst vrst vss cparasitic c=3f
.ends havlic_bias
