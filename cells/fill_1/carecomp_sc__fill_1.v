// carecomp_sc__fill_1: filler; no logic.
`celldefine
module carecomp_sc__fill_1 (VGND, VNB, VPB, VPWR);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
