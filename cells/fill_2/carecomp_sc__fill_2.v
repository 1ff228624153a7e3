// carecomp_sc__fill_2: filler; no logic.
`celldefine
module carecomp_sc__fill_2 (VGND, VNB, VPB, VPWR);
  inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
