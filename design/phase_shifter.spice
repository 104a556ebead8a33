* 6-bit 28 GHz phase shifter chain
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 vdd vss
* switched-line bits
xs1 rf_in n1 state0 vdd vss line_stage lval=73.8p wsw=86u   $ 5.625 deg, sized with the stages cascaded
xs2 n1 n2 state1 vdd vss line_stage lval=139.4p wsw=49u   $ 11.25 deg, sized with the stages cascaded

* switched-filter bits
xs3 n2 n3 state2 vdd vss filter_stage lval=168.6p cw=3.85u wbyp=54u wsh=17u   $ 22.5 deg, sized with the stages cascaded
xs4 n3 n4 state3 vdd vss filter_stage lval=259.3p cw=6.3u wbyp=28u wsh=25u   $ 45 deg, sized with the stages cascaded
xs5 n4 n5 state4 vdd vss filter_stage lval=299p cw=10.5u wbyp=32u wsh=150u   $ 90 deg, shunt switches wide for delay-state loss

* 180-degree bit
xrin n5 vss vss rhigh w=1u l=2u   $ about 3 kohm settles the chain quickly behind coupling capacitors, under 0.1 dB on the 50-ohm node
xbal n5 bal_plus bal_minus vss marchand_balun
xcore bal_plus bal_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 vdd vss rf_core
xlcom rf_out vss coil ind=58p   $ resonates the 0.56 pF that both arms put on rf_out
.ends phase_shifter
