// carecomp_sc__tap_1: well tap; no logic.
`celldefine
module carecomp_sc__tap_1 (VGND, VPWR);
  inout VPWR, VGND;
endmodule
`endcelldefine
