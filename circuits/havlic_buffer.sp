* Havlic column buffer
.subckt havlic_buffer int out vbp rdsel_h rdsel_hb vdd vss

* bias gate select
xpass gate rdsel_hb vbp vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, smallest switch
xpark gate rdsel_h vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds the bias off when deselected

* follower bias
xbias out gate vdd vdd sg13_hv_pmos w=0.3u l=1u m=50 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 50 of the reference units give 5 uA

* follower, bulk on its source in its own well
xfollower follower int out out sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; wide, so 5 uA needs at most 0.08 V of overdrive

* drain switch
xdrain follower rdsel_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; opens the follower's path when deselected

* wire loads
xwire_gate gate vss cparasitic c=3f
xwire_follower follower vss cparasitic c=2f
.ends havlic_buffer
