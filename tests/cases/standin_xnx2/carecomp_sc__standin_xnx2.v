// carecomp_sc__standin_xnx2: Verilog model of the stand-in XOR/XNOR (tests only).
module carecomp_sc__standin_xnx2 (A, B, VGND, VNB, VPB, VPWR, X, XN);
  input A, B;
  inout VGND, VNB, VPB, VPWR;
  output X, XN;
  assign X = A ^ B;
  assign XN = !(A ^ B);
endmodule
