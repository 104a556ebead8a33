// Transformer and pi shared by the stage models

`include "disciplines.vams"

// input level against half the supply
`define HIGH(node) (V(node, vss) > 0.5 * V(vdd, vss))

// Internal nodes and branches of the pi, and the values each state sets
`define PI_NODES \
    electrical pi_in, in_mid, thru_mid, out_mid; \
    branch (pi_in, vss) turns; \
    branch (pi_in, in_mid) in_r; \
    branch (in_mid, vss) in_l; \
    branch (pi_in, vss) in_c; \
    branch (pi_in, thru_mid) thru_r; \
    branch (thru_mid, rf_out) thru_l; \
    branch (pi_in, rf_out) thru_c; \
    branch (rf_out, out_mid) out_r; \
    branch (out_mid, vss) out_l; \
    branch (rf_out, vss) out_c; \
    real n, r_in, l_in, c_in, r_thru, l_thru, c_thru, r_out, l_out, c_out;

// r in series with l, and c across the pair
`define BRANCH(resistor, inductor, capacitor, r, l, c) \
    V(resistor) <+ (r) * I(resistor); \
    V(inductor) <+ (l) * ddt(I(inductor)); \
    I(capacitor) <+ (c) * ddt(V(capacitor));

// Every contribution stands outside any condition, because OpenVAF refuses
// ddt() under a condition on a voltage. The states choose only the values.
`define PI_NETWORK \
    V(turns) <+ n * V(rf_in, vss); \
    I(rf_in, vss) <+ -n * I(turns); \
    `BRANCH(in_r, in_l, in_c, r_in, l_in, c_in) \
    `BRANCH(thru_r, thru_l, thru_c, r_thru, l_thru, c_thru) \
    `BRANCH(out_r, out_l, out_c, r_out, l_out, c_out)
