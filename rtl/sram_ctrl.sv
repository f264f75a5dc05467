// Cycle controller of the 16x16 SRAM macro. Each access kind has a rising-edge flop that
// toggles when that kind of cycle is sampled and a falling-edge flop that copies it, so the
// XOR of the two is high for exactly the high phase of CLK and changes with one input at a
// time. The output stage is built from instantiated cells so that synthesis cannot rebuild
// it into logic that glitches, and the write data register runs on a gated clock.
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
  logic read_toggle;
  logic write_toggle;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read_toggle  <= 1'b0;
      write_toggle <= 1'b0;
      SLP          <= 1'b0;
      AR           <= '0;
    end else begin
      read_toggle  <= read_toggle ^ read;
      write_toggle <= write_toggle ^ write;
      SLP          <= SLEEP;
      if (access)
        AR <= A;
    end
  end

  // falling edge copies
  logic read_copy;
  logic write_copy;

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read_copy  <= 1'b0;
      write_copy <= 1'b0;
    end else begin
      read_copy  <= read_toggle;
      write_copy <= write_toggle;
    end
  end

  // write data register
  // DR samples on the gated clock, which lags CLK by the gate delay, so D has to hold
  // for that long after the rising edge of CLK.
  logic data_clock;

  sg13g2_slgcp_1 data_gate (.GCLK(data_clock), .GATE(write), .CLK(CLK), .SCE(1'b0));

  always_ff @(posedge data_clock or negedge RST_N) begin
    if (!RST_N)
      DR <= '0;
    else
      DR <= D;
  end

  // pulse outputs
  logic read_pulse;
  logic write_pulse;

  sg13g2_xor2_1 read_xor  (.X(read_pulse),  .A(read_toggle),  .B(read_copy));
  sg13g2_xor2_1 write_xor (.X(write_pulse), .A(write_toggle), .B(write_copy));

  sg13g2_or2_1 wlreq_or (.X(WLREQ), .A(read_pulse), .B(write_pulse));

  sg13g2_buf_1 rd_buf    (.X(RD),    .A(read_pulse));
  sg13g2_buf_1 sae_buf   (.X(SAE),   .A(read_pulse));
  sg13g2_buf_1 pre_n_buf (.X(PRE_N), .A(read_pulse));
  sg13g2_buf_1 wr_buf    (.X(WR),    .A(write_pulse));
  sg13g2_buf_1 we_buf    (.X(WE),    .A(write_pulse));

endmodule
