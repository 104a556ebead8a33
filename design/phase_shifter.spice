* 6-bit 28 GHz phase shifter chain
.include coil.spice
.include strap.spice
.subckt phase_shifter rf_in rf_out state0 state1 state2 state3 state4 state5
+ trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
* Coil and bit sizes from make sizing (benches/size_bits.tcl) on the extracted bits with the
* strap estimates in place, three recorded runs (doc/design_notes.md, Drawn bits).
* Each bit is a drawn cell with its coil beside it between the same two chain nets. Its
* straps, which the extraction leaves out, are carried here (values from make straps).

* switched-line bits
xp_bit5p6_in rf_in b1_in strap ind=0.8824p res=0.00204   $ TopMetal2, 16.2 um wide, 3 um long (make straps)
xs1 b1_in b1_out state0 vdd vss bit5p6   $ 5.625 deg
xp_bit5p6_out b1_out n1 strap ind=0.8824p res=0.00204   $ TopMetal2, 16.2 um wide, 3 um long (make straps)
xp_bit11p2_in n1 b2_in strap ind=1.468p res=0.00111   $ TopMetal2, 29.8 um wide, 3 um long (make straps)
xs2 b2_in b2_out state1 vdd vss bit11p2   $ 11.25 deg
xp_bit11p2_out b2_out n2 strap ind=1.468p res=0.00111   $ TopMetal2, 29.8 um wide, 3 um long (make straps)

* switched-filter bits
* Each shunt arm's feed, drain buses and ground buses lie in series with its MIM and
* switch, so they are carried together between the arm's ground pin and vss.
xp_bit22p5_in n2 b3_in strap ind=1.281p res=0.00615   $ TopMetal2, 10.17 um wide, 5.69 um long (make straps)
xs3 b3_in b3_out state2 vdd vss b3_gnd_in b3_gnd_out bit22p5   $ 22.5 deg
xp_bit22p5_out b3_out n3 strap ind=1.281p res=0.00615   $ TopMetal2, 10.17 um wide, 5.69 um long (make straps)
xp_bit22p5_in_drain b3_gnd_in b3_in_source strap ind=2.74p res=0.183   $ Metal5, 2.6 um wide, 10.79 um long, 2 in parallel (make straps)
xp_bit22p5_in_gnd b3_in_source vss strap ind=5.275p res=0.355   $ Metal5, 2.6 um wide, 10.49 um long (make straps)
xp_bit22p5_out_drain b3_gnd_out b3_out_source strap ind=2.74p res=0.183   $ Metal5, 2.6 um wide, 10.79 um long, 2 in parallel (make straps)
xp_bit22p5_out_gnd b3_out_source vss strap ind=5.275p res=0.355   $ Metal5, 2.6 um wide, 10.49 um long (make straps)
* xp_bit22p5_in_bypass not carried: it feeds a one-finger bypass of about 660 ohm, and at a port it would sit in series with the 128 fF arm
* xp_bit22p5_out_bypass not carried: as xp_bit22p5_in_bypass
xp_bit45_in n3 b4_in strap ind=1.309p res=0.00613   $ TopMetal2, 10.42 um wide, 5.81 um long (make straps)
xs4 b4_in b4_out state3 vdd vss b4_gnd_in b4_gnd_out bit45   $ 45 deg
xp_bit45_out b4_out n4 strap ind=1.309p res=0.00613   $ TopMetal2, 10.42 um wide, 5.81 um long (make straps)
xp_bit45_in_feed b4_gnd_in b4_in_plate strap ind=6.508p res=0.0153   $ TopMetal2, 11.02 um wide, 30.6 um long, 2 in parallel (make straps)
xp_bit45_in_drain b4_in_plate b4_in_source strap ind=0.9099p res=0.0583   $ Metal5, 2.6 um wide, 12.06 um long, 7 in parallel (make straps)
xp_bit45_in_gnd b4_in_source vss strap ind=1.026p res=0.0663   $ Metal5, 2.6 um wide, 11.76 um long, 6 in parallel (make straps)
xp_bit45_out_feed b4_gnd_out b4_out_plate strap ind=6.508p res=0.0153   $ TopMetal2, 11.02 um wide, 30.6 um long, 2 in parallel (make straps)
xp_bit45_out_drain b4_out_plate b4_out_source strap ind=0.9099p res=0.0583   $ Metal5, 2.6 um wide, 12.06 um long, 7 in parallel (make straps)
xp_bit45_out_gnd b4_out_source vss strap ind=1.026p res=0.0663   $ Metal5, 2.6 um wide, 11.76 um long, 6 in parallel (make straps)
* xp_bit45_in_bypass not carried: it feeds a one-finger bypass of about 180 ohm, and at a port it would sit in series with the 538 fF arm
* xp_bit45_out_bypass not carried: as xp_bit45_in_bypass
xp_bit90_in n4 b5_port_in strap ind=0.706p res=0.00332   $ TopMetal2, 10 um wide, 3.02 um long (make straps)
xp_bit90_in_bypass b5_port_in b5_in strap ind=10.81p res=0.0288   $ TopMetal2, 10 um wide, 26.22 um long (make straps)
xs5 b5_in b5_out state4 vdd vss b5_gnd_in b5_gnd_out bit90   $ 90 deg
xp_bit90_out_bypass b5_out b5_port_out strap ind=10.81p res=0.0288   $ TopMetal2, 10 um wide, 26.22 um long (make straps)
xp_bit90_out b5_port_out n5 strap ind=0.706p res=0.00332   $ TopMetal2, 10 um wide, 3.02 um long (make straps)
xp_bit90_in_drain b5_gnd_in b5_in_source strap ind=4.116p res=0.296   $ Metal5, 2.6 um wide, 8.75 um long (make straps)
xp_bit90_in_gnd b5_in_source vss strap ind=3.923p res=0.286   $ Metal5, 2.6 um wide, 8.45 um long (make straps)
xp_bit90_out_drain b5_gnd_out b5_out_source strap ind=4.116p res=0.296   $ Metal5, 2.6 um wide, 8.75 um long (make straps)
xp_bit90_out_gnd b5_out_source vss strap ind=3.923p res=0.286   $ Metal5, 2.6 um wide, 8.45 um long (make straps)

* coils beside the bits, each between its bit's two chain nets
xl1 rf_in n1 coil ind=88.59p   $ delay state with the bypass off (make sizing)
xl2 n1 n2 coil ind=76.19p   $ as xl1 (make sizing)
xl3 n2 n3 coil ind=119.9p   $ series arm of the pi, also carries the chain DC path (make sizing)
xl4 n3 n4 coil ind=70.32p   $ as xl3 (make sizing)
xl5 n4 n5 coil ind=200.6p   $ as xl3 (make sizing)

* 180-degree bit
xrin n5 vss vss rhigh w=1u l=2u   $ about 3 kohm settles the chain quickly behind coupling capacitors, under 0.1 dB on the 50-ohm node
xbal n5 bal_plus bal_minus vss marchand_balun
xcore core_in_plus core_in_minus rf_out state5 trim0 trim1 trim2 trim3 trim4 trim5 vdd vss core_gnd_plus core_gnd_minus core_gnd_bank rf_core   $ trim5 high switches in the range bank
xlcom rf_out vss coil ind=48p   $ resonates rf_out with both arms as extracted, most trim range at slow

* the core's port routes and RF grounds, which the extraction leaves out
xp_rf_core_in_plus bal_plus core_in_plus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)
xp_rf_core_in_minus bal_minus core_in_minus strap ind=11.02p res=0.0292   $ TopMetal2, 10 um wide, 26.59 um long (make straps)
xp_rf_core_gnd_plus core_gnd_plus vss strap ind=7.825p res=0.425   $ Metal3, 3 um wide, 14.5 um long (make straps)
xp_rf_core_gnd_minus core_gnd_minus vss strap ind=7.825p res=0.425   $ Metal3, 3 um wide, 14.5 um long (make straps)
xp_rf_core_gnd_bank core_gnd_bank vss strap ind=4.163p res=0.487   $ Metal2, 1.4 um wide, 7.75 um long (make straps)
.ends phase_shifter
