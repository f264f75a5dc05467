// Cycle controller of the 16x16 SRAM macro. The read and write pulses are CLK through
// kit clock gates enabled by the sampled request, so each is high for the high phase of
// CLK and cannot glitch. The DR latches are open in the low phase before a write and
// hold from the rising edge to the end of the write drive. The output stage and the DR
// latches are instantiated cells so that synthesis cannot rebuild them.
module sram_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CEN,
  input  logic        WEN,
  input  logic        SLEEP,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        WDRV,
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

  // write data latch
  // WDRV, the column write enable from the delay lines, keeps DR closed after CLK falls until
  // the last write drive has ended, so DR never changes while a column drives its bitline.
  // Outside writes DR stays closed and D changes switch only the latch input stage.
  logic dr_gate_n;

  sg13g2_or3_1 dr_gate (.X(dr_gate_n), .A(CLK), .B(WDRV), .C(!(write && RST_N)));

  for (genvar i = 0; i < 16; i++) begin : dr_latch
    sg13g2_dllrq_1 bit_latch (.Q(DR[i]), .D(D[i]), .GATE_N(dr_gate_n), .RESET_B(RST_N));
  end

  // pulse outputs
  sg13g2_or2_1 wlreq_or (.X(WLREQ), .A(read_pulse), .B(write_pulse));

  sg13g2_buf_1 rd_buf    (.X(RD),    .A(read_pulse));
  sg13g2_buf_1 sae_buf   (.X(SAE),   .A(read_pulse));
  sg13g2_buf_1 pre_n_buf (.X(PRE_N), .A(read_pulse));
  sg13g2_buf_1 wr_buf    (.X(WR),    .A(write_pulse));
  sg13g2_buf_1 we_buf    (.X(WE),    .A(write_pulse));

endmodule
