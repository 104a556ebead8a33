* Biased SPDT of the 180-degree bit
.subckt spdt in_plus in_minus out bias_plus bias_minus on_plus on_minus bank vss gnd_plus gnd_minus gnd_bank

* plus arm
xsh_plus in_plus g_sh_plus gnd_plus vss sg13_lv_nmos w=100u l=0.13u ng=50   $ 6.6 ohm grounds the unused balun output, on its own short ground
xcin_plus in_plus isl_plus_a cap_cmim w=28.81u l=28.81u m=2   $ 2.5 pF in two units, large beside the junction behind it
xser_plus isl_plus_a g_ser_plus isl_plus_b vss sg13_lv_nmos w=500u l=0.13u ng=250   $ 7.3 deg of trim at slow for 6.1 dB of stage loss as extracted (8.5 deg and 4.9 dB on the schematic)
xcout_plus out isl_plus_b cap_cmim w=28.81u l=28.81u m=2   $ 2.5 pF in two units

* minus arm
xsh_minus in_minus g_sh_minus gnd_minus vss sg13_lv_nmos w=100u l=0.13u ng=50   $ mirrors the plus arm
xcin_minus in_minus isl_minus_a cap_cmim w=28.81u l=28.81u m=2   $ mirrors the plus arm
xser_minus isl_minus_a g_ser_minus isl_minus_b vss sg13_lv_nmos w=500u l=0.13u ng=250   $ mirrors the plus arm
xcout_minus out isl_minus_b cap_cmim w=28.81u l=28.81u m=2   $ mirrors the plus arm

* island feeds
* Both terminals of each series switch get their own feed, because with the switch off the far
* terminal would sit at whatever level its leakage sets.
xrfa_plus bias_plus isl_plus_a vss rhigh w=0.5u l=10u   $ 30 kohm, far above the island impedance at 28 GHz
xrfb_plus bias_plus isl_plus_b vss rhigh w=0.5u l=10u   $ as xrfa_plus
xrfa_minus bias_minus isl_minus_a vss rhigh w=0.5u l=10u   $ mirrors the plus arm
xrfb_minus bias_minus isl_minus_b vss rhigh w=0.5u l=10u   $ mirrors the plus arm

* range bank on the common node
* With bank high the MIM is grounded and the trim window lags by 5 to 8 deg in the chain, so
* the two windows overlap by 0.7 to 2.6 deg and together reach 11.4 to 12.6 deg.
xcbank out bank_plate cap_cmim w=5.5u l=5.5u   $ 50 fF, where 41 fF reached only 10.7 deg at the ss trim point
xbank bank_plate g_bank gnd_bank vss sg13_lv_nmos w=20u l=0.13u ng=10   $ 33 ohm on, under a third of the MIM's 114 ohm; off, about 9 fF in series with the MIM
xrbank bank_plate gnd_bank vss rhigh w=0.5u l=10u   $ holds the bottom plate at 0 V with the switch off
xrg_bank bank g_bank vss rhigh w=0.5u l=10u   $ as xrg_ser_plus

* gate feeds
xrg_ser_plus on_plus g_ser_plus vss rhigh w=0.5u l=10u   $ 30 kohm floats the gate at 28 GHz
xrg_sh_minus on_plus g_sh_minus vss rhigh w=0.5u l=10u   $ as xrg_ser_plus
xrg_ser_minus on_minus g_ser_minus vss rhigh w=0.5u l=10u   $ mirrors the plus arm
xrg_sh_plus on_minus g_sh_plus vss rhigh w=0.5u l=10u   $ mirrors the plus arm

.ends spdt
