* 5.625-degree bit as drawn, its coil outside
.include line_stage.spice
.subckt bit5p6 rf_in rf_out bit vdd vss
xstage rf_in rf_out bit vdd vss line_stage wsw=88.32u   $ Ron 7.5 ohm near half the 15.6-ohm coil keeps the reference state inductive (make sizing)
.ends bit5p6
