* Test extraction of armcell: nets named after device terminals, source and drain of the
* shunt switch swapped, its MIM drawn as two units, one shorted dummy resistor
.subckt armcell rf_in rf_out vss gnd
XM0 gnd xsh_G xc_R2 vss sg13_lv_nmos w=12u l=0.13u ng=6
XM1 rf_out xbyp_1_G rf_in vss sg13_lv_nmos w=2u l=0.13u ng=1
X1 rf_in xc_R2 cap_cmim l=5u w=5u
X2 rf_in xc_R2 cap_cmim l=5u w=5u
X3 xsh_G vss vss rhigh l=20u w=0.5u
X4 vss xbyp_1_G vss rhigh l=20u w=0.5u
X5 vss vss vss rhigh l=2u w=0.5u
C0 xc_R2 gnd 3f
C1 gnd xc_R2 1.5f
C2 xc_R2 vss 2.25f
C3 rf_in rf_out 0.5f
C4 xsh_G vss 0.01f
C5 rf_in rf_in 4f
C6 xsh_G gnd 0.5f
.ends armcell
