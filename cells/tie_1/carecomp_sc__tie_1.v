// carecomp_sc__tie_1: tie cell; HI is 1 and LO is 0. No inputs, no timing arcs.
`celldefine
module carecomp_sc__tie_1 (VGND, VNB, VPB, VPWR, HI, LO);
  output HI, LO;
  inout  VPWR, VGND, VPB, VNB;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
