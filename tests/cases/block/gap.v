// Six inverters and both domino OR4 gates, placed by hand in flipped rows and one-site gaps by gap_place.tcl.
module gap (a, ck, y, z);
  input  a;
  input  ck;
  output y;
  output z;
  wire   n1, n2, n3, n4, n5, x0;
  ek_inv_2 u0 (.A(a),  .Y(n1));
  ek_inv_2 u1 (.A(n1), .Y(n2));
  ek_inv_2 u2 (.A(n2), .Y(n3));
  ek_inv_2 u3 (.A(n3), .Y(n4));
  ek_inv_2 u4 (.A(n4), .Y(n5));
  ek_inv_2 u5 (.A(n5), .Y(y));
  ek_dor4_foot_1 d0 (.A(n1), .B(n2), .C(n3), .D(n4), .CLK(ck), .X(x0));
  ek_dor4_fdst_1 d1 (.A(x0), .B(n5), .C(a), .D(n2), .CLK(ck), .X(z));
endmodule
