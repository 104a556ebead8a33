* 6-bit 28 GHz phase shifter chain
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
* Bit sizes from the joint least-squares fit on the stage cascade (make sizing, benches/size_bits.tcl).
* Restarted here, that script trades untrimmed error and drift for S11 (doc/design_notes.md).
* switched-line bits
xs1 rf_in n1 state0 vdd vss line_stage lval=50.3187p wsw=120.575u   $ 5.625 deg, Ron 7.2 ohm near half the 14-ohm coil keeps the reference state inductive
xs2 n1 n2 state1 vdd vss line_stage lval=50.0756p wsw=189.896u   $ 11.25 deg, as xs1, Ron 4.0 ohm against 14 ohm of coil

* switched-filter bits
xs3 n2 n3 state2 vdd vss filter_stage lval=149.515p cw=8.34193u wbyp=1u wsh=50.8902u   $ 22.5 deg, switched shunt capacitance, shunt Ron 2.4 ohm against 40 ohm of MIM
xs4 n3 n4 state3 vdd vss filter_stage lval=69.0778p cw=11.6526u wbyp=420.178u wsh=117.29u   $ 45 deg, as xs3, shunt Ron 0.6 ohm against 9.5 ohm of MIM
xs5 n4 n5 state4 vdd vss filter_stage lval=283.567p cw=4.02972u wbyp=124.753u wsh=25.1183u   $ 90 deg, bypass Ron 4.2 ohm against 48 ohm of coil

* 180-degree bit
xrin n5 vss vss rhigh w=1u l=2u   $ about 3 kohm settles the chain quickly behind coupling capacitors, under 0.1 dB on the 50-ohm node
xbal n5 bal_plus bal_minus vss marchand_balun
xcore bal_plus bal_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss rf_core   $ trim5 high switches in the range bank
xlcom rf_out vss coil ind=48p   $ resonates rf_out with both arms as extracted, most trim range at slow
.ends phase_shifter
