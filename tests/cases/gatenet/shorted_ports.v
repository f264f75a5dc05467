module top(A, Y, Z);
  input A;
  output Y;
  output Z;
  assign Z = Y;
  sg13g2_inv_1 gate (.A(A), .Y(Y));
endmodule
