* chain for the sizing tests
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 vdd vss
xs1 rf_in n1 state0 vdd vss line_stage lval=78.38p wsw=88.64u   $ 5.625 deg
xs2 n1 n2 state1 vdd vss line_stage lval=81.85p wsw=159.4u
xs3 n2 n3 state2 vdd vss filter_stage lval=142.4p cw=9.513u wbyp=1u wsh=266u
xs4 n3 n4 state3 vdd vss filter_stage lval=83.21p cw=19.69u wbyp=2u wsh=1133u
xs5 n4 n5 state4 vdd vss filter_stage lval=272.4p cw=2.997u wbyp=153.4u wsh=21.48u
xrin n5 vss vss rhigh w=1u l=2u
.ends phase_shifter
