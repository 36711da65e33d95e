module sample_cells (clk, d_rise, d_fall, d_latch, d_scan, scan_enable, scan_in, enable,
                     test_enable, qn_rise, qn_fall, q_latch, qn_scan, gated_clk);
  input clk, d_rise, d_fall, d_latch, d_scan, scan_enable, scan_in, enable, test_enable;
  output qn_rise, qn_fall, q_latch, qn_scan, gated_clk;
  DFFHQNx2_ASAP7_75t_R rise_flop (.CLK(clk), .D(d_rise), .QN(qn_rise));
  DFFLQNx1_ASAP7_75t_R fall_flop (.CLK(clk), .D(d_fall), .QN(qn_fall));
  DHLx1_ASAP7_75t_R latch (.CLK(clk), .D(d_latch), .Q(q_latch));
  SDFHx1_ASAP7_75t_R scan_flop (.CLK(clk), .D(d_scan), .SE(scan_enable), .SI(scan_in),
                                .QN(qn_scan));
  ICGx1_ASAP7_75t_R gate (.CLK(clk), .ENA(enable), .SE(test_enable), .GCLK(gated_clk));
endmodule
