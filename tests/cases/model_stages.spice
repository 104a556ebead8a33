* Stage cards of the model tests, typed near a typical fit at 28 GHz

.model stage1 line_stage_model
+ n_s0=1 n_s1=1 r_in_s0=101300 l_in_s0=0
+ c_in_s0=2.699e-14 r_thru_s0=5.803 l_thru_s0=1.615e-11 c_thru_s0=0
+ r_out_s0=101300 l_out_s0=0 c_out_s0=2.772e-14 r_in_s1=126200
+ l_in_s1=0 c_in_s1=2.715e-14 r_thru_s1=0.9949 l_thru_s1=8.156e-11
+ c_thru_s1=0 r_out_s1=126200 l_out_s1=0 c_out_s1=2.787e-14

.model stage2 line_stage_model
+ n_s0=1 n_s1=1 r_in_s0=98700 l_in_s0=0
+ c_in_s0=3.164e-14 r_thru_s0=3.902 l_thru_s0=1.873e-11 c_thru_s0=0
+ r_out_s0=98700 l_out_s0=0 c_out_s0=3.241e-14 r_in_s1=121500
+ l_in_s1=0 c_in_s1=3.188e-14 r_thru_s1=0.7164 l_thru_s1=1.262e-10
+ c_thru_s1=0 r_out_s1=121500 l_out_s1=0 c_out_s1=3.265e-14

.model stage3 filter_stage_model
+ n_s0=1 n_s1=1 r_in_s0=24800 l_in_s0=0
+ c_in_s0=1.912e-14 r_thru_s0=2.614 l_thru_s0=2.218e-11 c_thru_s0=0
+ r_out_s0=24800 l_out_s0=0 c_out_s0=1.954e-14 r_in_s1=1642
+ l_in_s1=0 c_in_s1=4.835e-14 r_thru_s1=0 l_thru_s1=1.124e-10
+ c_thru_s1=0 r_out_s1=1642 l_out_s1=0 c_out_s1=4.912e-14

.model stage4 filter_stage_model
+ n_s0=1 n_s1=1 r_in_s0=19300 l_in_s0=0
+ c_in_s0=3.127e-14 r_thru_s0=0.6518 l_thru_s0=1.762e-11 c_thru_s0=0
+ r_out_s0=19300 l_out_s0=0 c_out_s0=3.208e-14 r_in_s1=412.6
+ l_in_s1=0 c_in_s1=8.83e-14 r_thru_s1=5.531 l_thru_s1=1.694e-10
+ c_thru_s1=2.4e-15 r_out_s1=412.6 l_out_s1=0 c_out_s1=8.94e-14

.model stage5 filter_stage_model
+ n_s0=1 n_s1=1 r_in_s0=8216 l_in_s0=0
+ c_in_s0=4.417e-14 r_thru_s0=4.216 l_thru_s0=0 c_thru_s0=0
+ r_out_s0=8216 l_out_s0=0 c_out_s0=4.502e-14 r_in_s1=1208
+ l_in_s1=0 c_in_s1=1.427e-13 r_thru_s1=11.84 l_thru_s1=3.262e-10
+ c_thru_s1=6.3e-15 r_out_s1=1208 l_out_s1=0 c_out_s1=1.441e-13

.model stage6 stage180_model
+ n_s0=1 n_s1=-1 knot1=8 knot2=23
+ r_in_s0_w0_g1_p0=806.9 r_in_s0_w0_g1_p1=-1.12 r_in_s0_w0_g1_p2=0.031 r_in_s0_w0_g1_p3=0
+ r_in_s0_w0_g2_p0=812.4 r_in_s0_w0_g2_p1=-0.84 r_in_s0_w0_g2_p2=0.012 r_in_s0_w0_g2_p3=-0.0003
+ r_in_s0_w0_g3_p0=795.1 r_in_s0_w0_g3_p1=-0.61 r_in_s0_w0_g3_p2=0 r_in_s0_w0_g3_p3=0
+ l_in_s0_w0_g1_p0=0 l_in_s0_w0_g1_p1=0 l_in_s0_w0_g1_p2=0 l_in_s0_w0_g1_p3=0
+ l_in_s0_w0_g2_p0=0 l_in_s0_w0_g2_p1=0 l_in_s0_w0_g2_p2=0 l_in_s0_w0_g2_p3=0
+ l_in_s0_w0_g3_p0=0 l_in_s0_w0_g3_p1=0 l_in_s0_w0_g3_p2=0 l_in_s0_w0_g3_p3=0
+ c_in_s0_w0_g1_p0=7.474e-14 c_in_s0_w0_g1_p1=2.1e-16 c_in_s0_w0_g1_p2=0 c_in_s0_w0_g1_p3=0
+ c_in_s0_w0_g2_p0=7.642e-14 c_in_s0_w0_g2_p1=1.6e-16 c_in_s0_w0_g2_p2=-2e-18 c_in_s0_w0_g2_p3=0
+ c_in_s0_w0_g3_p0=7.837e-14 c_in_s0_w0_g3_p1=9e-17 c_in_s0_w0_g3_p2=0 c_in_s0_w0_g3_p3=0
+ r_thru_s0_w0_g1_p0=55.79 r_thru_s0_w0_g1_p1=-0.061 r_thru_s0_w0_g1_p2=0.0012 r_thru_s0_w0_g1_p3=0
+ r_thru_s0_w0_g2_p0=55.38 r_thru_s0_w0_g2_p1=-0.043 r_thru_s0_w0_g2_p2=0.0008 r_thru_s0_w0_g2_p3=0
+ r_thru_s0_w0_g3_p0=54.91 r_thru_s0_w0_g3_p1=-0.022 r_thru_s0_w0_g3_p2=0 r_thru_s0_w0_g3_p3=0
+ l_thru_s0_w0_g1_p0=0 l_thru_s0_w0_g1_p1=0 l_thru_s0_w0_g1_p2=0 l_thru_s0_w0_g1_p3=0
+ l_thru_s0_w0_g2_p0=0 l_thru_s0_w0_g2_p1=0 l_thru_s0_w0_g2_p2=0 l_thru_s0_w0_g2_p3=0
+ l_thru_s0_w0_g3_p0=0 l_thru_s0_w0_g3_p1=0 l_thru_s0_w0_g3_p2=0 l_thru_s0_w0_g3_p3=0
+ c_thru_s0_w0_g1_p0=1.181e-13 c_thru_s0_w0_g1_p1=6.2e-16 c_thru_s0_w0_g1_p2=-8e-18 c_thru_s0_w0_g1_p3=2e-19
+ c_thru_s0_w0_g2_p0=1.227e-13 c_thru_s0_w0_g2_p1=4.1e-16 c_thru_s0_w0_g2_p2=-6e-18 c_thru_s0_w0_g2_p3=1e-19
+ c_thru_s0_w0_g3_p0=1.278e-13 c_thru_s0_w0_g3_p1=1.9e-16 c_thru_s0_w0_g3_p2=-3e-18 c_thru_s0_w0_g3_p3=0
+ r_out_s0_w0_g1_p0=55.05 r_out_s0_w0_g1_p1=0.042 r_out_s0_w0_g1_p2=0 r_out_s0_w0_g1_p3=0
+ r_out_s0_w0_g2_p0=55.39 r_out_s0_w0_g2_p1=0.031 r_out_s0_w0_g2_p2=0 r_out_s0_w0_g2_p3=0
+ r_out_s0_w0_g3_p0=55.86 r_out_s0_w0_g3_p1=0.018 r_out_s0_w0_g3_p2=0 r_out_s0_w0_g3_p3=0
+ l_out_s0_w0_g1_p0=1.205e-10 l_out_s0_w0_g1_p1=-1.8e-13 l_out_s0_w0_g1_p2=2.1e-15 l_out_s0_w0_g1_p3=0
+ l_out_s0_w0_g2_p0=1.202e-10 l_out_s0_w0_g2_p1=-1.4e-13 l_out_s0_w0_g2_p2=0 l_out_s0_w0_g2_p3=0
+ l_out_s0_w0_g3_p0=1.184e-10 l_out_s0_w0_g3_p1=-9e-14 l_out_s0_w0_g3_p2=0 l_out_s0_w0_g3_p3=0
+ c_out_s0_w0_g1_p0=2.5e-14 c_out_s0_w0_g1_p1=0 c_out_s0_w0_g1_p2=0 c_out_s0_w0_g1_p3=0
+ c_out_s0_w0_g2_p0=2.61e-14 c_out_s0_w0_g2_p1=-3e-17 c_out_s0_w0_g2_p2=0 c_out_s0_w0_g2_p3=0
+ c_out_s0_w0_g3_p0=2.5e-14 c_out_s0_w0_g3_p1=0 c_out_s0_w0_g3_p2=0 c_out_s0_w0_g3_p3=0
+ r_in_s0_w1_g1_p0=806.9 r_in_s0_w1_g1_p1=-1.12 r_in_s0_w1_g1_p2=0.031 r_in_s0_w1_g1_p3=0
+ r_in_s0_w1_g2_p0=812.4 r_in_s0_w1_g2_p1=-0.84 r_in_s0_w1_g2_p2=0.012 r_in_s0_w1_g2_p3=-0.0003
+ r_in_s0_w1_g3_p0=795.1 r_in_s0_w1_g3_p1=-0.61 r_in_s0_w1_g3_p2=0 r_in_s0_w1_g3_p3=0
+ l_in_s0_w1_g1_p0=0 l_in_s0_w1_g1_p1=0 l_in_s0_w1_g1_p2=0 l_in_s0_w1_g1_p3=0
+ l_in_s0_w1_g2_p0=0 l_in_s0_w1_g2_p1=0 l_in_s0_w1_g2_p2=0 l_in_s0_w1_g2_p3=0
+ l_in_s0_w1_g3_p0=0 l_in_s0_w1_g3_p1=0 l_in_s0_w1_g3_p2=0 l_in_s0_w1_g3_p3=0
+ c_in_s0_w1_g1_p0=7.474e-14 c_in_s0_w1_g1_p1=2.1e-16 c_in_s0_w1_g1_p2=0 c_in_s0_w1_g1_p3=0
+ c_in_s0_w1_g2_p0=7.642e-14 c_in_s0_w1_g2_p1=1.6e-16 c_in_s0_w1_g2_p2=-2e-18 c_in_s0_w1_g2_p3=0
+ c_in_s0_w1_g3_p0=7.837e-14 c_in_s0_w1_g3_p1=9e-17 c_in_s0_w1_g3_p2=0 c_in_s0_w1_g3_p3=0
+ r_thru_s0_w1_g1_p0=55.79 r_thru_s0_w1_g1_p1=-0.061 r_thru_s0_w1_g1_p2=0.0012 r_thru_s0_w1_g1_p3=0
+ r_thru_s0_w1_g2_p0=55.38 r_thru_s0_w1_g2_p1=-0.043 r_thru_s0_w1_g2_p2=0.0008 r_thru_s0_w1_g2_p3=0
+ r_thru_s0_w1_g3_p0=54.91 r_thru_s0_w1_g3_p1=-0.022 r_thru_s0_w1_g3_p2=0 r_thru_s0_w1_g3_p3=0
+ l_thru_s0_w1_g1_p0=0 l_thru_s0_w1_g1_p1=0 l_thru_s0_w1_g1_p2=0 l_thru_s0_w1_g1_p3=0
+ l_thru_s0_w1_g2_p0=0 l_thru_s0_w1_g2_p1=0 l_thru_s0_w1_g2_p2=0 l_thru_s0_w1_g2_p3=0
+ l_thru_s0_w1_g3_p0=0 l_thru_s0_w1_g3_p1=0 l_thru_s0_w1_g3_p2=0 l_thru_s0_w1_g3_p3=0
+ c_thru_s0_w1_g1_p0=1.181e-13 c_thru_s0_w1_g1_p1=6.2e-16 c_thru_s0_w1_g1_p2=-8e-18 c_thru_s0_w1_g1_p3=2e-19
+ c_thru_s0_w1_g2_p0=1.227e-13 c_thru_s0_w1_g2_p1=4.1e-16 c_thru_s0_w1_g2_p2=-6e-18 c_thru_s0_w1_g2_p3=1e-19
+ c_thru_s0_w1_g3_p0=1.278e-13 c_thru_s0_w1_g3_p1=1.9e-16 c_thru_s0_w1_g3_p2=-3e-18 c_thru_s0_w1_g3_p3=0
+ r_out_s0_w1_g1_p0=55.05 r_out_s0_w1_g1_p1=0.042 r_out_s0_w1_g1_p2=0 r_out_s0_w1_g1_p3=0
+ r_out_s0_w1_g2_p0=55.39 r_out_s0_w1_g2_p1=0.031 r_out_s0_w1_g2_p2=0 r_out_s0_w1_g2_p3=0
+ r_out_s0_w1_g3_p0=55.86 r_out_s0_w1_g3_p1=0.018 r_out_s0_w1_g3_p2=0 r_out_s0_w1_g3_p3=0
+ l_out_s0_w1_g1_p0=1.205e-10 l_out_s0_w1_g1_p1=-1.8e-13 l_out_s0_w1_g1_p2=2.1e-15 l_out_s0_w1_g1_p3=0
+ l_out_s0_w1_g2_p0=1.202e-10 l_out_s0_w1_g2_p1=-1.4e-13 l_out_s0_w1_g2_p2=0 l_out_s0_w1_g2_p3=0
+ l_out_s0_w1_g3_p0=1.184e-10 l_out_s0_w1_g3_p1=-9e-14 l_out_s0_w1_g3_p2=0 l_out_s0_w1_g3_p3=0
+ c_out_s0_w1_g1_p0=0 c_out_s0_w1_g1_p1=0 c_out_s0_w1_g1_p2=0 c_out_s0_w1_g1_p3=0
+ c_out_s0_w1_g2_p0=1.1e-15 c_out_s0_w1_g2_p1=-3e-17 c_out_s0_w1_g2_p2=0 c_out_s0_w1_g2_p3=0
+ c_out_s0_w1_g3_p0=0 c_out_s0_w1_g3_p1=0 c_out_s0_w1_g3_p2=0 c_out_s0_w1_g3_p3=0
+ r_in_s1_w0_g1_p0=812.8 r_in_s1_w0_g1_p1=-1.07 r_in_s1_w0_g1_p2=0.028 r_in_s1_w0_g1_p3=0
+ r_in_s1_w0_g2_p0=818.1 r_in_s1_w0_g2_p1=-0.79 r_in_s1_w0_g2_p2=0.011 r_in_s1_w0_g2_p3=-0.0002
+ r_in_s1_w0_g3_p0=801.6 r_in_s1_w0_g3_p1=-0.58 r_in_s1_w0_g3_p2=0 r_in_s1_w0_g3_p3=0
+ l_in_s1_w0_g1_p0=0 l_in_s1_w0_g1_p1=0 l_in_s1_w0_g1_p2=0 l_in_s1_w0_g1_p3=0
+ l_in_s1_w0_g2_p0=0 l_in_s1_w0_g2_p1=0 l_in_s1_w0_g2_p2=0 l_in_s1_w0_g2_p3=0
+ l_in_s1_w0_g3_p0=0 l_in_s1_w0_g3_p1=0 l_in_s1_w0_g3_p2=0 l_in_s1_w0_g3_p3=0
+ c_in_s1_w0_g1_p0=7.609e-14 c_in_s1_w0_g1_p1=2.2e-16 c_in_s1_w0_g1_p2=0 c_in_s1_w0_g1_p3=0
+ c_in_s1_w0_g2_p0=7.785e-14 c_in_s1_w0_g2_p1=1.5e-16 c_in_s1_w0_g2_p2=-2e-18 c_in_s1_w0_g2_p3=0
+ c_in_s1_w0_g3_p0=7.968e-14 c_in_s1_w0_g3_p1=8e-17 c_in_s1_w0_g3_p2=0 c_in_s1_w0_g3_p3=0
+ r_thru_s1_w0_g1_p0=55.52 r_thru_s1_w0_g1_p1=-0.058 r_thru_s1_w0_g1_p2=0.0011 r_thru_s1_w0_g1_p3=0
+ r_thru_s1_w0_g2_p0=55.13 r_thru_s1_w0_g2_p1=-0.041 r_thru_s1_w0_g2_p2=0.0007 r_thru_s1_w0_g2_p3=0
+ r_thru_s1_w0_g3_p0=54.67 r_thru_s1_w0_g3_p1=-0.021 r_thru_s1_w0_g3_p2=0 r_thru_s1_w0_g3_p3=0
+ l_thru_s1_w0_g1_p0=0 l_thru_s1_w0_g1_p1=0 l_thru_s1_w0_g1_p2=0 l_thru_s1_w0_g1_p3=0
+ l_thru_s1_w0_g2_p0=0 l_thru_s1_w0_g2_p1=0 l_thru_s1_w0_g2_p2=0 l_thru_s1_w0_g2_p3=0
+ l_thru_s1_w0_g3_p0=0 l_thru_s1_w0_g3_p1=0 l_thru_s1_w0_g3_p2=0 l_thru_s1_w0_g3_p3=0
+ c_thru_s1_w0_g1_p0=1.168e-13 c_thru_s1_w0_g1_p1=6.4e-16 c_thru_s1_w0_g1_p2=-8.5e-18 c_thru_s1_w0_g1_p3=2.2e-19
+ c_thru_s1_w0_g2_p0=1.216e-13 c_thru_s1_w0_g2_p1=4.3e-16 c_thru_s1_w0_g2_p2=-6.2e-18 c_thru_s1_w0_g2_p3=1.1e-19
+ c_thru_s1_w0_g3_p0=1.268e-13 c_thru_s1_w0_g3_p1=2e-16 c_thru_s1_w0_g3_p2=-3.1e-18 c_thru_s1_w0_g3_p3=0
+ r_out_s1_w0_g1_p0=55.97 r_out_s1_w0_g1_p1=0.039 r_out_s1_w0_g1_p2=0 r_out_s1_w0_g1_p3=0
+ r_out_s1_w0_g2_p0=56.28 r_out_s1_w0_g2_p1=0.029 r_out_s1_w0_g2_p2=0 r_out_s1_w0_g2_p3=0
+ r_out_s1_w0_g3_p0=56.72 r_out_s1_w0_g3_p1=0.017 r_out_s1_w0_g3_p2=0 r_out_s1_w0_g3_p3=0
+ l_out_s1_w0_g1_p0=1.185e-10 l_out_s1_w0_g1_p1=-1.7e-13 l_out_s1_w0_g1_p2=2e-15 l_out_s1_w0_g1_p3=0
+ l_out_s1_w0_g2_p0=1.182e-10 l_out_s1_w0_g2_p1=-1.3e-13 l_out_s1_w0_g2_p2=0 l_out_s1_w0_g2_p3=0
+ l_out_s1_w0_g3_p0=1.165e-10 l_out_s1_w0_g3_p1=-8e-14 l_out_s1_w0_g3_p2=0 l_out_s1_w0_g3_p3=0
+ c_out_s1_w0_g1_p0=2.5e-14 c_out_s1_w0_g1_p1=0 c_out_s1_w0_g1_p2=0 c_out_s1_w0_g1_p3=0
+ c_out_s1_w0_g2_p0=2.62e-14 c_out_s1_w0_g2_p1=-3e-17 c_out_s1_w0_g2_p2=0 c_out_s1_w0_g2_p3=0
+ c_out_s1_w0_g3_p0=2.5e-14 c_out_s1_w0_g3_p1=0 c_out_s1_w0_g3_p2=0 c_out_s1_w0_g3_p3=0
+ r_in_s1_w1_g1_p0=812.8 r_in_s1_w1_g1_p1=-1.07 r_in_s1_w1_g1_p2=0.028 r_in_s1_w1_g1_p3=0
+ r_in_s1_w1_g2_p0=818.1 r_in_s1_w1_g2_p1=-0.79 r_in_s1_w1_g2_p2=0.011 r_in_s1_w1_g2_p3=-0.0002
+ r_in_s1_w1_g3_p0=801.6 r_in_s1_w1_g3_p1=-0.58 r_in_s1_w1_g3_p2=0 r_in_s1_w1_g3_p3=0
+ l_in_s1_w1_g1_p0=0 l_in_s1_w1_g1_p1=0 l_in_s1_w1_g1_p2=0 l_in_s1_w1_g1_p3=0
+ l_in_s1_w1_g2_p0=0 l_in_s1_w1_g2_p1=0 l_in_s1_w1_g2_p2=0 l_in_s1_w1_g2_p3=0
+ l_in_s1_w1_g3_p0=0 l_in_s1_w1_g3_p1=0 l_in_s1_w1_g3_p2=0 l_in_s1_w1_g3_p3=0
+ c_in_s1_w1_g1_p0=7.609e-14 c_in_s1_w1_g1_p1=2.2e-16 c_in_s1_w1_g1_p2=0 c_in_s1_w1_g1_p3=0
+ c_in_s1_w1_g2_p0=7.785e-14 c_in_s1_w1_g2_p1=1.5e-16 c_in_s1_w1_g2_p2=-2e-18 c_in_s1_w1_g2_p3=0
+ c_in_s1_w1_g3_p0=7.968e-14 c_in_s1_w1_g3_p1=8e-17 c_in_s1_w1_g3_p2=0 c_in_s1_w1_g3_p3=0
+ r_thru_s1_w1_g1_p0=55.52 r_thru_s1_w1_g1_p1=-0.058 r_thru_s1_w1_g1_p2=0.0011 r_thru_s1_w1_g1_p3=0
+ r_thru_s1_w1_g2_p0=55.13 r_thru_s1_w1_g2_p1=-0.041 r_thru_s1_w1_g2_p2=0.0007 r_thru_s1_w1_g2_p3=0
+ r_thru_s1_w1_g3_p0=54.67 r_thru_s1_w1_g3_p1=-0.021 r_thru_s1_w1_g3_p2=0 r_thru_s1_w1_g3_p3=0
+ l_thru_s1_w1_g1_p0=0 l_thru_s1_w1_g1_p1=0 l_thru_s1_w1_g1_p2=0 l_thru_s1_w1_g1_p3=0
+ l_thru_s1_w1_g2_p0=0 l_thru_s1_w1_g2_p1=0 l_thru_s1_w1_g2_p2=0 l_thru_s1_w1_g2_p3=0
+ l_thru_s1_w1_g3_p0=0 l_thru_s1_w1_g3_p1=0 l_thru_s1_w1_g3_p2=0 l_thru_s1_w1_g3_p3=0
+ c_thru_s1_w1_g1_p0=1.168e-13 c_thru_s1_w1_g1_p1=6.4e-16 c_thru_s1_w1_g1_p2=-8.5e-18 c_thru_s1_w1_g1_p3=2.2e-19
+ c_thru_s1_w1_g2_p0=1.216e-13 c_thru_s1_w1_g2_p1=4.3e-16 c_thru_s1_w1_g2_p2=-6.2e-18 c_thru_s1_w1_g2_p3=1.1e-19
+ c_thru_s1_w1_g3_p0=1.268e-13 c_thru_s1_w1_g3_p1=2e-16 c_thru_s1_w1_g3_p2=-3.1e-18 c_thru_s1_w1_g3_p3=0
+ r_out_s1_w1_g1_p0=55.97 r_out_s1_w1_g1_p1=0.039 r_out_s1_w1_g1_p2=0 r_out_s1_w1_g1_p3=0
+ r_out_s1_w1_g2_p0=56.28 r_out_s1_w1_g2_p1=0.029 r_out_s1_w1_g2_p2=0 r_out_s1_w1_g2_p3=0
+ r_out_s1_w1_g3_p0=56.72 r_out_s1_w1_g3_p1=0.017 r_out_s1_w1_g3_p2=0 r_out_s1_w1_g3_p3=0
+ l_out_s1_w1_g1_p0=1.185e-10 l_out_s1_w1_g1_p1=-1.7e-13 l_out_s1_w1_g1_p2=2e-15 l_out_s1_w1_g1_p3=0
+ l_out_s1_w1_g2_p0=1.182e-10 l_out_s1_w1_g2_p1=-1.3e-13 l_out_s1_w1_g2_p2=0 l_out_s1_w1_g2_p3=0
+ l_out_s1_w1_g3_p0=1.165e-10 l_out_s1_w1_g3_p1=-8e-14 l_out_s1_w1_g3_p2=0 l_out_s1_w1_g3_p3=0
+ c_out_s1_w1_g1_p0=0 c_out_s1_w1_g1_p1=0 c_out_s1_w1_g1_p2=0 c_out_s1_w1_g1_p3=0
+ c_out_s1_w1_g2_p0=1.2e-15 c_out_s1_w1_g2_p1=-3e-17 c_out_s1_w1_g2_p2=0 c_out_s1_w1_g2_p3=0
+ c_out_s1_w1_g3_p0=0 c_out_s1_w1_g3_p1=0 c_out_s1_w1_g3_p2=0 c_out_s1_w1_g3_p3=0

* end of model cards
