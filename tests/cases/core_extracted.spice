* Core written as an extraction, one flat subcircuit
.subckt rf_core in_plus out trim0 state5 vdd vss
X0 xbias_tap trim0 xbias_t01 vss sg13_lv_nmos ad=0.6p pd=6.8u as=0.6p ps=6.8u w=3u l=0.13u
X1 in_plus xspdt_isl_plus_a cap_cmim w=28.75u l=28.75u m=2
C0 xspdt_isl_plus_a vss 14.2f
C1 xbias_tap vss 2.1f
.ends
