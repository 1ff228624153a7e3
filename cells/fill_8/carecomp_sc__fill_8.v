// carecomp_sc__fill_8: filler; no logic.
`celldefine
module carecomp_sc__fill_8 (VGND, VNB, VPB, VPWR);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
