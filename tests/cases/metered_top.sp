* Metered top-level case
.subckt top a b vdd vddl vss

* blocks
xone a middle vdd vss block_one w=1u    ; first branch
xtwo middle b vdd vddl vss block_two
xthree b vdd_sense vss block_three
xwire b vss cparasitic c=1f
.ends top
