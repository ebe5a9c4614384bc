* Havlic column buffer
.subckt havlic_buffer int out vbp rdsel_h rdsel_hb vdd vss

* The follower drives the line through a transmission gate and never sees the
* line while deselected. Between reads its source is parked on vdd with the
* drain switch open, so every read ends with the follower's terminals where
* they started and leaves no charge on int, whatever level the line held.

* feed from vbp
* Only the feed's drain switches, so a read edge barely moves vbp. The
* feed switch and the park on nbias each open on a falling shifter output,
* which leads, and close on a rising one, which lags by up to 2.2 ns, so the
* pair breaks before it makes at both edges.
xfeed feed vbp vdd vdd sg13_hv_pmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 0.4 uA while reading, a single unit's noise at a gain of 50 raised the buffer's fivefold
xfeed_switch feed rdsel_h nbias vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest switch
xnbias_park nbias rdsel_hb vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds the branch off while deselected

* buffer bias branch
xnbias_diode nbias nbias vss vss sg13_hv_nmos w=0.3u l=1u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; short gates, so the branch starts within about 60 ns
xsink pbias nbias vss vss sg13_hv_nmos w=0.3u l=1u m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; ten against the diode's four give 1 uA
xpbias_diode pbias pbias vdd vdd sg13_hv_pmos w=0.3u l=1u m=10 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; ten reference units at 0.1 uA each
xpbias_park pbias rdsel_h vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; holds the bias off while deselected

* follower bias
xbias source pbias vdd vdd sg13_hv_pmos w=0.3u l=1u m=50 as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 50 units give 5 uA

* follower, bulk on its source in its own well
xfollower drain int source source sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; wide, so 5 uA needs at most 0.08 V of overdrive

* drain switch
xdrain drain rdsel_h vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; opens the follower's path while deselected

* source park
* Park the source on vdd, where the channel stays inverted and its 48 fF
* hardly move with int. Parked at ground the gate's capacitance doubled over
* the swing and would bend the count by 0.19 step.
xsource_park source rdsel_h vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; static, draws no current with the drain switch open

* line switch
xline_n out rdsel_h source vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; passes the bottom of the range
xline_p out rdsel_hb source vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; passes the top of the range

* wire loads
xwire_feed feed vss cparasitic c=1f
xwire_nbias nbias vss cparasitic c=2f
xwire_pbias pbias vss cparasitic c=3f
xwire_source source vss cparasitic c=3f
xwire_drain drain vss cparasitic c=2f
.ends havlic_buffer
