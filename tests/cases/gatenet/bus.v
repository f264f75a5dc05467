/* inverted bus with an escaped net */
module invert(A, Y);
  input [1:0] A;
  output [1:0] Y;
  wire [1:0] \mid.bus ;
  assign \mid.bus  = { A[1], A[0] };
  sg13g2_inv_1 \bit[0]  (.A(\mid.bus [0]), .Y(Y[0]));
  sg13g2_inv_1 \bit[1]  (.A(\mid.bus [1]), .Y(Y[1]));
endmodule
