* carecomp_sc__xnx2_1: XOR (X) and XNOR (XN) of A and B, the 6-transistor complementary XOR-XNOR of
* "Design of a low-power 4-2 compressor for fast multiplication", section 3. Written from the circuit,
* not extracted from the layout.
* Devices (6, drawn as 18 parallel fingers; netgen merges equal parallel fingers into one device of m > 1):
*   P1 pfet, gate A, between B and X    3 fingers W=1.12 um (3.36 um)
*   P2 pfet, gate B, between A and X    3 fingers W=1.12 um (3.36 um)
*   N1 nfet, gate A, between B and XN   3 fingers W=0.74 um (2.22 um)
*   N2 nfet, gate B, between A and XN   3 fingers W=0.74 um (2.22 um)
*   PR pfet, gate X, VPWR to XN         3 fingers W=0.93 um (2.79 um)  restoring XN high when A=B=0
*   NR nfet, gate XN, X to VGND         3 fingers W=0.74 um (2.22 um)  restoring X low when A=B=1
* All L=0.15 um. Bodies: pfets on VPB, nfets on VNB. A and B drive the passes' diffusions.
* Sizing: a pre-layout ngspice sweep (run folder of the issue-6 xnx2_1 work, script sweep.py): the
* schematic loaded with 58 fF on X and XN, driven through all 12 ordered transitions of (A, B)
* (13 vectors held 2 ns each, 0.2 ns linear ramps), once from ideal sources and once through
* carecomp_sc__inv_2 schematics, at tt 25 C, ss 100 C, sf -40/100 C, fs -40/100 C, ff -40 C, 1.80 V,
* one thread. Figure: the worst output-level margin over all windows (distance inside the 10 % band
* of the expected rail; negative = fails), in mV, corners in the order tt ss sf-40 sf100 fs-40 fs100 ff-40.
* The weak levels are the problem: a pfet pass brings X down only to its threshold with body effect
* (about 0.85 V at tt, 1.0 V at sf -40 C) and XN must then be charged by PR alone through 58 fF within
* the 2 ns window (likewise X discharged by NR alone when A=B=1), while an input driver must
* overpower the restorer that is fully on when an input flips. Wider restorers speed the weak states
* and lose the fight with inv_2; narrower ones stall.
*   passes p/n 0.42/0.42, restorers 0.42/0.42 (minimum): ideal worst -1632 .. -1508 at every corner (stuck)
*   passes 1.12/0.74, restorers 1.12/0.64:  ideal -1071 -927 -1624 -902 -1457 -1072 -1131 (stuck)
*   passes 3.36/2.22, restorers 2.24/1.48:  ideal  113  171 -1597  178 -723  180  -75;  inv_2  -54  143 -1626 175 -802 178 -380
*   passes 3.36/2.22, restorers 2.24/2.22:  ideal  137  174 -1599  179 -729  180   25;  inv_2   26  144 -1628 174 -813  84 -229
*   passes 3.36/2.22, restorers 2.79/2.22:  ideal  178  180 -1590  180 -421  180  175;  inv_2  170 -1463 -1620 157 -663 -1456 158  <- drawn
*   passes 3.36/2.22, restorers 3.36/2.22:  ideal  180  180 -1588  180   80  180  180;  inv_2 -1491 -1507 -1618 -1483 -1510 -1480 177
*   passes 4.48/2.22, restorers 2.24/2.22:  ideal  158  176 -1592  179 -689  180  117;  inv_2   91  137 -1624 175 -789 -873  -22
*   restorers at L=0.30 or 0.50 um (passes 3.36/2.22, restorers 2.52/1.50): every corner fails (worse than L=0.15)
* First drawn with restorers 2.24/2.22 (two pfet fingers of 1.12): on its R+C extraction the same bench
* read ideal -125 103 -1618 147 -795 176 -542 (tt failed: the drains' junction and wiring capacitance
* slow the weak states), so the pfet restorer was drawn as three fingers of 0.93 um (2.79 um).
* On the R+C extraction of that first drawing (16 sites, met1 buses) the bench read
*   ideal  101  158 -1614  171 -816  178  -64;  inv_2  -44 -153 -1643 133 -992 -726 -345
* Redrawn with every net on li1 and poly (13 sites, same devices; X reaches the nfet restorer's
* drains through a poly plate under the XN column), its R+C extraction reads on the same bench
*   ideal  125  162 -1604  171 -769  178   34;  inv_2   41   47 -1632 151 -957   56 -128
* (the sim step's Gray-order vectors from ideal sources: tt +125 mV, ss +162 mV; function corners
* sf -40 C -1604 mV, sf 100 C +171 mV, fs -40 C -769 mV, fs 100 C +178 mV, ff -40 C +34 mV).
* Chosen: the smallest passes (three fingers a row) with which the extracted cell switches at tt and ss
* from ideal sources. No size of the 81 + 24 tried switches at sf -40 C (X stays near 1.0 V when
* A=B=0, XN near 0 V) or at fs -40 C; wider restorers help the ideal drive and break the inv_2 drive.
.subckt carecomp_sc__xnx2_1 A B VGND VNB VPB VPWR X XN
* P1: gate A, B to X
X0 X A B VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X1 X A B VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X2 X A B VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* P2: gate B, A to X
X3 X B A VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X4 X B A VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X5 X B A VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
* N1: gate A, B to XN
X6 XN A B VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X7 XN A B VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X8 XN A B VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* N2: gate B, A to XN
X9 XN B A VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X10 XN B A VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X11 XN B A VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
* PR: restoring pfet, gate X, VPWR to XN
X12 XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.93 l=0.15
X13 XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.93 l=0.15
X14 XN X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.93 l=0.15
* NR: restoring nfet, gate XN, X to VGND
X15 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X16 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X17 X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends
