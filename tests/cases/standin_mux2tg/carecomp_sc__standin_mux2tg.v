// carecomp_sc__standin_mux2tg: Verilog model of the stand-in MUX (tests only); X is x when S == SN.
module carecomp_sc__standin_mux2tg (A0, A1, S, SN, VGND, VNB, VPB, VPWR, X);
  input A0, A1, S, SN;
  inout VGND, VNB, VPB, VPWR;
  output X;
  assign X = (S === SN) ? 1'bx : (S ? A1 : A0);
endmodule
