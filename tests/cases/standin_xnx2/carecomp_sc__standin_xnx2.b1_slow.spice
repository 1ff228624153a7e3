* carecomp_sc__standin_xnx2 (b1_slow): a stand-in XOR/XNOR from gates, written from the circuit for the
* tests (not a library cell, never drawn). AN = !A, BN = !B (inverters); XN = !((A&BN)|(AN&B)) (AOI22:
* pull-down nA-nBN in series, in parallel with nAN-nB in series; pull-up pA || pBN in series with
* pAN || pB); X = !XN (inverter). The pull paths used when B = 1 (A -> XN: pAN with pBN, nAN with nB) are narrow, so B = 1 is the slow side state of A -> X, XN.
* Wiring caps stand for a layout's.
.subckt carecomp_sc__standin_xnx2 A B VGND VNB VPB VPWR X XN
XIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XIAP AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XIBP BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XN1 XN A nd1 VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XN2 nd1 BN VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XN3 XN AN nd2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XN4 nd2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP1 np A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XP2 np BN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 XN AN np VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP4 XN B np VPB sky130_fd_pr__pfet_01v8 w=4.0 l=0.15
XON X XN VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XOP X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
C1 XN VGND 0.5f
C2 X VGND 0.5f
C3 AN VGND 0.3f
C4 BN VGND 0.3f
C5 np VGND 0.3f
C6 nd1 VGND 0.2f
C7 nd2 VGND 0.2f
.ends
