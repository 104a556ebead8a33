Core bench with its strap lines, values stale
.include design/strap.spice
xp_rf_core_in_minus bal_minus core_in_minus strap ind=1p res=0.01
xcore bal_plus core_in_minus rf_out 0 core_gnd_plus rf_core
xp_rf_core_gnd_plus core_gnd_plus 0 strap ind=1p res=0.01
.end
