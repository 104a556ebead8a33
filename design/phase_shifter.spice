* 6-bit 28 GHz phase shifter chain
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 vdd vss
* switched-line bits
xs1 rf_in n1 state0 vdd vss line_stage lval=70.4p wsw=91u   $ 5.625 deg, Ron 7 ohm near half the 12-ohm coil keeps the reference state inductive
xs2 n1 n2 state1 vdd vss line_stage lval=93.6p wsw=102u   $ 11.25 deg, as xs1, Ron 6 ohm against 16 ohm of coil

* switched-filter bits
xs3 n2 n3 state2 vdd vss filter_stage lval=153.9p cw=8.6u wbyp=1u wsh=148u   $ 22.5 deg, switched shunt capacitance, shunt Ron 4.4 ohm against 51 ohm of MIM
xs4 n3 n4 state3 vdd vss filter_stage lval=118.6p cw=15.94u wbyp=2u wsh=644u   $ 45 deg, as xs3, shunt Ron 1.0 ohm against 15 ohm of MIM
xs5 n4 n5 state4 vdd vss filter_stage lval=244.5p cw=6.46u wbyp=196u wsh=69u   $ 90 deg, bypass Ron 3.3 ohm against 43 ohm of coil

* 180-degree bit
xrin n5 vss vss rhigh w=1u l=2u   $ about 3 kohm settles the chain quickly behind coupling capacitors, under 0.1 dB on the 50-ohm node
xbal n5 bal_plus bal_minus vss marchand_balun
xcore bal_plus bal_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 vdd vss rf_core
xlcom rf_out vss coil ind=58p   $ resonates the 0.56 pF that both arms put on rf_out
.ends phase_shifter
