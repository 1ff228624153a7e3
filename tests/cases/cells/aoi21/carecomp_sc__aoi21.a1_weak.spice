* carecomp_sc__aoi21, test stand-in for tests/test_char.py, written from the circuit (no layout, no extraction).
* Y = !((A1 & A2) | B1). Pull-up: the A1 and A2 pfets in parallel from VPWR to node pu, then the B1
* pfet from pu to Y. Pull-down: the B1 nfet from Y to VGND, and the A1 and A2 nfets in series.
* This variant: the A1 pull-up pfet is the narrow one (W=0.42 um against 1.68 um), so with B1
* falling, the side state that leaves only the A1 pfet on (A1=0, the other A input 1) gives the
* slower rising output.
.subckt carecomp_sc__aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
XP1 pu A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 pu A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP3 Y B1 pu VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XN1 Y A1 pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 pd A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
