* 22.5-degree bit as drawn, its coil outside
.include filter_stage.spice
.subckt bit22p5 rf_in rf_out bit vdd vss gnd_in gnd_out
xstage rf_in rf_out bit vdd vss gnd_in gnd_out filter_stage cw=9.172u wbyp=1u wsh=152.1u   $ switched shunt capacitance, shunt Ron 4.3 ohm against 44 ohm of MIM (make sizing)
.ends bit22p5
