// Switched-filter stage (filter_stage) as a network a state

`include "stage_network.vams"

module filter_stage_model (rf_in, rf_out, bit, vdd, vss);
`include "two_state_stage.vams"
endmodule
