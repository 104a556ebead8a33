* chain of drawn bits for the sizing tests
.include coil.spice
.subckt phase_shifter rf_in rf_out state0 state1 vdd vss
xs1 rf_in n1 state0 vdd vss bit_line   $ line bit
xl1 rf_in n1 coil ind=78.38p
xs4 n1 n2 state1 vdd vss n1_gnd bit_filter
xl4 n1 n2 coil ind=83.21p
xg4 n1_gnd vss strap ind=2p res=0.01
.ends phase_shifter
