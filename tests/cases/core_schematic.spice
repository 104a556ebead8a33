* Core written as a schematic, with its blocks as instances
.subckt trim_bias trim0 select vdd vss bias_plus bias_minus
xr01 vss t01 vss rppd w=1u l=2.67u
xn5_0a t01 trim0 tap vss sg13_lv_nmos w=3u l=0.13u ng=1
xnsp tap select
+ bias_plus vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends trim_bias
.subckt spdt in_plus out bias_plus vss
xcin_plus in_plus isl_plus_a cap_cmim w=28.75u l=28.75u m=2
xrfa_plus bias_plus isl_plus_a vss rhigh w=0.5u l=10u
.ends spdt
.subckt rf_core in_plus out trim0 state5 vdd vss
xbias trim0 state5 vdd vss bias_plus bias_minus trim_bias
xspdt in_plus out bias_plus vss spdt
.ends rf_core
