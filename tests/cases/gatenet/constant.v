module tied(CLK, GCLK, Y);
  input CLK;
  output GCLK;
  output Y;
  wire high;
  assign high = 1'b1;
  sg13g2_slgcp_1 gate (.GCLK(GCLK), .GATE(high), .CLK(CLK), .SCE(1'b0));
  sg13g2_inv_1 inverter (.A(1'b1), .Y(Y));
endmodule
