* Switched-line phase bit, switch side; the delay coil sits beside it in the chain
.include switch_driver.spice
.subckt line_stage rf_in rf_out bit vdd vss wsw=86u
* bypass switch
* The bypass Ron is about half the coil reactance, not far below it. Part of the
* reference current then flows in the coil, and its inductance offsets the switch
* capacitance when several stages sit in the reference state together. The price is a
* reference phase that follows Ron, and so vdd and temperature.
xbyp rf_in gate rf_out vss sg13_lv_nmos w={wsw} l=0.13u ng={floor(wsw/2e-6+0.5)}   $ 2 um fingers, width trades Ron against port capacitance
* gate drive
xdrv bit on on_b vdd vss switch_driver
xrg on_b gate vss rhigh w=0.5u l=20u   $ about 60 kohm, floats the gate at RF
.ends line_stage
