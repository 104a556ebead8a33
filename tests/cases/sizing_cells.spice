* two drawn bits for the sizing tests
.subckt bit_line rf_in rf_out bit vdd vss
xstage rf_in rf_out bit vdd vss line_stage wsw=88.64u   $ bypass
.ends bit_line
.subckt bit_filter rf_in rf_out bit vdd vss gnd
xstage rf_in rf_out bit vdd vss gnd filter_stage cw=19.69u wbyp=2u wsh=1133u
.ends bit_filter
.subckt bit_swapped rf_in rf_out bit vdd vss
xstage rf_out rf_in bit vdd vss line_stage wsw=88.64u
.ends bit_swapped
.subckt bit_two rf_in rf_out bit vdd vss
xstage rf_in rf_out bit vdd vss line_stage wsw=88.64u
xextra rf_in vss cparasitic c=3f
.ends bit_two
