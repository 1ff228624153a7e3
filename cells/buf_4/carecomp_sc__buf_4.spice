* carecomp_sc__buf_4: buffer, two inverting stages, drive strength 4. Written from the circuit, not extracted from the layout.
* Stage 1 (A -> n_inner): two nfet fingers W=0.74 um and two pfet fingers W=1.12 um
* (summed 1.48 / 2.24 um, the sizes of inv_2).
* Stage 2 (n_inner -> X): four nfet fingers W=0.74 um and four pfet fingers W=1.12 um
* (summed 2.96 / 4.48 um: twice stage 1, so stage 1 drives a fan-out of 2).
* All L=0.15 um; pfet/nfet 1.51 as in inv_2. Bodies: pfets on VPB, nfets on VNB.
* netgen merges the parallel fingers of each stage and row (equal W and L) into one device of m=2 or m=4.
* n_inner is the named inner node between the stages.
.subckt carecomp_sc__buf_4 A VGND VNB VPB VPWR X
* stage 1, two fingers per row
X0 n_inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X1 n_inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 n_inner A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X3 n_inner A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* stage 2, four fingers per row
X4 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X5 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X6 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X7 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X8 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X9 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X10 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X11 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
