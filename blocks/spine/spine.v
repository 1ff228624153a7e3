// spine: the small block routed by carecomp.block.flow; it uses every logic and tie cell of the
// library, every input and output on a port:
//   chains and fan-outs of inv_2 and buf_4 (a0-a5 -> y0-y10);
//   x0, an xnx2_1 (A, B from buf_4 of a6, a7) whose X and XN drive the select S and SN of m0, a
//   mux2tg_1 whose data A0 (a8 through two inv_2) and A1 (a9 through one inv_2) come from
//   chains; m0's X through a buf_4 to y11: y11 = (a6 ^ a7) ? !a9 : a8;
//   f0, an fa_1 (A from a buf_4 of a10, B and CIN the LO and HI of t0, a tie_1): y12 = SUM = !a10,
//   y13 = COUT = a10.
// The cells whose inputs drive diffusion (xnx2_1's A, B; mux2tg_1's A0, A1, S, SN) are driven by
// cells, not by ports. blocks/spine/sta_paths.yaml states the paths spine.sta_spice checks through
// them. Tap and fill cells are added by OpenROAD (tapcell, filler_placement); power is connected
// by the PDN (VPWR/VPB to VPWR, VGND/VNB to VGND).
module spine (a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10,
              y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13);
  input  a0, a1, a2, a3, a4, a5, a6, a7, a8, a9, a10;
  output y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13;
  wire   c0_n0, c0_n1, c0_n2, c0_n3, c1_n0, c1_n1, c1_n2, c1_n3, c1_n4, c4_n0, c4_n1, c4_n2, c4_n3, c4_n4, c4_n5, c4_n6, c5_n0, c5_n1, c5_n2, c5_n3, f2_m0, f2_m1, f2_m2, f2_m3, f2_n, f3_m0, f3_m1, f3_m2, f3_n;
  wire   x_a, x_b, m_s, m_sn, m_d0n, m_d0, m_d1, m_x, f_a, t_hi, t_lo;
  carecomp_sc__inv_2 c0_u0 (.A(a0), .Y(c0_n0));
  carecomp_sc__inv_2 c0_u1 (.A(c0_n0), .Y(c0_n1));
  carecomp_sc__buf_4 c0_u2 (.A(c0_n1), .X(c0_n2));
  carecomp_sc__inv_2 c0_u3 (.A(c0_n2), .Y(c0_n3));
  carecomp_sc__buf_4 c0_u4 (.A(c0_n3), .X(y0));
  carecomp_sc__buf_4 c1_u0 (.A(a1), .X(c1_n0));
  carecomp_sc__buf_4 c1_u1 (.A(c1_n0), .X(c1_n1));
  carecomp_sc__inv_2 c1_u2 (.A(c1_n1), .Y(c1_n2));
  carecomp_sc__inv_2 c1_u3 (.A(c1_n2), .Y(c1_n3));
  carecomp_sc__inv_2 c1_u4 (.A(c1_n3), .Y(c1_n4));
  carecomp_sc__buf_4 c1_u5 (.A(c1_n4), .X(y1));
  carecomp_sc__buf_4 f2_drv (.A(a2), .X(f2_n));
  carecomp_sc__inv_2 f2_i0 (.A(f2_n), .Y(f2_m0));
  carecomp_sc__buf_4 f2_b0 (.A(f2_m0), .X(y2));
  carecomp_sc__inv_2 f2_i1 (.A(f2_n), .Y(f2_m1));
  carecomp_sc__buf_4 f2_b1 (.A(f2_m1), .X(y3));
  carecomp_sc__inv_2 f2_i2 (.A(f2_n), .Y(f2_m2));
  carecomp_sc__buf_4 f2_b2 (.A(f2_m2), .X(y4));
  carecomp_sc__inv_2 f2_i3 (.A(f2_n), .Y(f2_m3));
  carecomp_sc__buf_4 f2_b3 (.A(f2_m3), .X(y5));
  carecomp_sc__inv_2 f3_drv (.A(a3), .Y(f3_n));
  carecomp_sc__buf_4 f3_b0 (.A(f3_n), .X(f3_m0));
  carecomp_sc__inv_2 f3_i0 (.A(f3_m0), .Y(y6));
  carecomp_sc__buf_4 f3_b1 (.A(f3_n), .X(f3_m1));
  carecomp_sc__inv_2 f3_i1 (.A(f3_m1), .Y(y7));
  carecomp_sc__buf_4 f3_b2 (.A(f3_n), .X(f3_m2));
  carecomp_sc__inv_2 f3_i2 (.A(f3_m2), .Y(y8));
  carecomp_sc__inv_2 c4_u0 (.A(a4), .Y(c4_n0));
  carecomp_sc__inv_2 c4_u1 (.A(c4_n0), .Y(c4_n1));
  carecomp_sc__inv_2 c4_u2 (.A(c4_n1), .Y(c4_n2));
  carecomp_sc__inv_2 c4_u3 (.A(c4_n2), .Y(c4_n3));
  carecomp_sc__inv_2 c4_u4 (.A(c4_n3), .Y(c4_n4));
  carecomp_sc__inv_2 c4_u5 (.A(c4_n4), .Y(c4_n5));
  carecomp_sc__inv_2 c4_u6 (.A(c4_n5), .Y(c4_n6));
  carecomp_sc__inv_2 c4_u7 (.A(c4_n6), .Y(y9));
  carecomp_sc__buf_4 c5_u0 (.A(a5), .X(c5_n0));
  carecomp_sc__inv_2 c5_u1 (.A(c5_n0), .Y(c5_n1));
  carecomp_sc__inv_2 c5_u2 (.A(c5_n1), .Y(c5_n2));
  carecomp_sc__inv_2 c5_u3 (.A(c5_n2), .Y(c5_n3));
  carecomp_sc__buf_4 c5_u4 (.A(c5_n3), .X(y10));
  // the select: xnx2_1 X = A ^ B to S, XN = !(A ^ B) to SN
  carecomp_sc__buf_4 x_ba (.A(a6), .X(x_a));
  carecomp_sc__buf_4 x_bb (.A(a7), .X(x_b));
  carecomp_sc__xnx2_1 x0 (.A(x_a), .B(x_b), .X(m_s), .XN(m_sn));
  // the data: A0 = a8, A1 = !a9
  carecomp_sc__inv_2 m_i0 (.A(a8), .Y(m_d0n));
  carecomp_sc__inv_2 m_i1 (.A(m_d0n), .Y(m_d0));
  carecomp_sc__inv_2 m_i2 (.A(a9), .Y(m_d1));
  carecomp_sc__mux2tg_1 m0 (.A0(m_d0), .A1(m_d1), .S(m_s), .SN(m_sn), .X(m_x));
  carecomp_sc__buf_4 m_bo (.A(m_x), .X(y11));
  // the full adder: B = 0 and CIN = 1 from the tie
  carecomp_sc__tie_1 t0 (.HI(t_hi), .LO(t_lo));
  carecomp_sc__buf_4 f_ba (.A(a10), .X(f_a));
  carecomp_sc__fa_1 f0 (.A(f_a), .B(t_lo), .CIN(t_hi), .COUT(y13), .SUM(y12));
endmodule
