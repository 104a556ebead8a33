* chain for the sizing tests, each bit as its kind of stage with its coil beside it
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 vdd vss
xs1 rf_in n1 state0 vdd vss line_stage wsw=88.64u   $ 5.625 deg
xl1 rf_in n1 coil ind=78.38p
xs2 n1 n2 state1 vdd vss line_stage wsw=159.4u
xl2 n1 n2 coil ind=81.85p
xs3 n2 n3 state2 vdd vss vss filter_stage cw=9.513u wbyp=1u wsh=266u
xl3 n2 n3 coil ind=142.4p
xs4 n3 n4 state3 vdd vss vss filter_stage cw=19.69u wbyp=2u wsh=1133u
xl4 n3 n4 coil ind=83.21p
xs5 n4 n5 state4 vdd vss vss filter_stage cw=2.997u wbyp=153.4u wsh=21.48u
xl5 n4 n5 coil ind=272.4p
xrin n5 vss vss rhigh w=1u l=2u
.ends phase_shifter
