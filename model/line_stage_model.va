// Switched-line stage (line_stage) as a network a state

`include "stage_network.vams"

module line_stage_model (rf_in, rf_out, bit, vdd, vss);
`include "two_state_stage.vams"
endmodule
