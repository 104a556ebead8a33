* 6-bit 28 GHz phase shifter chain
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
* Bit sizes from the earlier joint fit on the stage cascade. make sizing (benches/size_bits.tcl)
* restarted on the bank's core trades drift for reach and S11, so they stay (doc/design_notes.md).
* switched-line bits
xs1 rf_in n1 state0 vdd vss line_stage lval=78.38p wsw=88.64u   $ 5.625 deg, Ron 7.2 ohm near half the 14-ohm coil keeps the reference state inductive
xs2 n1 n2 state1 vdd vss line_stage lval=81.85p wsw=159.4u   $ 11.25 deg, as xs1, Ron 4.0 ohm against 14 ohm of coil

* switched-filter bits
xs3 n2 n3 state2 vdd vss filter_stage lval=142.4p cw=9.513u wbyp=1u wsh=266u   $ 22.5 deg, switched shunt capacitance, shunt Ron 2.4 ohm against 40 ohm of MIM
xs4 n3 n4 state3 vdd vss filter_stage lval=83.21p cw=19.69u wbyp=2u wsh=1133u   $ 45 deg, as xs3, shunt Ron 0.6 ohm against 9.5 ohm of MIM
xs5 n4 n5 state4 vdd vss filter_stage lval=272.4p cw=2.997u wbyp=153.4u wsh=21.48u   $ 90 deg, bypass Ron 4.2 ohm against 48 ohm of coil

* 180-degree bit
xrin n5 vss vss rhigh w=1u l=2u   $ about 3 kohm settles the chain quickly behind coupling capacitors, under 0.1 dB on the 50-ohm node
xbal n5 bal_plus bal_minus vss marchand_balun
xcore bal_plus bal_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss rf_core   $ trim5 high switches in the range bank
xlcom rf_out vss coil ind=48p   $ resonates rf_out with both arms as extracted, most trim range at slow
.ends phase_shifter
