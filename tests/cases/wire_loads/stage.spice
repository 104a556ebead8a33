* Test schematic: a shunt arm and a bypass, one level below the cell
.subckt arm_stage rf_in rf_out vss gnd wsh=10u
xc rf_in shunt cap_cmim w=5u l=5u m=2
xsh shunt gate gnd vss sg13_lv_nmos w={wsh} l=0.13u ng=5
xrg vss gate vss rhigh w=0.5u l=20u
xbyp rf_in gate_byp rf_out vss sg13_lv_nmos w=2u l=0.13u ng=1
xrb vss gate_byp vss rhigh w=0.5u l=20u
.ends arm_stage
