* carecomp_sc__inv_2: static CMOS inverter, drive strength 2. Written from the circuit, not extracted from the layout.
* Sizes: two nfet fingers of W=0.65 um and two pfet fingers of W=0.98 um, all L=0.15 um
* (summed 1.30 / 1.96 um, pfet/nfet 1.5 for roughly equal rise and fall drive at tt).
* netgen merges the parallel fingers before its 1 % W check (summed 1.30 / 1.96 um are compared).
* The fingers share the drain Y; sources go to the rails. Bodies: pfet on VPB, nfet on VNB.
.subckt carecomp_sc__inv_2 Y A VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.98 l=0.15
.ends
