// carecomp_sc__fa_1: full adder (mirror adder), drive 1. Functional model; the specify block is
// written from the tt Liberty file by the Liberty step (between the markers), never edited here.
`timescale 1ns/1ps
`celldefine
module carecomp_sc__fa_1 (A, B, CIN, VGND, VNB, VPB, VPWR, COUT, SUM);
  output COUT, SUM;
  input  A, B, CIN;
  inout  VPWR, VGND, VPB, VNB;
  wire   n_ab, n_acin, n_bcin;
  and (n_ab, A, B);
  and (n_acin, A, CIN);
  and (n_bcin, B, CIN);
  or  (COUT, n_ab, n_acin, n_bcin);
  xor (SUM, A, B, CIN);
  // BEGIN SPECIFY (generated from the tt Liberty)
  specify
    (A => COUT) = (0.5484, 0.6464);
    (B => COUT) = (0.5488, 0.6456);
    (CIN => COUT) = (0.5433, 0.6214);
    (A => SUM) = (0.8132, 0.6922);
    (B => SUM) = (0.8133, 0.7064);
    (CIN => SUM) = (0.7821, 0.6830);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine
