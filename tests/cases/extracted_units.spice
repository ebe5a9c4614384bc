* small extracted netlist for the merge tests
.subckt cell a b c vdd vss
X0 a b c vdd sg13_hv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.3u l=1u pre_layout=0
X1 c b a vdd sg13_hv_pmos ad=0.5p pd=5u as=0.1p ps=1u w=0.3u l=1u pre_layout=0
X2 a b c vdd sg13_hv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.3u l=1u m=2 pre_layout=0
X3 a b c vdd sg13_hv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.6u l=1u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos ad=0.1p pd=1u as=40p ps=400u w=0.3u l=1u pre_layout=0
X5 a vss cap_cmim l=10u w=10u
C0 a vss 1.5f
C1 b c 0.25f
.ends cell
