// Cycle controller of the 16x16 SRAM macro. The read and write pulses are CLK through
// kit clock gates enabled by the sampled request, so each is high for the high phase of
// CLK and cannot glitch. The write gate also clocks the write data register. The output
// stage is instantiated cells so that synthesis cannot rebuild it.
module sram_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CEN,
  input  logic        WEN,
  input  logic        SLEEP,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic        PRE_N,
  output logic        WLREQ,
  output logic        RD,
  output logic        WR,
  output logic        WE,
  output logic        SAE,
  output logic        SLP,
  output logic [3:0]  AR,
  output logic [15:0] DR
);

  logic access;
  logic read;
  logic write;

  assign access = !CEN && !SLEEP;
  assign read   = access && WEN;
  assign write  = access && !WEN;

  // rising edge state
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      SLP <= 1'b0;
      AR  <= '0;
    end else begin
      SLP <= SLEEP;
      if (access)
        AR <= A;
    end
  end

  // pulse gates, at rest in reset
  logic read_pulse;
  logic write_pulse;

  sg13g2_slgcp_1 read_gate  (.GCLK(read_pulse),  .GATE(read && RST_N),  .CLK(CLK), .SCE(1'b0));
  sg13g2_slgcp_1 write_gate (.GCLK(write_pulse), .GATE(write && RST_N), .CLK(CLK), .SCE(1'b0));

  // write data register
  // DR samples on the write gate's clock, which lags CLK by the gate delay, so D has to
  // hold for that long after the rising edge of CLK.
  always_ff @(posedge write_pulse or negedge RST_N) begin
    if (!RST_N)
      DR <= '0;
    else
      DR <= D;
  end

  // pulse outputs
  sg13g2_or2_1 wlreq_or (.X(WLREQ), .A(read_pulse), .B(write_pulse));

  sg13g2_buf_1 rd_buf    (.X(RD),    .A(read_pulse));
  sg13g2_buf_1 sae_buf   (.X(SAE),   .A(read_pulse));
  sg13g2_buf_1 pre_n_buf (.X(PRE_N), .A(read_pulse));
  sg13g2_buf_1 wr_buf    (.X(WR),    .A(write_pulse));
  sg13g2_buf_1 we_buf    (.X(WE),    .A(write_pulse));

endmodule
