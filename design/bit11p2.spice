* 11.25-degree bit as drawn, its coil outside
.include line_stage.spice
.subckt bit11p2 rf_in rf_out bit vdd vss
xstage rf_in rf_out bit vdd vss line_stage wsw=157.4u   $ as bit5p6, Ron 4.2 ohm against 13.4 ohm of coil (make sizing)
.ends bit11p2
