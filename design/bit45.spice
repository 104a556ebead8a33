* 45-degree bit as drawn, its coil outside
.include filter_stage.spice
.subckt bit45 rf_in rf_out bit vdd vss gnd
xstage rf_in rf_out bit vdd vss gnd filter_stage cw=19.69u wbyp=2u wsh=1133u   $ as bit22p5, shunt Ron 0.6 ohm against 9.5 ohm of MIM
.ends bit45
