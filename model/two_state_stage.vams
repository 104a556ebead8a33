// Body of the two-state stage models, one transformer and pi a state

    inout rf_in, rf_out;
    input bit, vdd, vss;
    electrical rf_in, rf_out, bit, vdd, vss;
    `PI_NODES

    parameter real n_s0 = 1, n_s1 = 1;
    parameter real r_in_s0 = 1e6, l_in_s0 = 0, c_in_s0 = 0;
    parameter real r_thru_s0 = 0, l_thru_s0 = 1e-12, c_thru_s0 = 0;
    parameter real r_out_s0 = 1e6, l_out_s0 = 0, c_out_s0 = 0;
    parameter real r_in_s1 = 1e6, l_in_s1 = 0, c_in_s1 = 0;
    parameter real r_thru_s1 = 0, l_thru_s1 = 1e-12, c_thru_s1 = 0;
    parameter real r_out_s1 = 1e6, l_out_s1 = 0, c_out_s1 = 0;

    analog begin
        if (`HIGH(bit)) begin
            n = n_s1;
            r_in = r_in_s1; l_in = l_in_s1; c_in = c_in_s1;
            r_thru = r_thru_s1; l_thru = l_thru_s1; c_thru = c_thru_s1;
            r_out = r_out_s1; l_out = l_out_s1; c_out = c_out_s1;
        end else begin
            n = n_s0;
            r_in = r_in_s0; l_in = l_in_s0; c_in = c_in_s0;
            r_thru = r_thru_s0; l_thru = l_thru_s0; c_thru = c_thru_s0;
            r_out = r_out_s0; l_out = l_out_s0; c_out = c_out_s0;
        end

        `PI_NETWORK
    end
