* Line stage card whose bit-1 series coil is negative

.model stage1 line_stage_model
+ n_s0=1 n_s1=1 r_in_s0=101300 l_in_s0=0
+ c_in_s0=2.699e-14 r_thru_s0=5.803 l_thru_s0=1.615e-11 c_thru_s0=0
+ r_out_s0=101300 l_out_s0=0 c_out_s0=2.772e-14 r_in_s1=126200
+ l_in_s1=0 c_in_s1=2.715e-14 r_thru_s1=0.9949 l_thru_s1=-8.156e-11
+ c_thru_s1=0 r_out_s1=126200 l_out_s1=0 c_out_s1=2.787e-14

* end of model cards
