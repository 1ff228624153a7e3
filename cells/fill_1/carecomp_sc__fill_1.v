// carecomp_sc__fill_1: filler; no logic.
`celldefine
module carecomp_sc__fill_1 (VPWR, VGND, VPB, VNB);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
