* carecomp_sc__standin_mux2tg: a stand-in transmission-gate MUX, X = S ? A1 : A0, written from the
* circuit for the tests (not a library cell, never drawn). TG0 passes A0 (nfet gated by SN, pfet by
* S), TG1 passes A1 (nfet gated by S, pfet by SN); no select inverter: the cell assumes SN = !S.
* Wiring caps stand for a layout's.
.subckt carecomp_sc__standin_mux2tg A0 A1 S SN VGND VNB VPB VPWR X
XN0 X SN A0 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XP0 X S A0 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XN1 X S A1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XP1 X SN A1 VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
C1 X VGND 0.5f
C2 A0 VGND 0.2f
C3 A1 VGND 0.2f
.ends
