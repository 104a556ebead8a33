* Phase shifter chain on the stage models, with the cards stage1 to stage6 from a card file

.subckt phase_shifter_model rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
ns1 rf_in n1 state0 vdd vss stage1
ns2 n1 n2 state1 vdd vss stage2
ns3 n2 n3 state2 vdd vss stage3
ns4 n3 n4 state3 vdd vss stage4
ns5 n4 n5 state4 vdd vss stage5
ns6 n5 rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss stage6
.ends phase_shifter_model
