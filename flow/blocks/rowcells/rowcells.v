// Every row cell that has logic, each in chains of its own between the block's pins. A new cell gets
// its own inputs and outputs and a chain of a few instances.
module rowcells (
    input  a0,
    input  a1,
    input  a2,
    input  a3,
    input  d0,
    input  d1,
    input  a4,
    input  a5,
    input  clk,
    input  hclk,
    input  fclk,
    output y0,
    output y1,
    output y2,
    output y3,
    output q0,
    output q1,
    output h0,
    output h1,
    output f0,
    output f1,
    output y4,
    output y5,
    output h2,
    output y6
);

  // xl_inv_1: four chains of six, the middle two crossing over at their third stage
  wire n0_1, n0_2, n0_3, n0_4, n0_5;
  wire n1_1, n1_2, n1_3, n1_4, n1_5;
  wire n2_1, n2_2, n2_3, n2_4, n2_5;
  wire n3_1, n3_2, n3_3, n3_4, n3_5;

  xl_inv_1 inv0_1 (.A(a0),   .Y(n0_1));
  xl_inv_1 inv0_2 (.A(n0_1), .Y(n0_2));
  xl_inv_1 inv0_3 (.A(n0_2), .Y(n0_3));
  xl_inv_1 inv0_4 (.A(n0_3), .Y(n0_4));
  xl_inv_1 inv0_5 (.A(n0_4), .Y(n0_5));
  xl_inv_1 inv0_6 (.A(n0_5), .Y(y0));

  xl_inv_1 inv1_1 (.A(a1),   .Y(n1_1));
  xl_inv_1 inv1_2 (.A(n1_1), .Y(n1_2));
  xl_inv_1 inv1_3 (.A(n2_2), .Y(n1_3));
  xl_inv_1 inv1_4 (.A(n1_3), .Y(n1_4));
  xl_inv_1 inv1_5 (.A(n1_4), .Y(n1_5));
  xl_inv_1 inv1_6 (.A(n1_5), .Y(y1));

  xl_inv_1 inv2_1 (.A(a2),   .Y(n2_1));
  xl_inv_1 inv2_2 (.A(n2_1), .Y(n2_2));
  xl_inv_1 inv2_3 (.A(n1_2), .Y(n2_3));
  xl_inv_1 inv2_4 (.A(n2_3), .Y(n2_4));
  xl_inv_1 inv2_5 (.A(n2_4), .Y(n2_5));
  xl_inv_1 inv2_6 (.A(n2_5), .Y(y2));

  xl_inv_1 inv3_1 (.A(a3),   .Y(n3_1));
  xl_inv_1 inv3_2 (.A(n3_1), .Y(n3_2));
  xl_inv_1 inv3_3 (.A(n3_2), .Y(n3_3));
  xl_inv_1 inv3_4 (.A(n3_3), .Y(n3_4));
  xl_inv_1 inv3_5 (.A(n3_4), .Y(n3_5));
  xl_inv_1 inv3_6 (.A(n3_5), .Y(y3));

  // xl_latq_1: two chains of two latches, with an inverter between them, enabled by the clock through
  // xl_clkbuf_2
  wire g, l0_1, l0_2, l1_1, l1_2;

  xl_clkbuf_2 gbuf (.A(clk), .X(g));

  xl_latq_1 lat0_1 (.D(d0),   .G(g), .Q(l0_1));
  xl_inv_1  lnv0   (.A(l0_1), .Y(l0_2));
  xl_latq_1 lat0_2 (.D(l0_2), .G(g), .Q(q0));

  xl_latq_1 lat1_1 (.D(d1),   .G(g), .Q(l1_1));
  xl_inv_1  lnv1   (.A(l1_1), .Y(l1_2));
  xl_latq_1 lat1_2 (.D(l1_2), .G(g), .Q(q1));

  // xl_head_x1: two heads on one clock through xl_buf_4, each with the output inverter that drives its
  // keeper, as in a gate
  wire hclk_b, x0, x1;

  xl_buf_4   hbuf  (.A(hclk), .X(hclk_b));

  xl_head_x1 head0 (.CLK(hclk_b), .KB(h0), .X(x0));
  xl_inv_1   hnv0  (.A(x0),  .Y(h0));

  xl_head_x1 head1 (.CLK(hclk_b), .KB(h1), .X(x1));
  xl_inv_1   hnv1  (.A(x1),  .Y(h1));

  // xl_head_x2: a third head on the same clock, with its output inverter
  wire x2;

  xl_head_x2 head2 (.CLK(hclk_b), .KB(h2), .X(x2));
  xl_inv_1   hnv2  (.A(x2),  .Y(h2));

  // xl_pload_1 on an inverter's input, where a pseudo-NMOS gate has its lattice's top plate
  wire p0;

  xl_pload_1 load0 (.X(p0));
  xl_inv_1   pnv0  (.A(p0),  .Y(y6));

  // xl_foot_x1: two feet on one clock, each F on a pin of its own, where a gate has its lattice's bottom plate
  xl_foot_x1 foot0 (.CLK(fclk), .F(f0));
  xl_foot_x1 foot1 (.CLK(fclk), .F(f1));

  // xl_and2_1 with one input on each tie, then xl_inv_4 and xl_buf_4, as the ROM's driver row has them
  wire hi, lo, n4_1, n4_2;

  xl_tiehi    tie0  (.HI(hi));
  xl_tielo    tie1  (.LO(lo));

  xl_and2_1   and0  (.A(a4),   .B(hi), .X(n4_1));
  xl_inv_4    inv4  (.A(n4_1), .Y(n4_2));
  xl_buf_4    buf4  (.A(n4_2), .X(y4));

  xl_and2_1   and1  (.A(a5),   .B(lo), .X(y5));

endmodule
