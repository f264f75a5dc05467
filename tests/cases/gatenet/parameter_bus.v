module top(A, Y);
  input [WIDTH-1:0] A;
  output Y;
  sg13g2_inv_1 gate (.A(A[0]), .Y(Y));
endmodule
