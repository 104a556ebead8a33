* Trim bias for the 180-degree bit
.subckt trim_bias trim0 trim1 trim2 trim3 trim4 select vdd vss bias_plus bias_minus

* resistor string, code 0 at vss
* Segments are 2, 3 or 4 units of 377 ohm, smallest at the low end, because the junction is
* steepest near 0 V. Each segment is one rppd, because a chain of short rppd devices leaves
* nodes with no conductance of their own and the operating point goes singular.
xr01 vss t01 vss rppd w=1u l=2.67u   $ 2 units, 106 in all give 30 uA at 1.2 V
xr02 t01 t02 vss rppd w=1u l=2.67u
xr03 t02 t03 vss rppd w=1u l=2.67u
xr04 t03 t04 vss rppd w=1u l=2.67u
xr05 t04 t05 vss rppd w=1u l=2.67u
xr06 t05 t06 vss rppd w=1u l=2.67u
xr07 t06 t07 vss rppd w=1u l=2.67u
xr08 t07 t08 vss rppd w=1u l=2.67u
xr09 t08 t09 vss rppd w=1u l=4.13u   $ 3 units
xr10 t09 t10 vss rppd w=1u l=4.13u
xr11 t10 t11 vss rppd w=1u l=4.13u
xr12 t11 t12 vss rppd w=1u l=4.13u
xr13 t12 t13 vss rppd w=1u l=4.13u
xr14 t13 t14 vss rppd w=1u l=4.13u
xr15 t14 t15 vss rppd w=1u l=4.13u
xr16 t15 t16 vss rppd w=1u l=4.13u
xr17 t16 t17 vss rppd w=1u l=4.13u
xr18 t17 t18 vss rppd w=1u l=4.13u
xr19 t18 t19 vss rppd w=1u l=4.13u
xr20 t19 t20 vss rppd w=1u l=4.13u
xr21 t20 t21 vss rppd w=1u l=4.13u
xr22 t21 t22 vss rppd w=1u l=4.13u
xr23 t22 t23 vss rppd w=1u l=4.13u
xr24 t23 t24 vss rppd w=1u l=5.59u   $ 4 units
xr25 t24 t25 vss rppd w=1u l=5.59u
xr26 t25 t26 vss rppd w=1u l=5.59u
xr27 t26 t27 vss rppd w=1u l=5.59u
xr28 t27 t28 vss rppd w=1u l=5.59u
xr29 t28 t29 vss rppd w=1u l=5.59u
xr30 t29 t30 vss rppd w=1u l=5.59u
xr31 t30 t31 vss rppd w=1u l=5.59u
xrtop t31 vdd vss rppd w=1u l=18.72u   $ 13 units put code 31 at 1.05 V

* select lines
xip0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static loads only, so minimum size
xin0 trim0_b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xip1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xin1 trim1_b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xip2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xin2 trim2_b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xip3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xin3 trim3_b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xip4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xin4 trim4_b trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xips select_b select vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xins select_b select vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* tap tree, trim0 picks between neighbouring taps
* Near 0.6 V at slow both devices of a gate are close to off, and the tree then sets how fast
* the islands settle (1.7 us to 10 mV after a state change), so the gates are wider than DC needs.
* level 1
xn1_0a vss trim0_b n1_0 vss sg13_lv_nmos w=3u l=0.13u ng=1   $ no DC current, width set by settling
xp1_0a vss trim0 n1_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1   $ twice the nmos, it carries the upper taps
xn1_0b t01 trim0 n1_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_0b t01 trim0_b n1_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_1a t02 trim0_b n1_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_1a t02 trim0 n1_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_1b t03 trim0 n1_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_1b t03 trim0_b n1_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_2a t04 trim0_b n1_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_2a t04 trim0 n1_2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_2b t05 trim0 n1_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_2b t05 trim0_b n1_2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_3a t06 trim0_b n1_3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_3a t06 trim0 n1_3 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_3b t07 trim0 n1_3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_3b t07 trim0_b n1_3 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_4a t08 trim0_b n1_4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_4a t08 trim0 n1_4 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_4b t09 trim0 n1_4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_4b t09 trim0_b n1_4 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_5a t10 trim0_b n1_5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_5a t10 trim0 n1_5 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_5b t11 trim0 n1_5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_5b t11 trim0_b n1_5 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_6a t12 trim0_b n1_6 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_6a t12 trim0 n1_6 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_6b t13 trim0 n1_6 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_6b t13 trim0_b n1_6 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_7a t14 trim0_b n1_7 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_7a t14 trim0 n1_7 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_7b t15 trim0 n1_7 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_7b t15 trim0_b n1_7 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_8a t16 trim0_b n1_8 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_8a t16 trim0 n1_8 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_8b t17 trim0 n1_8 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_8b t17 trim0_b n1_8 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_9a t18 trim0_b n1_9 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_9a t18 trim0 n1_9 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_9b t19 trim0 n1_9 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_9b t19 trim0_b n1_9 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_10a t20 trim0_b n1_10 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_10a t20 trim0 n1_10 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_10b t21 trim0 n1_10 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_10b t21 trim0_b n1_10 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_11a t22 trim0_b n1_11 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_11a t22 trim0 n1_11 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_11b t23 trim0 n1_11 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_11b t23 trim0_b n1_11 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_12a t24 trim0_b n1_12 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_12a t24 trim0 n1_12 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_12b t25 trim0 n1_12 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_12b t25 trim0_b n1_12 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_13a t26 trim0_b n1_13 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_13a t26 trim0 n1_13 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_13b t27 trim0 n1_13 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_13b t27 trim0_b n1_13 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_14a t28 trim0_b n1_14 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_14a t28 trim0 n1_14 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_14b t29 trim0 n1_14 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_14b t29 trim0_b n1_14 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_15a t30 trim0_b n1_15 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_15a t30 trim0 n1_15 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn1_15b t31 trim0 n1_15 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp1_15b t31 trim0_b n1_15 vdd sg13_lv_pmos w=6u l=0.13u ng=1
* level 2
xn2_0a n1_0 trim1_b n2_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_0a n1_0 trim1 n2_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_0b n1_1 trim1 n2_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_0b n1_1 trim1_b n2_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_1a n1_2 trim1_b n2_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_1a n1_2 trim1 n2_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_1b n1_3 trim1 n2_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_1b n1_3 trim1_b n2_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_2a n1_4 trim1_b n2_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_2a n1_4 trim1 n2_2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_2b n1_5 trim1 n2_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_2b n1_5 trim1_b n2_2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_3a n1_6 trim1_b n2_3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_3a n1_6 trim1 n2_3 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_3b n1_7 trim1 n2_3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_3b n1_7 trim1_b n2_3 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_4a n1_8 trim1_b n2_4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_4a n1_8 trim1 n2_4 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_4b n1_9 trim1 n2_4 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_4b n1_9 trim1_b n2_4 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_5a n1_10 trim1_b n2_5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_5a n1_10 trim1 n2_5 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_5b n1_11 trim1 n2_5 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_5b n1_11 trim1_b n2_5 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_6a n1_12 trim1_b n2_6 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_6a n1_12 trim1 n2_6 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_6b n1_13 trim1 n2_6 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_6b n1_13 trim1_b n2_6 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_7a n1_14 trim1_b n2_7 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_7a n1_14 trim1 n2_7 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn2_7b n1_15 trim1 n2_7 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp2_7b n1_15 trim1_b n2_7 vdd sg13_lv_pmos w=6u l=0.13u ng=1
* level 3
xn3_0a n2_0 trim2_b n3_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_0a n2_0 trim2 n3_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_0b n2_1 trim2 n3_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_0b n2_1 trim2_b n3_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_1a n2_2 trim2_b n3_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_1a n2_2 trim2 n3_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_1b n2_3 trim2 n3_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_1b n2_3 trim2_b n3_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_2a n2_4 trim2_b n3_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_2a n2_4 trim2 n3_2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_2b n2_5 trim2 n3_2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_2b n2_5 trim2_b n3_2 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_3a n2_6 trim2_b n3_3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_3a n2_6 trim2 n3_3 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn3_3b n2_7 trim2 n3_3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp3_3b n2_7 trim2_b n3_3 vdd sg13_lv_pmos w=6u l=0.13u ng=1
* level 4
xn4_0a n3_0 trim3_b n4_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp4_0a n3_0 trim3 n4_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn4_0b n3_1 trim3 n4_0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp4_0b n3_1 trim3_b n4_0 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn4_1a n3_2 trim3_b n4_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp4_1a n3_2 trim3 n4_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn4_1b n3_3 trim3 n4_1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xp4_1b n3_3 trim3_b n4_1 vdd sg13_lv_pmos w=6u l=0.13u ng=1
* level 5
xn5_0a n4_0 trim4_b tap vss sg13_lv_nmos w=3u l=0.13u ng=1
xp5_0a n4_0 trim4 tap vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn5_0b n4_1 trim4 tap vss sg13_lv_nmos w=3u l=0.13u ng=1
xp5_0b n4_1 trim4_b tap vdd sg13_lv_pmos w=6u l=0.13u ng=1

* steering, the off arm gets the tap and the on arm is held at 0 V
xnsm tap select_b bias_minus vss sg13_lv_nmos w=3u l=0.13u ng=1   $ as the tree
xpsm tap select bias_minus vdd sg13_lv_pmos w=6u l=0.13u ng=1
xnsp tap select bias_plus vss sg13_lv_nmos w=3u l=0.13u ng=1
xpsp tap select_b bias_plus vdd sg13_lv_pmos w=6u l=0.13u ng=1
xnpp bias_plus select_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ only island leakage to sink
xnpm bias_minus select vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends trim_bias
