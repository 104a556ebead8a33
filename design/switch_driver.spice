* Gate driver for the RF switches
.subckt switch_driver bit on on_b vdd vss
* first inverter
xmp1 on_b bit vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ loads are rhigh-fed gates, so minimum drive
xmn1 on_b bit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ half the pmos width for a mid-rail trip

* second inverter
xmp2 on on_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1   $ same load as the first stage
xmn2 on on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ same ratio as the first stage
.ends switch_driver
