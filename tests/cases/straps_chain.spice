* Chain with strap lines, values stale
.include coil.spice
.include strap.spice
.subckt chain rf_in rf_out state3 state5 vdd vss
xp_bit45_in rf_in b45_in strap ind=1p res=0.01   $ TopMetal2, 12 um wide, 20 um long (make straps)
xs4 b45_in b45_out state3 vdd vss b45_gnd bit45   $ 45 deg
xp_bit45_gnd b45_gnd vss strap
xl4 b45_in b45_out coil ind=83.21p
xp_bit45_out b45_out n4 strap ind=1p res=0.01
xp_rf_core_in_plus n4 core_in_plus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)
xcore core_in_plus rf_out state5 vdd vss core_gnd_plus rf_core
xp_rf_core_gnd_plus core_gnd_plus vss strap ind=1p res=0.01   $ Metal3, 3 um wide, 14.5 um long (make straps)
.ends chain
