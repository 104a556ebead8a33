* Core of the 180-degree bit
.include switch_driver.spice
.include trim_bias.spice
.include spdt.spice
.subckt rf_core in_plus in_minus out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss gnd_plus gnd_minus gnd_bank
xdrv state5 on_minus on_plus vdd vss switch_driver   $ on follows state5, so state5 = 1 selects the minus arm
xbias trim0 trim1 trim2 trim3 trim4 state5 vdd vss bias_plus bias_minus trim_bias
xspdt in_plus in_minus out bias_plus bias_minus on_plus on_minus trim5 vss gnd_plus gnd_minus gnd_bank spdt   $ trim5 switches the range bank
.ends rf_core
