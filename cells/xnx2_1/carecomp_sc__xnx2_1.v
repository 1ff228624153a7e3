// carecomp_sc__xnx2_1: XOR and XNOR of A and B (6-transistor complementary pass circuit).
// Functional model; the specify block is written from the tt Liberty file by the Liberty step
// (between the markers), never edited here.
`timescale 1ns/1ps
`celldefine
module carecomp_sc__xnx2_1 (A, B, VGND, VNB, VPB, VPWR, X, XN);
  output X, XN;
  input  A, B;
  inout  VPWR, VGND, VPB, VNB;
  xor  (X, A, B);
  xnor (XN, A, B);
  // BEGIN SPECIFY (generated from the tt Liberty)
  specify
    (A => X) = (0.2092, 0.4462);
    (B => X) = (0.2050, 0.4505);
    (A => XN) = (0.8957, 0.1479);
    (B => XN) = (0.8968, 0.1439);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine
