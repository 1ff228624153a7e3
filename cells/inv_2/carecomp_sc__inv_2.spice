* carecomp_sc__inv_2: static CMOS inverter, drive strength 2. Written from the circuit, not extracted from the layout.
* Sizes: two nfet fingers of W=0.74 um and two pfet fingers of W=1.12 um, all L=0.15 um
* (summed 1.48 / 2.24 um, pfet/nfet 1.51, the ratio of sky130_fd_sc_hs__inv_2's devices).
* netgen merges the parallel fingers (equal W and L: one device of m=2 per row) before its 1 % W check.
* The fingers share the drain Y; sources go to the rails. Bodies: pfet on VPB, nfet on VNB.
.subckt carecomp_sc__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
