// 180-degree stage (balun, rf_core and common coil) as a network a state, each element
// a cubic in the string code on the segments of the graded string, a set a range bank window

`include "stage_network.vams"

module stage180_model (rf_in, rf_out, state5, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss);
    inout rf_in, rf_out;
    input state5, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss;
    electrical rf_in, rf_out, state5, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss;
    `PI_NODES

    parameter real n_s0 = 1, n_s1 = 1;
    parameter real knot1 = 8, knot2 = 23;

    // p0 + p1 x + p2 x^2 + p3 x^3, with x the string code less the segment start.
    // Window 0 is trim5 high (range bank in, codes 0 to 31), window 1 trim5 low.
    parameter real r_in_s0_w0_g1_p0 = 1e6, r_in_s0_w0_g1_p1 = 0, r_in_s0_w0_g1_p2 = 0, r_in_s0_w0_g1_p3 = 0;
    parameter real r_in_s0_w0_g2_p0 = 1e6, r_in_s0_w0_g2_p1 = 0, r_in_s0_w0_g2_p2 = 0, r_in_s0_w0_g2_p3 = 0;
    parameter real r_in_s0_w0_g3_p0 = 1e6, r_in_s0_w0_g3_p1 = 0, r_in_s0_w0_g3_p2 = 0, r_in_s0_w0_g3_p3 = 0;
    parameter real l_in_s0_w0_g1_p0 = 0, l_in_s0_w0_g1_p1 = 0, l_in_s0_w0_g1_p2 = 0, l_in_s0_w0_g1_p3 = 0;
    parameter real l_in_s0_w0_g2_p0 = 0, l_in_s0_w0_g2_p1 = 0, l_in_s0_w0_g2_p2 = 0, l_in_s0_w0_g2_p3 = 0;
    parameter real l_in_s0_w0_g3_p0 = 0, l_in_s0_w0_g3_p1 = 0, l_in_s0_w0_g3_p2 = 0, l_in_s0_w0_g3_p3 = 0;
    parameter real c_in_s0_w0_g1_p0 = 0, c_in_s0_w0_g1_p1 = 0, c_in_s0_w0_g1_p2 = 0, c_in_s0_w0_g1_p3 = 0;
    parameter real c_in_s0_w0_g2_p0 = 0, c_in_s0_w0_g2_p1 = 0, c_in_s0_w0_g2_p2 = 0, c_in_s0_w0_g2_p3 = 0;
    parameter real c_in_s0_w0_g3_p0 = 0, c_in_s0_w0_g3_p1 = 0, c_in_s0_w0_g3_p2 = 0, c_in_s0_w0_g3_p3 = 0;
    parameter real r_thru_s0_w0_g1_p0 = 0, r_thru_s0_w0_g1_p1 = 0, r_thru_s0_w0_g1_p2 = 0, r_thru_s0_w0_g1_p3 = 0;
    parameter real r_thru_s0_w0_g2_p0 = 0, r_thru_s0_w0_g2_p1 = 0, r_thru_s0_w0_g2_p2 = 0, r_thru_s0_w0_g2_p3 = 0;
    parameter real r_thru_s0_w0_g3_p0 = 0, r_thru_s0_w0_g3_p1 = 0, r_thru_s0_w0_g3_p2 = 0, r_thru_s0_w0_g3_p3 = 0;
    parameter real l_thru_s0_w0_g1_p0 = 1e-12, l_thru_s0_w0_g1_p1 = 0, l_thru_s0_w0_g1_p2 = 0, l_thru_s0_w0_g1_p3 = 0;
    parameter real l_thru_s0_w0_g2_p0 = 1e-12, l_thru_s0_w0_g2_p1 = 0, l_thru_s0_w0_g2_p2 = 0, l_thru_s0_w0_g2_p3 = 0;
    parameter real l_thru_s0_w0_g3_p0 = 1e-12, l_thru_s0_w0_g3_p1 = 0, l_thru_s0_w0_g3_p2 = 0, l_thru_s0_w0_g3_p3 = 0;
    parameter real c_thru_s0_w0_g1_p0 = 0, c_thru_s0_w0_g1_p1 = 0, c_thru_s0_w0_g1_p2 = 0, c_thru_s0_w0_g1_p3 = 0;
    parameter real c_thru_s0_w0_g2_p0 = 0, c_thru_s0_w0_g2_p1 = 0, c_thru_s0_w0_g2_p2 = 0, c_thru_s0_w0_g2_p3 = 0;
    parameter real c_thru_s0_w0_g3_p0 = 0, c_thru_s0_w0_g3_p1 = 0, c_thru_s0_w0_g3_p2 = 0, c_thru_s0_w0_g3_p3 = 0;
    parameter real r_out_s0_w0_g1_p0 = 1e6, r_out_s0_w0_g1_p1 = 0, r_out_s0_w0_g1_p2 = 0, r_out_s0_w0_g1_p3 = 0;
    parameter real r_out_s0_w0_g2_p0 = 1e6, r_out_s0_w0_g2_p1 = 0, r_out_s0_w0_g2_p2 = 0, r_out_s0_w0_g2_p3 = 0;
    parameter real r_out_s0_w0_g3_p0 = 1e6, r_out_s0_w0_g3_p1 = 0, r_out_s0_w0_g3_p2 = 0, r_out_s0_w0_g3_p3 = 0;
    parameter real l_out_s0_w0_g1_p0 = 0, l_out_s0_w0_g1_p1 = 0, l_out_s0_w0_g1_p2 = 0, l_out_s0_w0_g1_p3 = 0;
    parameter real l_out_s0_w0_g2_p0 = 0, l_out_s0_w0_g2_p1 = 0, l_out_s0_w0_g2_p2 = 0, l_out_s0_w0_g2_p3 = 0;
    parameter real l_out_s0_w0_g3_p0 = 0, l_out_s0_w0_g3_p1 = 0, l_out_s0_w0_g3_p2 = 0, l_out_s0_w0_g3_p3 = 0;
    parameter real c_out_s0_w0_g1_p0 = 0, c_out_s0_w0_g1_p1 = 0, c_out_s0_w0_g1_p2 = 0, c_out_s0_w0_g1_p3 = 0;
    parameter real c_out_s0_w0_g2_p0 = 0, c_out_s0_w0_g2_p1 = 0, c_out_s0_w0_g2_p2 = 0, c_out_s0_w0_g2_p3 = 0;
    parameter real c_out_s0_w0_g3_p0 = 0, c_out_s0_w0_g3_p1 = 0, c_out_s0_w0_g3_p2 = 0, c_out_s0_w0_g3_p3 = 0;
    parameter real r_in_s0_w1_g1_p0 = 1e6, r_in_s0_w1_g1_p1 = 0, r_in_s0_w1_g1_p2 = 0, r_in_s0_w1_g1_p3 = 0;
    parameter real r_in_s0_w1_g2_p0 = 1e6, r_in_s0_w1_g2_p1 = 0, r_in_s0_w1_g2_p2 = 0, r_in_s0_w1_g2_p3 = 0;
    parameter real r_in_s0_w1_g3_p0 = 1e6, r_in_s0_w1_g3_p1 = 0, r_in_s0_w1_g3_p2 = 0, r_in_s0_w1_g3_p3 = 0;
    parameter real l_in_s0_w1_g1_p0 = 0, l_in_s0_w1_g1_p1 = 0, l_in_s0_w1_g1_p2 = 0, l_in_s0_w1_g1_p3 = 0;
    parameter real l_in_s0_w1_g2_p0 = 0, l_in_s0_w1_g2_p1 = 0, l_in_s0_w1_g2_p2 = 0, l_in_s0_w1_g2_p3 = 0;
    parameter real l_in_s0_w1_g3_p0 = 0, l_in_s0_w1_g3_p1 = 0, l_in_s0_w1_g3_p2 = 0, l_in_s0_w1_g3_p3 = 0;
    parameter real c_in_s0_w1_g1_p0 = 0, c_in_s0_w1_g1_p1 = 0, c_in_s0_w1_g1_p2 = 0, c_in_s0_w1_g1_p3 = 0;
    parameter real c_in_s0_w1_g2_p0 = 0, c_in_s0_w1_g2_p1 = 0, c_in_s0_w1_g2_p2 = 0, c_in_s0_w1_g2_p3 = 0;
    parameter real c_in_s0_w1_g3_p0 = 0, c_in_s0_w1_g3_p1 = 0, c_in_s0_w1_g3_p2 = 0, c_in_s0_w1_g3_p3 = 0;
    parameter real r_thru_s0_w1_g1_p0 = 0, r_thru_s0_w1_g1_p1 = 0, r_thru_s0_w1_g1_p2 = 0, r_thru_s0_w1_g1_p3 = 0;
    parameter real r_thru_s0_w1_g2_p0 = 0, r_thru_s0_w1_g2_p1 = 0, r_thru_s0_w1_g2_p2 = 0, r_thru_s0_w1_g2_p3 = 0;
    parameter real r_thru_s0_w1_g3_p0 = 0, r_thru_s0_w1_g3_p1 = 0, r_thru_s0_w1_g3_p2 = 0, r_thru_s0_w1_g3_p3 = 0;
    parameter real l_thru_s0_w1_g1_p0 = 1e-12, l_thru_s0_w1_g1_p1 = 0, l_thru_s0_w1_g1_p2 = 0, l_thru_s0_w1_g1_p3 = 0;
    parameter real l_thru_s0_w1_g2_p0 = 1e-12, l_thru_s0_w1_g2_p1 = 0, l_thru_s0_w1_g2_p2 = 0, l_thru_s0_w1_g2_p3 = 0;
    parameter real l_thru_s0_w1_g3_p0 = 1e-12, l_thru_s0_w1_g3_p1 = 0, l_thru_s0_w1_g3_p2 = 0, l_thru_s0_w1_g3_p3 = 0;
    parameter real c_thru_s0_w1_g1_p0 = 0, c_thru_s0_w1_g1_p1 = 0, c_thru_s0_w1_g1_p2 = 0, c_thru_s0_w1_g1_p3 = 0;
    parameter real c_thru_s0_w1_g2_p0 = 0, c_thru_s0_w1_g2_p1 = 0, c_thru_s0_w1_g2_p2 = 0, c_thru_s0_w1_g2_p3 = 0;
    parameter real c_thru_s0_w1_g3_p0 = 0, c_thru_s0_w1_g3_p1 = 0, c_thru_s0_w1_g3_p2 = 0, c_thru_s0_w1_g3_p3 = 0;
    parameter real r_out_s0_w1_g1_p0 = 1e6, r_out_s0_w1_g1_p1 = 0, r_out_s0_w1_g1_p2 = 0, r_out_s0_w1_g1_p3 = 0;
    parameter real r_out_s0_w1_g2_p0 = 1e6, r_out_s0_w1_g2_p1 = 0, r_out_s0_w1_g2_p2 = 0, r_out_s0_w1_g2_p3 = 0;
    parameter real r_out_s0_w1_g3_p0 = 1e6, r_out_s0_w1_g3_p1 = 0, r_out_s0_w1_g3_p2 = 0, r_out_s0_w1_g3_p3 = 0;
    parameter real l_out_s0_w1_g1_p0 = 0, l_out_s0_w1_g1_p1 = 0, l_out_s0_w1_g1_p2 = 0, l_out_s0_w1_g1_p3 = 0;
    parameter real l_out_s0_w1_g2_p0 = 0, l_out_s0_w1_g2_p1 = 0, l_out_s0_w1_g2_p2 = 0, l_out_s0_w1_g2_p3 = 0;
    parameter real l_out_s0_w1_g3_p0 = 0, l_out_s0_w1_g3_p1 = 0, l_out_s0_w1_g3_p2 = 0, l_out_s0_w1_g3_p3 = 0;
    parameter real c_out_s0_w1_g1_p0 = 0, c_out_s0_w1_g1_p1 = 0, c_out_s0_w1_g1_p2 = 0, c_out_s0_w1_g1_p3 = 0;
    parameter real c_out_s0_w1_g2_p0 = 0, c_out_s0_w1_g2_p1 = 0, c_out_s0_w1_g2_p2 = 0, c_out_s0_w1_g2_p3 = 0;
    parameter real c_out_s0_w1_g3_p0 = 0, c_out_s0_w1_g3_p1 = 0, c_out_s0_w1_g3_p2 = 0, c_out_s0_w1_g3_p3 = 0;
    parameter real r_in_s1_w0_g1_p0 = 1e6, r_in_s1_w0_g1_p1 = 0, r_in_s1_w0_g1_p2 = 0, r_in_s1_w0_g1_p3 = 0;
    parameter real r_in_s1_w0_g2_p0 = 1e6, r_in_s1_w0_g2_p1 = 0, r_in_s1_w0_g2_p2 = 0, r_in_s1_w0_g2_p3 = 0;
    parameter real r_in_s1_w0_g3_p0 = 1e6, r_in_s1_w0_g3_p1 = 0, r_in_s1_w0_g3_p2 = 0, r_in_s1_w0_g3_p3 = 0;
    parameter real l_in_s1_w0_g1_p0 = 0, l_in_s1_w0_g1_p1 = 0, l_in_s1_w0_g1_p2 = 0, l_in_s1_w0_g1_p3 = 0;
    parameter real l_in_s1_w0_g2_p0 = 0, l_in_s1_w0_g2_p1 = 0, l_in_s1_w0_g2_p2 = 0, l_in_s1_w0_g2_p3 = 0;
    parameter real l_in_s1_w0_g3_p0 = 0, l_in_s1_w0_g3_p1 = 0, l_in_s1_w0_g3_p2 = 0, l_in_s1_w0_g3_p3 = 0;
    parameter real c_in_s1_w0_g1_p0 = 0, c_in_s1_w0_g1_p1 = 0, c_in_s1_w0_g1_p2 = 0, c_in_s1_w0_g1_p3 = 0;
    parameter real c_in_s1_w0_g2_p0 = 0, c_in_s1_w0_g2_p1 = 0, c_in_s1_w0_g2_p2 = 0, c_in_s1_w0_g2_p3 = 0;
    parameter real c_in_s1_w0_g3_p0 = 0, c_in_s1_w0_g3_p1 = 0, c_in_s1_w0_g3_p2 = 0, c_in_s1_w0_g3_p3 = 0;
    parameter real r_thru_s1_w0_g1_p0 = 0, r_thru_s1_w0_g1_p1 = 0, r_thru_s1_w0_g1_p2 = 0, r_thru_s1_w0_g1_p3 = 0;
    parameter real r_thru_s1_w0_g2_p0 = 0, r_thru_s1_w0_g2_p1 = 0, r_thru_s1_w0_g2_p2 = 0, r_thru_s1_w0_g2_p3 = 0;
    parameter real r_thru_s1_w0_g3_p0 = 0, r_thru_s1_w0_g3_p1 = 0, r_thru_s1_w0_g3_p2 = 0, r_thru_s1_w0_g3_p3 = 0;
    parameter real l_thru_s1_w0_g1_p0 = 1e-12, l_thru_s1_w0_g1_p1 = 0, l_thru_s1_w0_g1_p2 = 0, l_thru_s1_w0_g1_p3 = 0;
    parameter real l_thru_s1_w0_g2_p0 = 1e-12, l_thru_s1_w0_g2_p1 = 0, l_thru_s1_w0_g2_p2 = 0, l_thru_s1_w0_g2_p3 = 0;
    parameter real l_thru_s1_w0_g3_p0 = 1e-12, l_thru_s1_w0_g3_p1 = 0, l_thru_s1_w0_g3_p2 = 0, l_thru_s1_w0_g3_p3 = 0;
    parameter real c_thru_s1_w0_g1_p0 = 0, c_thru_s1_w0_g1_p1 = 0, c_thru_s1_w0_g1_p2 = 0, c_thru_s1_w0_g1_p3 = 0;
    parameter real c_thru_s1_w0_g2_p0 = 0, c_thru_s1_w0_g2_p1 = 0, c_thru_s1_w0_g2_p2 = 0, c_thru_s1_w0_g2_p3 = 0;
    parameter real c_thru_s1_w0_g3_p0 = 0, c_thru_s1_w0_g3_p1 = 0, c_thru_s1_w0_g3_p2 = 0, c_thru_s1_w0_g3_p3 = 0;
    parameter real r_out_s1_w0_g1_p0 = 1e6, r_out_s1_w0_g1_p1 = 0, r_out_s1_w0_g1_p2 = 0, r_out_s1_w0_g1_p3 = 0;
    parameter real r_out_s1_w0_g2_p0 = 1e6, r_out_s1_w0_g2_p1 = 0, r_out_s1_w0_g2_p2 = 0, r_out_s1_w0_g2_p3 = 0;
    parameter real r_out_s1_w0_g3_p0 = 1e6, r_out_s1_w0_g3_p1 = 0, r_out_s1_w0_g3_p2 = 0, r_out_s1_w0_g3_p3 = 0;
    parameter real l_out_s1_w0_g1_p0 = 0, l_out_s1_w0_g1_p1 = 0, l_out_s1_w0_g1_p2 = 0, l_out_s1_w0_g1_p3 = 0;
    parameter real l_out_s1_w0_g2_p0 = 0, l_out_s1_w0_g2_p1 = 0, l_out_s1_w0_g2_p2 = 0, l_out_s1_w0_g2_p3 = 0;
    parameter real l_out_s1_w0_g3_p0 = 0, l_out_s1_w0_g3_p1 = 0, l_out_s1_w0_g3_p2 = 0, l_out_s1_w0_g3_p3 = 0;
    parameter real c_out_s1_w0_g1_p0 = 0, c_out_s1_w0_g1_p1 = 0, c_out_s1_w0_g1_p2 = 0, c_out_s1_w0_g1_p3 = 0;
    parameter real c_out_s1_w0_g2_p0 = 0, c_out_s1_w0_g2_p1 = 0, c_out_s1_w0_g2_p2 = 0, c_out_s1_w0_g2_p3 = 0;
    parameter real c_out_s1_w0_g3_p0 = 0, c_out_s1_w0_g3_p1 = 0, c_out_s1_w0_g3_p2 = 0, c_out_s1_w0_g3_p3 = 0;
    parameter real r_in_s1_w1_g1_p0 = 1e6, r_in_s1_w1_g1_p1 = 0, r_in_s1_w1_g1_p2 = 0, r_in_s1_w1_g1_p3 = 0;
    parameter real r_in_s1_w1_g2_p0 = 1e6, r_in_s1_w1_g2_p1 = 0, r_in_s1_w1_g2_p2 = 0, r_in_s1_w1_g2_p3 = 0;
    parameter real r_in_s1_w1_g3_p0 = 1e6, r_in_s1_w1_g3_p1 = 0, r_in_s1_w1_g3_p2 = 0, r_in_s1_w1_g3_p3 = 0;
    parameter real l_in_s1_w1_g1_p0 = 0, l_in_s1_w1_g1_p1 = 0, l_in_s1_w1_g1_p2 = 0, l_in_s1_w1_g1_p3 = 0;
    parameter real l_in_s1_w1_g2_p0 = 0, l_in_s1_w1_g2_p1 = 0, l_in_s1_w1_g2_p2 = 0, l_in_s1_w1_g2_p3 = 0;
    parameter real l_in_s1_w1_g3_p0 = 0, l_in_s1_w1_g3_p1 = 0, l_in_s1_w1_g3_p2 = 0, l_in_s1_w1_g3_p3 = 0;
    parameter real c_in_s1_w1_g1_p0 = 0, c_in_s1_w1_g1_p1 = 0, c_in_s1_w1_g1_p2 = 0, c_in_s1_w1_g1_p3 = 0;
    parameter real c_in_s1_w1_g2_p0 = 0, c_in_s1_w1_g2_p1 = 0, c_in_s1_w1_g2_p2 = 0, c_in_s1_w1_g2_p3 = 0;
    parameter real c_in_s1_w1_g3_p0 = 0, c_in_s1_w1_g3_p1 = 0, c_in_s1_w1_g3_p2 = 0, c_in_s1_w1_g3_p3 = 0;
    parameter real r_thru_s1_w1_g1_p0 = 0, r_thru_s1_w1_g1_p1 = 0, r_thru_s1_w1_g1_p2 = 0, r_thru_s1_w1_g1_p3 = 0;
    parameter real r_thru_s1_w1_g2_p0 = 0, r_thru_s1_w1_g2_p1 = 0, r_thru_s1_w1_g2_p2 = 0, r_thru_s1_w1_g2_p3 = 0;
    parameter real r_thru_s1_w1_g3_p0 = 0, r_thru_s1_w1_g3_p1 = 0, r_thru_s1_w1_g3_p2 = 0, r_thru_s1_w1_g3_p3 = 0;
    parameter real l_thru_s1_w1_g1_p0 = 1e-12, l_thru_s1_w1_g1_p1 = 0, l_thru_s1_w1_g1_p2 = 0, l_thru_s1_w1_g1_p3 = 0;
    parameter real l_thru_s1_w1_g2_p0 = 1e-12, l_thru_s1_w1_g2_p1 = 0, l_thru_s1_w1_g2_p2 = 0, l_thru_s1_w1_g2_p3 = 0;
    parameter real l_thru_s1_w1_g3_p0 = 1e-12, l_thru_s1_w1_g3_p1 = 0, l_thru_s1_w1_g3_p2 = 0, l_thru_s1_w1_g3_p3 = 0;
    parameter real c_thru_s1_w1_g1_p0 = 0, c_thru_s1_w1_g1_p1 = 0, c_thru_s1_w1_g1_p2 = 0, c_thru_s1_w1_g1_p3 = 0;
    parameter real c_thru_s1_w1_g2_p0 = 0, c_thru_s1_w1_g2_p1 = 0, c_thru_s1_w1_g2_p2 = 0, c_thru_s1_w1_g2_p3 = 0;
    parameter real c_thru_s1_w1_g3_p0 = 0, c_thru_s1_w1_g3_p1 = 0, c_thru_s1_w1_g3_p2 = 0, c_thru_s1_w1_g3_p3 = 0;
    parameter real r_out_s1_w1_g1_p0 = 1e6, r_out_s1_w1_g1_p1 = 0, r_out_s1_w1_g1_p2 = 0, r_out_s1_w1_g1_p3 = 0;
    parameter real r_out_s1_w1_g2_p0 = 1e6, r_out_s1_w1_g2_p1 = 0, r_out_s1_w1_g2_p2 = 0, r_out_s1_w1_g2_p3 = 0;
    parameter real r_out_s1_w1_g3_p0 = 1e6, r_out_s1_w1_g3_p1 = 0, r_out_s1_w1_g3_p2 = 0, r_out_s1_w1_g3_p3 = 0;
    parameter real l_out_s1_w1_g1_p0 = 0, l_out_s1_w1_g1_p1 = 0, l_out_s1_w1_g1_p2 = 0, l_out_s1_w1_g1_p3 = 0;
    parameter real l_out_s1_w1_g2_p0 = 0, l_out_s1_w1_g2_p1 = 0, l_out_s1_w1_g2_p2 = 0, l_out_s1_w1_g2_p3 = 0;
    parameter real l_out_s1_w1_g3_p0 = 0, l_out_s1_w1_g3_p1 = 0, l_out_s1_w1_g3_p2 = 0, l_out_s1_w1_g3_p3 = 0;
    parameter real c_out_s1_w1_g1_p0 = 0, c_out_s1_w1_g1_p1 = 0, c_out_s1_w1_g1_p2 = 0, c_out_s1_w1_g1_p3 = 0;
    parameter real c_out_s1_w1_g2_p0 = 0, c_out_s1_w1_g2_p1 = 0, c_out_s1_w1_g2_p2 = 0, c_out_s1_w1_g2_p3 = 0;
    parameter real c_out_s1_w1_g3_p0 = 0, c_out_s1_w1_g3_p1 = 0, c_out_s1_w1_g3_p2 = 0, c_out_s1_w1_g3_p3 = 0;

    integer string_code, segment;
    real x;

    analog function real cubic;
        input x, p0, p1, p2, p3;
        real x, p0, p1, p2, p3;
        cubic = p0 + x * (p1 + x * (p2 + x * p3));
    endfunction

    analog begin
        string_code = `HIGH(trim0) + 2 * `HIGH(trim1) + 4 * `HIGH(trim2) + 8 * `HIGH(trim3)
            + 16 * `HIGH(trim4);

        // segment and offset in it
        if (string_code < knot1) begin
            segment = 1;
            x = string_code;
        end else if (string_code < knot2) begin
            segment = 2;
            x = string_code - knot1;
        end else begin
            segment = 3;
            x = string_code - knot2;
        end

        if (`HIGH(state5)) begin
            n = n_s1;
            if (`HIGH(trim5)) begin
                if (segment == 1) begin
                    r_in = cubic(x, r_in_s1_w0_g1_p0, r_in_s1_w0_g1_p1, r_in_s1_w0_g1_p2, r_in_s1_w0_g1_p3);
                    l_in = cubic(x, l_in_s1_w0_g1_p0, l_in_s1_w0_g1_p1, l_in_s1_w0_g1_p2, l_in_s1_w0_g1_p3);
                    c_in = cubic(x, c_in_s1_w0_g1_p0, c_in_s1_w0_g1_p1, c_in_s1_w0_g1_p2, c_in_s1_w0_g1_p3);
                    r_thru = cubic(x, r_thru_s1_w0_g1_p0, r_thru_s1_w0_g1_p1, r_thru_s1_w0_g1_p2, r_thru_s1_w0_g1_p3);
                    l_thru = cubic(x, l_thru_s1_w0_g1_p0, l_thru_s1_w0_g1_p1, l_thru_s1_w0_g1_p2, l_thru_s1_w0_g1_p3);
                    c_thru = cubic(x, c_thru_s1_w0_g1_p0, c_thru_s1_w0_g1_p1, c_thru_s1_w0_g1_p2, c_thru_s1_w0_g1_p3);
                    r_out = cubic(x, r_out_s1_w0_g1_p0, r_out_s1_w0_g1_p1, r_out_s1_w0_g1_p2, r_out_s1_w0_g1_p3);
                    l_out = cubic(x, l_out_s1_w0_g1_p0, l_out_s1_w0_g1_p1, l_out_s1_w0_g1_p2, l_out_s1_w0_g1_p3);
                    c_out = cubic(x, c_out_s1_w0_g1_p0, c_out_s1_w0_g1_p1, c_out_s1_w0_g1_p2, c_out_s1_w0_g1_p3);
                end else if (segment == 2) begin
                    r_in = cubic(x, r_in_s1_w0_g2_p0, r_in_s1_w0_g2_p1, r_in_s1_w0_g2_p2, r_in_s1_w0_g2_p3);
                    l_in = cubic(x, l_in_s1_w0_g2_p0, l_in_s1_w0_g2_p1, l_in_s1_w0_g2_p2, l_in_s1_w0_g2_p3);
                    c_in = cubic(x, c_in_s1_w0_g2_p0, c_in_s1_w0_g2_p1, c_in_s1_w0_g2_p2, c_in_s1_w0_g2_p3);
                    r_thru = cubic(x, r_thru_s1_w0_g2_p0, r_thru_s1_w0_g2_p1, r_thru_s1_w0_g2_p2, r_thru_s1_w0_g2_p3);
                    l_thru = cubic(x, l_thru_s1_w0_g2_p0, l_thru_s1_w0_g2_p1, l_thru_s1_w0_g2_p2, l_thru_s1_w0_g2_p3);
                    c_thru = cubic(x, c_thru_s1_w0_g2_p0, c_thru_s1_w0_g2_p1, c_thru_s1_w0_g2_p2, c_thru_s1_w0_g2_p3);
                    r_out = cubic(x, r_out_s1_w0_g2_p0, r_out_s1_w0_g2_p1, r_out_s1_w0_g2_p2, r_out_s1_w0_g2_p3);
                    l_out = cubic(x, l_out_s1_w0_g2_p0, l_out_s1_w0_g2_p1, l_out_s1_w0_g2_p2, l_out_s1_w0_g2_p3);
                    c_out = cubic(x, c_out_s1_w0_g2_p0, c_out_s1_w0_g2_p1, c_out_s1_w0_g2_p2, c_out_s1_w0_g2_p3);
                end else begin
                    r_in = cubic(x, r_in_s1_w0_g3_p0, r_in_s1_w0_g3_p1, r_in_s1_w0_g3_p2, r_in_s1_w0_g3_p3);
                    l_in = cubic(x, l_in_s1_w0_g3_p0, l_in_s1_w0_g3_p1, l_in_s1_w0_g3_p2, l_in_s1_w0_g3_p3);
                    c_in = cubic(x, c_in_s1_w0_g3_p0, c_in_s1_w0_g3_p1, c_in_s1_w0_g3_p2, c_in_s1_w0_g3_p3);
                    r_thru = cubic(x, r_thru_s1_w0_g3_p0, r_thru_s1_w0_g3_p1, r_thru_s1_w0_g3_p2, r_thru_s1_w0_g3_p3);
                    l_thru = cubic(x, l_thru_s1_w0_g3_p0, l_thru_s1_w0_g3_p1, l_thru_s1_w0_g3_p2, l_thru_s1_w0_g3_p3);
                    c_thru = cubic(x, c_thru_s1_w0_g3_p0, c_thru_s1_w0_g3_p1, c_thru_s1_w0_g3_p2, c_thru_s1_w0_g3_p3);
                    r_out = cubic(x, r_out_s1_w0_g3_p0, r_out_s1_w0_g3_p1, r_out_s1_w0_g3_p2, r_out_s1_w0_g3_p3);
                    l_out = cubic(x, l_out_s1_w0_g3_p0, l_out_s1_w0_g3_p1, l_out_s1_w0_g3_p2, l_out_s1_w0_g3_p3);
                    c_out = cubic(x, c_out_s1_w0_g3_p0, c_out_s1_w0_g3_p1, c_out_s1_w0_g3_p2, c_out_s1_w0_g3_p3);
                end
            end else begin
                if (segment == 1) begin
                    r_in = cubic(x, r_in_s1_w1_g1_p0, r_in_s1_w1_g1_p1, r_in_s1_w1_g1_p2, r_in_s1_w1_g1_p3);
                    l_in = cubic(x, l_in_s1_w1_g1_p0, l_in_s1_w1_g1_p1, l_in_s1_w1_g1_p2, l_in_s1_w1_g1_p3);
                    c_in = cubic(x, c_in_s1_w1_g1_p0, c_in_s1_w1_g1_p1, c_in_s1_w1_g1_p2, c_in_s1_w1_g1_p3);
                    r_thru = cubic(x, r_thru_s1_w1_g1_p0, r_thru_s1_w1_g1_p1, r_thru_s1_w1_g1_p2, r_thru_s1_w1_g1_p3);
                    l_thru = cubic(x, l_thru_s1_w1_g1_p0, l_thru_s1_w1_g1_p1, l_thru_s1_w1_g1_p2, l_thru_s1_w1_g1_p3);
                    c_thru = cubic(x, c_thru_s1_w1_g1_p0, c_thru_s1_w1_g1_p1, c_thru_s1_w1_g1_p2, c_thru_s1_w1_g1_p3);
                    r_out = cubic(x, r_out_s1_w1_g1_p0, r_out_s1_w1_g1_p1, r_out_s1_w1_g1_p2, r_out_s1_w1_g1_p3);
                    l_out = cubic(x, l_out_s1_w1_g1_p0, l_out_s1_w1_g1_p1, l_out_s1_w1_g1_p2, l_out_s1_w1_g1_p3);
                    c_out = cubic(x, c_out_s1_w1_g1_p0, c_out_s1_w1_g1_p1, c_out_s1_w1_g1_p2, c_out_s1_w1_g1_p3);
                end else if (segment == 2) begin
                    r_in = cubic(x, r_in_s1_w1_g2_p0, r_in_s1_w1_g2_p1, r_in_s1_w1_g2_p2, r_in_s1_w1_g2_p3);
                    l_in = cubic(x, l_in_s1_w1_g2_p0, l_in_s1_w1_g2_p1, l_in_s1_w1_g2_p2, l_in_s1_w1_g2_p3);
                    c_in = cubic(x, c_in_s1_w1_g2_p0, c_in_s1_w1_g2_p1, c_in_s1_w1_g2_p2, c_in_s1_w1_g2_p3);
                    r_thru = cubic(x, r_thru_s1_w1_g2_p0, r_thru_s1_w1_g2_p1, r_thru_s1_w1_g2_p2, r_thru_s1_w1_g2_p3);
                    l_thru = cubic(x, l_thru_s1_w1_g2_p0, l_thru_s1_w1_g2_p1, l_thru_s1_w1_g2_p2, l_thru_s1_w1_g2_p3);
                    c_thru = cubic(x, c_thru_s1_w1_g2_p0, c_thru_s1_w1_g2_p1, c_thru_s1_w1_g2_p2, c_thru_s1_w1_g2_p3);
                    r_out = cubic(x, r_out_s1_w1_g2_p0, r_out_s1_w1_g2_p1, r_out_s1_w1_g2_p2, r_out_s1_w1_g2_p3);
                    l_out = cubic(x, l_out_s1_w1_g2_p0, l_out_s1_w1_g2_p1, l_out_s1_w1_g2_p2, l_out_s1_w1_g2_p3);
                    c_out = cubic(x, c_out_s1_w1_g2_p0, c_out_s1_w1_g2_p1, c_out_s1_w1_g2_p2, c_out_s1_w1_g2_p3);
                end else begin
                    r_in = cubic(x, r_in_s1_w1_g3_p0, r_in_s1_w1_g3_p1, r_in_s1_w1_g3_p2, r_in_s1_w1_g3_p3);
                    l_in = cubic(x, l_in_s1_w1_g3_p0, l_in_s1_w1_g3_p1, l_in_s1_w1_g3_p2, l_in_s1_w1_g3_p3);
                    c_in = cubic(x, c_in_s1_w1_g3_p0, c_in_s1_w1_g3_p1, c_in_s1_w1_g3_p2, c_in_s1_w1_g3_p3);
                    r_thru = cubic(x, r_thru_s1_w1_g3_p0, r_thru_s1_w1_g3_p1, r_thru_s1_w1_g3_p2, r_thru_s1_w1_g3_p3);
                    l_thru = cubic(x, l_thru_s1_w1_g3_p0, l_thru_s1_w1_g3_p1, l_thru_s1_w1_g3_p2, l_thru_s1_w1_g3_p3);
                    c_thru = cubic(x, c_thru_s1_w1_g3_p0, c_thru_s1_w1_g3_p1, c_thru_s1_w1_g3_p2, c_thru_s1_w1_g3_p3);
                    r_out = cubic(x, r_out_s1_w1_g3_p0, r_out_s1_w1_g3_p1, r_out_s1_w1_g3_p2, r_out_s1_w1_g3_p3);
                    l_out = cubic(x, l_out_s1_w1_g3_p0, l_out_s1_w1_g3_p1, l_out_s1_w1_g3_p2, l_out_s1_w1_g3_p3);
                    c_out = cubic(x, c_out_s1_w1_g3_p0, c_out_s1_w1_g3_p1, c_out_s1_w1_g3_p2, c_out_s1_w1_g3_p3);
                end
            end
        end else begin
            n = n_s0;
            if (`HIGH(trim5)) begin
                if (segment == 1) begin
                    r_in = cubic(x, r_in_s0_w0_g1_p0, r_in_s0_w0_g1_p1, r_in_s0_w0_g1_p2, r_in_s0_w0_g1_p3);
                    l_in = cubic(x, l_in_s0_w0_g1_p0, l_in_s0_w0_g1_p1, l_in_s0_w0_g1_p2, l_in_s0_w0_g1_p3);
                    c_in = cubic(x, c_in_s0_w0_g1_p0, c_in_s0_w0_g1_p1, c_in_s0_w0_g1_p2, c_in_s0_w0_g1_p3);
                    r_thru = cubic(x, r_thru_s0_w0_g1_p0, r_thru_s0_w0_g1_p1, r_thru_s0_w0_g1_p2, r_thru_s0_w0_g1_p3);
                    l_thru = cubic(x, l_thru_s0_w0_g1_p0, l_thru_s0_w0_g1_p1, l_thru_s0_w0_g1_p2, l_thru_s0_w0_g1_p3);
                    c_thru = cubic(x, c_thru_s0_w0_g1_p0, c_thru_s0_w0_g1_p1, c_thru_s0_w0_g1_p2, c_thru_s0_w0_g1_p3);
                    r_out = cubic(x, r_out_s0_w0_g1_p0, r_out_s0_w0_g1_p1, r_out_s0_w0_g1_p2, r_out_s0_w0_g1_p3);
                    l_out = cubic(x, l_out_s0_w0_g1_p0, l_out_s0_w0_g1_p1, l_out_s0_w0_g1_p2, l_out_s0_w0_g1_p3);
                    c_out = cubic(x, c_out_s0_w0_g1_p0, c_out_s0_w0_g1_p1, c_out_s0_w0_g1_p2, c_out_s0_w0_g1_p3);
                end else if (segment == 2) begin
                    r_in = cubic(x, r_in_s0_w0_g2_p0, r_in_s0_w0_g2_p1, r_in_s0_w0_g2_p2, r_in_s0_w0_g2_p3);
                    l_in = cubic(x, l_in_s0_w0_g2_p0, l_in_s0_w0_g2_p1, l_in_s0_w0_g2_p2, l_in_s0_w0_g2_p3);
                    c_in = cubic(x, c_in_s0_w0_g2_p0, c_in_s0_w0_g2_p1, c_in_s0_w0_g2_p2, c_in_s0_w0_g2_p3);
                    r_thru = cubic(x, r_thru_s0_w0_g2_p0, r_thru_s0_w0_g2_p1, r_thru_s0_w0_g2_p2, r_thru_s0_w0_g2_p3);
                    l_thru = cubic(x, l_thru_s0_w0_g2_p0, l_thru_s0_w0_g2_p1, l_thru_s0_w0_g2_p2, l_thru_s0_w0_g2_p3);
                    c_thru = cubic(x, c_thru_s0_w0_g2_p0, c_thru_s0_w0_g2_p1, c_thru_s0_w0_g2_p2, c_thru_s0_w0_g2_p3);
                    r_out = cubic(x, r_out_s0_w0_g2_p0, r_out_s0_w0_g2_p1, r_out_s0_w0_g2_p2, r_out_s0_w0_g2_p3);
                    l_out = cubic(x, l_out_s0_w0_g2_p0, l_out_s0_w0_g2_p1, l_out_s0_w0_g2_p2, l_out_s0_w0_g2_p3);
                    c_out = cubic(x, c_out_s0_w0_g2_p0, c_out_s0_w0_g2_p1, c_out_s0_w0_g2_p2, c_out_s0_w0_g2_p3);
                end else begin
                    r_in = cubic(x, r_in_s0_w0_g3_p0, r_in_s0_w0_g3_p1, r_in_s0_w0_g3_p2, r_in_s0_w0_g3_p3);
                    l_in = cubic(x, l_in_s0_w0_g3_p0, l_in_s0_w0_g3_p1, l_in_s0_w0_g3_p2, l_in_s0_w0_g3_p3);
                    c_in = cubic(x, c_in_s0_w0_g3_p0, c_in_s0_w0_g3_p1, c_in_s0_w0_g3_p2, c_in_s0_w0_g3_p3);
                    r_thru = cubic(x, r_thru_s0_w0_g3_p0, r_thru_s0_w0_g3_p1, r_thru_s0_w0_g3_p2, r_thru_s0_w0_g3_p3);
                    l_thru = cubic(x, l_thru_s0_w0_g3_p0, l_thru_s0_w0_g3_p1, l_thru_s0_w0_g3_p2, l_thru_s0_w0_g3_p3);
                    c_thru = cubic(x, c_thru_s0_w0_g3_p0, c_thru_s0_w0_g3_p1, c_thru_s0_w0_g3_p2, c_thru_s0_w0_g3_p3);
                    r_out = cubic(x, r_out_s0_w0_g3_p0, r_out_s0_w0_g3_p1, r_out_s0_w0_g3_p2, r_out_s0_w0_g3_p3);
                    l_out = cubic(x, l_out_s0_w0_g3_p0, l_out_s0_w0_g3_p1, l_out_s0_w0_g3_p2, l_out_s0_w0_g3_p3);
                    c_out = cubic(x, c_out_s0_w0_g3_p0, c_out_s0_w0_g3_p1, c_out_s0_w0_g3_p2, c_out_s0_w0_g3_p3);
                end
            end else begin
                if (segment == 1) begin
                    r_in = cubic(x, r_in_s0_w1_g1_p0, r_in_s0_w1_g1_p1, r_in_s0_w1_g1_p2, r_in_s0_w1_g1_p3);
                    l_in = cubic(x, l_in_s0_w1_g1_p0, l_in_s0_w1_g1_p1, l_in_s0_w1_g1_p2, l_in_s0_w1_g1_p3);
                    c_in = cubic(x, c_in_s0_w1_g1_p0, c_in_s0_w1_g1_p1, c_in_s0_w1_g1_p2, c_in_s0_w1_g1_p3);
                    r_thru = cubic(x, r_thru_s0_w1_g1_p0, r_thru_s0_w1_g1_p1, r_thru_s0_w1_g1_p2, r_thru_s0_w1_g1_p3);
                    l_thru = cubic(x, l_thru_s0_w1_g1_p0, l_thru_s0_w1_g1_p1, l_thru_s0_w1_g1_p2, l_thru_s0_w1_g1_p3);
                    c_thru = cubic(x, c_thru_s0_w1_g1_p0, c_thru_s0_w1_g1_p1, c_thru_s0_w1_g1_p2, c_thru_s0_w1_g1_p3);
                    r_out = cubic(x, r_out_s0_w1_g1_p0, r_out_s0_w1_g1_p1, r_out_s0_w1_g1_p2, r_out_s0_w1_g1_p3);
                    l_out = cubic(x, l_out_s0_w1_g1_p0, l_out_s0_w1_g1_p1, l_out_s0_w1_g1_p2, l_out_s0_w1_g1_p3);
                    c_out = cubic(x, c_out_s0_w1_g1_p0, c_out_s0_w1_g1_p1, c_out_s0_w1_g1_p2, c_out_s0_w1_g1_p3);
                end else if (segment == 2) begin
                    r_in = cubic(x, r_in_s0_w1_g2_p0, r_in_s0_w1_g2_p1, r_in_s0_w1_g2_p2, r_in_s0_w1_g2_p3);
                    l_in = cubic(x, l_in_s0_w1_g2_p0, l_in_s0_w1_g2_p1, l_in_s0_w1_g2_p2, l_in_s0_w1_g2_p3);
                    c_in = cubic(x, c_in_s0_w1_g2_p0, c_in_s0_w1_g2_p1, c_in_s0_w1_g2_p2, c_in_s0_w1_g2_p3);
                    r_thru = cubic(x, r_thru_s0_w1_g2_p0, r_thru_s0_w1_g2_p1, r_thru_s0_w1_g2_p2, r_thru_s0_w1_g2_p3);
                    l_thru = cubic(x, l_thru_s0_w1_g2_p0, l_thru_s0_w1_g2_p1, l_thru_s0_w1_g2_p2, l_thru_s0_w1_g2_p3);
                    c_thru = cubic(x, c_thru_s0_w1_g2_p0, c_thru_s0_w1_g2_p1, c_thru_s0_w1_g2_p2, c_thru_s0_w1_g2_p3);
                    r_out = cubic(x, r_out_s0_w1_g2_p0, r_out_s0_w1_g2_p1, r_out_s0_w1_g2_p2, r_out_s0_w1_g2_p3);
                    l_out = cubic(x, l_out_s0_w1_g2_p0, l_out_s0_w1_g2_p1, l_out_s0_w1_g2_p2, l_out_s0_w1_g2_p3);
                    c_out = cubic(x, c_out_s0_w1_g2_p0, c_out_s0_w1_g2_p1, c_out_s0_w1_g2_p2, c_out_s0_w1_g2_p3);
                end else begin
                    r_in = cubic(x, r_in_s0_w1_g3_p0, r_in_s0_w1_g3_p1, r_in_s0_w1_g3_p2, r_in_s0_w1_g3_p3);
                    l_in = cubic(x, l_in_s0_w1_g3_p0, l_in_s0_w1_g3_p1, l_in_s0_w1_g3_p2, l_in_s0_w1_g3_p3);
                    c_in = cubic(x, c_in_s0_w1_g3_p0, c_in_s0_w1_g3_p1, c_in_s0_w1_g3_p2, c_in_s0_w1_g3_p3);
                    r_thru = cubic(x, r_thru_s0_w1_g3_p0, r_thru_s0_w1_g3_p1, r_thru_s0_w1_g3_p2, r_thru_s0_w1_g3_p3);
                    l_thru = cubic(x, l_thru_s0_w1_g3_p0, l_thru_s0_w1_g3_p1, l_thru_s0_w1_g3_p2, l_thru_s0_w1_g3_p3);
                    c_thru = cubic(x, c_thru_s0_w1_g3_p0, c_thru_s0_w1_g3_p1, c_thru_s0_w1_g3_p2, c_thru_s0_w1_g3_p3);
                    r_out = cubic(x, r_out_s0_w1_g3_p0, r_out_s0_w1_g3_p1, r_out_s0_w1_g3_p2, r_out_s0_w1_g3_p3);
                    l_out = cubic(x, l_out_s0_w1_g3_p0, l_out_s0_w1_g3_p1, l_out_s0_w1_g3_p2, l_out_s0_w1_g3_p3);
                    c_out = cubic(x, c_out_s0_w1_g3_p0, c_out_s0_w1_g3_p1, c_out_s0_w1_g3_p2, c_out_s0_w1_g3_p3);
                end
            end
        end

        `PI_NETWORK
    end
endmodule
