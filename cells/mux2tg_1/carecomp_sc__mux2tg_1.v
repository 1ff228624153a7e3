// carecomp_sc__mux2tg_1: 2-input multiplexer of two transmission gates, no select inverter;
// X = S ? A1 : A0. The cell assumes SN = !S: when S == SN (or either is unknown) X is 1'bx.
// Functional model; the specify block is written from the tt Liberty file by the Liberty step
// (between the markers), never edited here.
`timescale 1ns/1ps
`celldefine
module carecomp_sc__mux2tg_1 (A0, A1, S, SN, VGND, VNB, VPB, VPWR, X);
  output X;
  input  A0, A1, S, SN;
  inout  VPWR, VGND, VPB, VNB;
  assign X = (S === 1'b1 && SN === 1'b0) ? A1 :
             (S === 1'b0 && SN === 1'b1) ? A0 : 1'bx;
  // BEGIN SPECIFY (generated from the tt Liberty)
  specify
    (A0 => X) = (0.2429, 0.2038);
    (A1 => X) = (0.2381, 0.2274);
    (S => X) = (0.2943, 0.2528);
    (SN => X) = (0.2943, 0.2528);
  endspecify
  // END SPECIFY
endmodule
`endcelldefine
