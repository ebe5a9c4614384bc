Havlic noise at the operating points

vsupply vdd 0 dc {vdd} ac 1
vlogic vddl 0 {vddl}
op
noise v(sense) vsupply dec 20 1 1g
.end
