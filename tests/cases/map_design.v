// Designs of the mapping check, one module a register kind.

// rising-edge shift register of four stages, with logic between the second and third
module rising_shift (clk, d, mode, q);
  input clk, d, mode;
  output q;
  reg [3:0] stage;
  always @(posedge clk) begin
    stage[0] <= d;
    stage[1] <= stage[0];
    stage[2] <= stage[1] ^ mode;
    stage[3] <= stage[2];
  end
  assign q = stage[3];
endmodule

// falling-edge shift register of four stages, with logic between the second and third
module falling_shift (clk, d, mode, q);
  input clk, d, mode;
  output q;
  reg [3:0] stage;
  always @(negedge clk) begin
    stage[0] <= d;
    stage[1] <= stage[0];
    stage[2] <= stage[1] & mode;
    stage[3] <= stage[2];
  end
  assign q = stage[3];
endmodule

// two latches, transparent while enable is high, one behind logic
module high_latch (enable, d, mode, q);
  input enable, mode;
  input [1:0] d;
  output [1:0] q;
  reg [1:0] held;
  always_latch
    if (enable)
      held = {d[1] ^ mode, d[0]};
  assign q = held;
endmodule

// two latches, transparent while enable is low, one behind logic
module low_latch (enable, d, mode, q);
  input enable, mode;
  input [1:0] d;
  output [1:0] q;
  reg [1:0] held;
  always_latch
    if (!enable)
      held = {d[1] | mode, d[0]};
  assign q = held;
endmodule
