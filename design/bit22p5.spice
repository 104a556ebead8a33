* 22.5-degree bit as drawn, its coil outside
.include filter_stage.spice
.subckt bit22p5 rf_in rf_out bit vdd vss gnd
xstage rf_in rf_out bit vdd vss gnd filter_stage cw=9.513u wbyp=1u wsh=266u   $ switched shunt capacitance, shunt Ron 2.4 ohm against 40 ohm of MIM
.ends bit22p5
