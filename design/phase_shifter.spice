* 6-bit 28 GHz phase shifter chain
.include coil.spice
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
* Bit sizes from the earlier joint fit on the stage cascade. make sizing (benches/size_bits.tcl)
* restarted on the bank's core trades drift for reach and S11, so they stay (doc/design_notes.md).
* Each bit is a drawn cell with its coil beside it, between the same two chain nets.

* switched-line bits
xs1 rf_in n1 state0 vdd vss bit5p6   $ 5.625 deg
xl1 rf_in n1 coil ind=78.38p   $ delay state with the bypass off
xs2 n1 n2 state1 vdd vss bit11p2   $ 11.25 deg
xl2 n1 n2 coil ind=81.85p   $ as xl1

* switched-filter bits
xs3 n2 n3 state2 vdd vss vss bit22p5   $ 22.5 deg
xl3 n2 n3 coil ind=142.4p   $ series arm of the pi, also carries the chain DC path
xs4 n3 n4 state3 vdd vss vss bit45   $ 45 deg
xl4 n3 n4 coil ind=83.21p   $ as xl3
xs5 n4 n5 state4 vdd vss vss bit90   $ 90 deg
xl5 n4 n5 coil ind=272.4p   $ as xl3

* 180-degree bit
xrin n5 vss vss rhigh w=1u l=2u   $ about 3 kohm settles the chain quickly behind coupling capacitors, under 0.1 dB on the 50-ohm node
xbal n5 bal_plus bal_minus vss marchand_balun
xcore bal_plus bal_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss rf_core   $ trim5 high switches in the range bank
xlcom rf_out vss coil ind=48p   $ resonates rf_out with both arms as extracted, most trim range at slow
.ends phase_shifter
