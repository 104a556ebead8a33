* 90-degree bit as drawn, its coil outside
.include filter_stage.spice
.subckt bit90 rf_in rf_out bit vdd vss gnd_in gnd_out
xstage rf_in rf_out bit vdd vss gnd_in gnd_out filter_stage cw=3.843u wbyp=165.1u wsh=60.55u   $ bypass Ron 4.0 ohm against 35 ohm of coil (make sizing)
.ends bit90
