module gated(CLK, EN, GCLK);
  input CLK;
  wire CLK;
  input EN;
  output GCLK;
  wire _0_;
  sg13g2_tielo _1_ (
    .L_LO(_0_)
  );
  sg13g2_slgcp_1 gate (
    .GCLK(GCLK),
    .GATE(EN),
    .CLK(CLK),
    .SCE(_0_)
  );
endmodule
