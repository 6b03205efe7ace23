// The library's routed block: CMOS inputs turned into MCML pairs, a buffer chain into a
// latch, out of it into a flop clocked from a weft_buf_2 driver, then into the dynamic
// flop clocked from a weft_m2c driver, all on one bias, and the pair turned back into a
// CMOS output, using every row cell. VDD, VSS and VBN are joined by the flow's global
// connections, as the Liberty gives them as supply pins.
module weft_block (A, CK, Y);
  input A;
  input CK;
  output Y;

  wire [11:0] p;
  wire [11:0] n;
  wire clock;
  wire clock_n;
  wire clk;
  wire clk_n;
  // not ck: SPICE, which LVS compares, reads ck and the port CK as one net
  wire ck_cmos;

  weft_bias bias ();

  weft_c2m   enter  (.A(A),               .Y(p[0]), .Y_N(n[0]));
  weft_buf_1 stage0 (.A(p[0]), .A_N(n[0]), .Y(p[1]), .Y_N(n[1]));
  weft_buf_2 stage1 (.A(p[1]), .A_N(n[1]), .Y(p[2]), .Y_N(n[2]));
  weft_buf_1 stage2 (.A(p[2]), .A_N(n[2]), .Y(p[3]), .Y_N(n[3]));
  weft_buf_2 stage3 (.A(p[3]), .A_N(n[3]), .Y(p[4]), .Y_N(n[4]));

  weft_c2m      clocking (.A(CK), .Y(clock), .Y_N(clock_n));
  weft_latch_ms hold     (.D(p[4]), .D_N(n[4]), .CK(clock), .CK_N(clock_n),
                          .Q(p[5]), .Q_N(n[5]));

  weft_buf_1 stage4 (.A(p[5]), .A_N(n[5]), .Y(p[6]), .Y_N(n[6]));
  weft_buf_2 stage5 (.A(p[6]), .A_N(n[6]), .Y(p[7]), .Y_N(n[7]));
  weft_buf_1 stage6 (.A(p[7]), .A_N(n[7]), .Y(p[8]), .Y_N(n[8]));
  weft_buf_2 stage7 (.A(p[8]), .A_N(n[8]), .Y(p[9]), .Y_N(n[9]));

  weft_buf_2  drive   (.A(clock), .A_N(clock_n), .Y(clk), .Y_N(clk_n));
  weft_dff_ms capture (.D(p[9]), .D_N(n[9]), .CLK(clk), .CLK_N(clk_n),
                       .Q(p[10]), .Q_N(n[10]));

  weft_m2c     swing  (.A(clock), .A_N(clock_n), .Y(ck_cmos));
  weft_dff_dyn retime (.D(p[10]), .D_N(n[10]), .CK(ck_cmos), .Q(p[11]), .Q_N(n[11]));

  weft_m2c   leave  (.A(p[11]), .A_N(n[11]), .Y(Y));
endmodule
