* carecomp_sc__tie_1: tie cell, HI = 1 and LO = 0. Written from the circuit, not extracted from the layout.
* HI: a pfet from VPWR to HI whose gate is the node hg, held at VGND by a diode-connected nfet (drain and
* gate on hg, source on VGND). LO: an nfet from LO to VGND whose gate is the node lg, held at VPWR by a
* diode-connected pfet (drain and gate on lg, source on VPWR). Neither gate depends on an output, so a
* load on HI or LO cannot flip the cell. All L=0.15 um; nfets W=0.55 um, pfets W=0.84 um.
.subckt carecomp_sc__tie_1 VGND VNB VPB VPWR HI LO
X0 hg hg VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X1 HI hg VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 LO lg VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X3 lg lg VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
