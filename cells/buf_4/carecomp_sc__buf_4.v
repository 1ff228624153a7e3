// carecomp_sc__buf_4: buffer, two inverting stages, drive 4. Functional model; the specify
// block is written from the tt Liberty file by the Liberty step (between the markers).
`timescale 1ns/1ps
`celldefine
module carecomp_sc__buf_4 (A, VGND, VNB, VPB, VPWR, X);
  output X;
  input  A;
  inout  VPWR, VGND, VPB, VNB;
  wire   n_inner;
  not (n_inner, A);
  not (X, n_inner);
  // BEGIN SPECIFY (generated from the tt Liberty)
  specify
    (A => X) = (0.1711, 0.1641);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine
