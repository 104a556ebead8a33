* 90-degree bit as drawn, its coil outside
.include filter_stage.spice
.subckt bit90 rf_in rf_out bit vdd vss gnd
xstage rf_in rf_out bit vdd vss gnd filter_stage cw=2.997u wbyp=153.4u wsh=21.48u   $ bypass Ron 4.2 ohm against 48 ohm of coil
.ends bit90
