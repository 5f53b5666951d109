// Hit-OR block of sixteen pixels, with ek_inv_2 standing in for the latch and flip-flop not drawn yet.
module hit_or16 (hit, clk, hit_or);
  input  [15:0] hit;
  input         clk;
  output        hit_or;

  wire   [15:0] lat_q;
  wire   [3:0]  or_x;
  wire          or_top;
  wire          reg_q;
  wire          dclk;

  // CAPTURE
  // Each becomes ek_dice_dlhq_1 (D = hit[i], GATE = gate, Q = lat_q[i]).
  ek_inv_2 u_lat_0 (.A(hit[0]), .Y(lat_q[0]));
  ek_inv_2 u_lat_1 (.A(hit[1]), .Y(lat_q[1]));
  ek_inv_2 u_lat_2 (.A(hit[2]), .Y(lat_q[2]));
  ek_inv_2 u_lat_3 (.A(hit[3]), .Y(lat_q[3]));
  ek_inv_2 u_lat_4 (.A(hit[4]), .Y(lat_q[4]));
  ek_inv_2 u_lat_5 (.A(hit[5]), .Y(lat_q[5]));
  ek_inv_2 u_lat_6 (.A(hit[6]), .Y(lat_q[6]));
  ek_inv_2 u_lat_7 (.A(hit[7]), .Y(lat_q[7]));
  ek_inv_2 u_lat_8 (.A(hit[8]), .Y(lat_q[8]));
  ek_inv_2 u_lat_9 (.A(hit[9]), .Y(lat_q[9]));
  ek_inv_2 u_lat_10 (.A(hit[10]), .Y(lat_q[10]));
  ek_inv_2 u_lat_11 (.A(hit[11]), .Y(lat_q[11]));
  ek_inv_2 u_lat_12 (.A(hit[12]), .Y(lat_q[12]));
  ek_inv_2 u_lat_13 (.A(hit[13]), .Y(lat_q[13]));
  ek_inv_2 u_lat_14 (.A(hit[14]), .Y(lat_q[14]));
  ek_inv_2 u_lat_15 (.A(hit[15]), .Y(lat_q[15]));

  // OR LEVEL 1
  ek_dor4_fdst_1 u_or_0 (.A(lat_q[0]), .B(lat_q[1]), .C(lat_q[2]), .D(lat_q[3]), .CLK(dclk), .X(or_x[0]));
  ek_dor4_fdst_1 u_or_1 (.A(lat_q[4]), .B(lat_q[5]), .C(lat_q[6]), .D(lat_q[7]), .CLK(dclk), .X(or_x[1]));
  ek_dor4_fdst_1 u_or_2 (.A(lat_q[8]), .B(lat_q[9]), .C(lat_q[10]), .D(lat_q[11]), .CLK(dclk), .X(or_x[2]));
  ek_dor4_fdst_1 u_or_3 (.A(lat_q[12]), .B(lat_q[13]), .C(lat_q[14]), .D(lat_q[15]), .CLK(dclk), .X(or_x[3]));

  // OR LEVEL 2
  ek_dor4_foot_1 u_or_top (.A(or_x[0]), .B(or_x[1]), .C(or_x[2]), .D(or_x[3]), .CLK(dclk), .X(or_top));

  // REGISTER AND OUTPUT
  // u_reg becomes ek_dice_dfrq_1 (D = or_top, CLK = clk, RESET_B = reset_b, Q = reg_q).
  ek_inv_2 u_reg (.A(or_top), .Y(reg_q));
  ek_inv_2 u_out (.A(reg_q), .Y(hit_or));

  // DOMINO CLOCK
  ek_inv_2 u_clk (.A(clk), .Y(dclk));
endmodule
