// Register kind of the mapping check with asynchronous set and reset, read by read_verilog,
// because read_slang takes one asynchronous load a register.

// two registers, set and reset active low, set wins while both are low, one behind logic
module set_reset_flop (clk, setn, resetn, d, mode, q);
  input clk, setn, resetn, mode;
  input [1:0] d;
  output [1:0] q;
  reg [1:0] stage;
  always @(posedge clk or negedge setn or negedge resetn)
    if (!setn)
      stage <= 2'b11;
    else if (!resetn)
      stage <= 2'b00;
    else
      stage <= {d[1] ^ mode, d[0]};
  assign q = stage;
endmodule
