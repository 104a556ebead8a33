* 45-degree bit as drawn, its coil outside
.include filter_stage.spice
.subckt bit45 rf_in rf_out bit vdd vss gnd_in gnd_out
xstage rf_in rf_out bit vdd vss gnd_in gnd_out filter_stage cw=18.89u wbyp=3.645u wsh=1016u   $ as bit22p5, shunt Ron 0.65 ohm against 10.6 ohm of MIM (make sizing)
.ends bit45
