module one_flop (clk, d, qn);
  input clk, d;
  output qn;
  DFFHQNx2_ASAP7_75t_R flop (.CLK(clk), .D(d), .QN(qn));
endmodule
