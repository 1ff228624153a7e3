* carecomp_sc__standin_aoi21: a stand-in AOI21, Y = !((A1&A2)|B1), written from the circuit for the Liberty
* gate's tests (not a library cell, never drawn). Pull-down: A1 in series with A2, in parallel with
* B1. Pull-up: A1 (W=2.0) in parallel with A2 (W=0.84), in series with B1 (W=2.0). With B1 switching,
* the side state A1 A2 = 10 leaves only the narrow A2 pfet on: the slowest rise of Y.
* Wiring caps stand for a layout's.
.subckt carecomp_sc__standin_aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
XN1 Y A1 nd VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN2 nd A2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XP1 np A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XP2 np A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 Y B1 np VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
C1 Y VGND 0.5f
C2 np VGND 0.3f
C3 nd VGND 0.2f
.ends
