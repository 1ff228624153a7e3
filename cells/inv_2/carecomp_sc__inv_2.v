// carecomp_sc__inv_2: inverter, drive 2. Functional model; the specify block is written
// from the tt Liberty file by the Liberty step (between the markers), never edited here.
`timescale 1ns/1ps
`celldefine
module carecomp_sc__inv_2 (A, VGND, VNB, VPB, VPWR, Y);
  output Y;
  input  A;
  inout  VPWR, VGND, VPB, VNB;
  not (Y, A);
  // BEGIN SPECIFY (generated from the tt Liberty)
  specify
    (A => Y) = (0.2196, 0.1439);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine
