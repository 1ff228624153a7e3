* carecomp_sc__buf_4: buffer, two inverting stages, drive strength 4. Written from the circuit, not extracted from the layout.
* Stage 1 (A -> n_inner): one nfet W=0.65 um and one pfet W=0.98 um.
* Stage 2 (n_inner -> X): four nfet fingers W=0.65 um and four pfet fingers W=0.98 um
* (summed 2.60 / 3.92 um: four times stage 1, so stage 1 drives a fan-out of 4).
* All L=0.15 um; pfet/nfet 1.5 as in inv_2. Bodies: pfets on VPB, nfets on VNB.
* n_inner is the named inner node between the stages.
.subckt carecomp_sc__buf_4 X A VPWR VGND VPB VNB
* stage 1
X0 n_inner A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n_inner A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
* stage 2, four fingers per row
X2 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 X n_inner VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
X7 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
X8 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
X9 X n_inner VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
.ends
