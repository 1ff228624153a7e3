// carecomp_sc__fill_4: filler; no logic.
`celldefine
module carecomp_sc__fill_4 (VGND, VNB, VPB, VPWR);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
