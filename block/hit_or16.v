// Hit-OR block of sixteen pixels, with ek_inv_2 standing in for the cells not drawn yet.
module hit_or16 (hit, clk, hit_q, clk_q);
  input  [15:0] hit;
  input         clk;
  output [15:0] hit_q;
  output [4:0]  clk_q;

  wire   [15:0] lat_q;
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
  // Each group of four becomes one ek_dor4_fdst_1 u_or_G (A to D = lat_q[4G+3:4G],
  // CLK = dclk, X = or_x[G]). Until then every hit ends at its own output pin.
  ek_inv_2 u_or_0_0 (.A(lat_q[0]), .Y(hit_q[0]));
  ek_inv_2 u_or_0_1 (.A(lat_q[1]), .Y(hit_q[1]));
  ek_inv_2 u_or_0_2 (.A(lat_q[2]), .Y(hit_q[2]));
  ek_inv_2 u_or_0_3 (.A(lat_q[3]), .Y(hit_q[3]));
  ek_inv_2 u_or_1_0 (.A(lat_q[4]), .Y(hit_q[4]));
  ek_inv_2 u_or_1_1 (.A(lat_q[5]), .Y(hit_q[5]));
  ek_inv_2 u_or_1_2 (.A(lat_q[6]), .Y(hit_q[6]));
  ek_inv_2 u_or_1_3 (.A(lat_q[7]), .Y(hit_q[7]));
  ek_inv_2 u_or_2_0 (.A(lat_q[8]), .Y(hit_q[8]));
  ek_inv_2 u_or_2_1 (.A(lat_q[9]), .Y(hit_q[9]));
  ek_inv_2 u_or_2_2 (.A(lat_q[10]), .Y(hit_q[10]));
  ek_inv_2 u_or_2_3 (.A(lat_q[11]), .Y(hit_q[11]));
  ek_inv_2 u_or_3_0 (.A(lat_q[12]), .Y(hit_q[12]));
  ek_inv_2 u_or_3_1 (.A(lat_q[13]), .Y(hit_q[13]));
  ek_inv_2 u_or_3_2 (.A(lat_q[14]), .Y(hit_q[14]));
  ek_inv_2 u_or_3_3 (.A(lat_q[15]), .Y(hit_q[15]));

  // OR LEVEL 2 AND OUTPUT
  // ek_dor4_foot_1 u_or_top (A to D = or_x[3:0], CLK = dclk) comes here, registered
  // by ek_dice_dfrq_1 and driven to the output pin hit_or by ek_inv_2.

  // DOMINO CLOCK
  ek_inv_2 u_clk (.A(clk), .Y(dclk));

  // Stand-ins for the CLK pins of u_or_0 to u_or_3 and u_or_top, each to an output pin.
  ek_inv_2 u_ck_0 (.A(dclk), .Y(clk_q[0]));
  ek_inv_2 u_ck_1 (.A(dclk), .Y(clk_q[1]));
  ek_inv_2 u_ck_2 (.A(dclk), .Y(clk_q[2]));
  ek_inv_2 u_ck_3 (.A(dclk), .Y(clk_q[3]));
  ek_inv_2 u_ck_4 (.A(dclk), .Y(clk_q[4]));
endmodule
