* Test cell: the arm stage at one size
.include ../stage.spice
.subckt armcell rf_in rf_out vss gnd
xstage rf_in rf_out vss gnd arm_stage wsh=12u   $ a comment kept as written
.ends armcell
