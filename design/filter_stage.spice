* Switched-filter phase bit, switch side; the series coil of the pi sits beside it in the chain
.include switch_driver.spice
.subckt filter_stage rf_in rf_out bit vdd vss gnd_in gnd_out cw=3.85u wbyp=54u wsh=17u
* shunt arms of the pi low-pass
* Each arm's shunt switch returns to its own ground pin, kept apart from vss, so that the
* strap from its sources to the macro's ground is carried beside the cell.
* A large arm is drawn as units side by side, one MIM and about 140 switch fingers each,
* so that each unit has its own short ground (layout/filter_bit.tcl). The units' MIMs
* together keep the capacitance of one square of side cw at the typical corner, area and
* perimeter terms of the kit's cap_cmim both (1.5 fF/um2, 40 aF/um).
.param fingers={floor(wsh/2e-6+0.5)}
.param units={max(1, floor(fingers/140+0.5))}
.param unit={(sqrt(1.6e-10*1.6e-10 + 6e-3*(1.5e-3*cw*cw + 1.6e-10*cw)/units) - 1.6e-10)/3e-3}
xcin rf_in shunt_in cap_cmim w={unit} l={unit} m={units}   $ square units, so one parameter sets the shunt arm
xcout rf_out shunt_out cap_cmim w={unit} l={unit} m={units}   $ as xcin
xshin shunt_in gate_in gnd_in vss sg13_lv_nmos w={wsh} l=0.13u ng={fingers}   $ 2 um fingers, Ron well below the MIM reactance, off capacitance sets the reference state
xshout shunt_out gate_out gnd_out vss sg13_lv_nmos w={wsh} l=0.13u ng={fingers}   $ 2 um fingers, as xshin

* bypass switch
* Its Ron must sit far from half the coil reactance, where the reference phase follows Ron
* and so vdd and temperature. Either it is wide, with Ron far below the coil reactance, or
* it is one or two fingers and the stage switches its shunt capacitance alone.
xbyp rf_in gate_byp rf_out vss sg13_lv_nmos w={wbyp} l=0.13u ng={floor(wbyp/2e-6+0.5)}   $ 2 um fingers, width per instance

* shunt node DC paths
* The node between a capacitor and its shunt switch floats while the switch is off.
xrin shunt_in vss vss rhigh w=0.5u l=20u   $ about 60 kohm, far above the arm impedance
xrout shunt_out vss vss rhigh w=0.5u l=20u   $ about 60 kohm, far above the arm impedance

* gate drive
xdrv bit on on_b vdd vss switch_driver
xrgbyp on_b gate_byp vss rhigh w=0.5u l=20u   $ about 60 kohm, floats the gate at RF
xrgin on gate_in vss rhigh w=0.5u l=20u   $ own resistor per shunt gate to avoid coupling the two arms
xrgout on gate_out vss rhigh w=0.5u l=20u   $ own resistor per shunt gate to avoid coupling the two arms
.ends filter_stage
