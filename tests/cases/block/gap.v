// Six inverters in a chain, placed by hand in flipped rows and one-site gaps by gap_place.tcl.
module gap (a, y);
  input  a;
  output y;
  wire   n1, n2, n3, n4, n5;
  ek_inv_2 u0 (.A(a),  .Y(n1));
  ek_inv_2 u1 (.A(n1), .Y(n2));
  ek_inv_2 u2 (.A(n2), .Y(n3));
  ek_inv_2 u3 (.A(n3), .Y(n4));
  ek_inv_2 u4 (.A(n4), .Y(n5));
  ek_inv_2 u5 (.A(n5), .Y(y));
endmodule
