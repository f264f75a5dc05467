module top(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 gate (.A(A) .Y(Y));
endmodule
