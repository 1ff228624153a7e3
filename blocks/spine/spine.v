// spine: the small block routed by carecomp.block.flow; it uses every logic cell of the library
// (inv_2, buf_4) in buffer/inverter chains and fan-outs, and the tie cell (tie_1) driving two
// constant outputs, every input and output on a port.
// Tap and fill cells are added by OpenROAD (tapcell, filler_placement); power is connected
// by the PDN (VPWR/VPB to VPWR, VGND/VNB to VGND).
module spine (a0, a1, a2, a3, a4, a5, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, hi, lo);
  input  a0, a1, a2, a3, a4, a5;
  output y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, hi, lo;
  wire   c0_n0, c0_n1, c0_n2, c0_n3, c1_n0, c1_n1, c1_n2, c1_n3, c1_n4, c4_n0, c4_n1, c4_n2, c4_n3, c4_n4, c4_n5, c4_n6, c5_n0, c5_n1, c5_n2, c5_n3, f2_m0, f2_m1, f2_m2, f2_m3, f2_n, f3_m0, f3_m1, f3_m2, f3_n;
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
  carecomp_sc__tie_1 t0 (.HI(hi), .LO(lo));
endmodule
