* carecomp_sc__fa_1: full adder, the 28-transistor mirror adder. Written from the circuit, not extracted from the layout.
* Carry stage (output con = !COUT): nfets (A || B) in series with CIN, in parallel with A in series
* with B, from con to VGND; the pfets are the same network (its mirror) from con to VPWR.
* Sum stage (output sn = !SUM): nfets (A || B || CIN) in series with con, in parallel with A, B, CIN
* in series, from sn to VGND; the pfets are its mirror from sn to VPWR.
* Output inverters: COUT = !con, SUM = !sn (full swing).
* Inner nodes: x1 (carry, A||B to CIN), x2 (carry, A to B), x3 (sum, A||B||CIN to con), x4 and x5
* (sum, the A-B-CIN chain); y1..y5 the same nodes of the pfet networks.
* Sizes (all L=0.15 um): the 24 stage devices W=0.42 um (nfet and pfet); output inverters nfet
* W=0.55 um, pfet W=1.0 um. Chosen on a scratch ngspice bench (58 fF on each output, 200 ps ramps,
* every single-input change, 2 ns per vector) beside sky130_fd_sc_hd__fa_1's devices read from the
* kit at run time: the stage devices as small as the kit's, so that the internal energy per
* operation stays below the kit's; output pfet 1.0 um because with 0.84 um the extracted cell's
* SUM rose to only 0.014 V inside the 10 % margin by the end of a 2 ns window at sf -40 C (a 58 fF
* load on one standard-Vt pfet); 1.12 um cost 4 % more internal energy before extraction for 5 %
* less delay. Pre-layout at tt: worst delay 607 ps and internal energy 0.389 pJ over the bench's
* sequence, against 786 ps and 0.394 pJ for the kit cell's devices on the same bench.
* Bodies: pfets on VPB, nfets on VNB.
.subckt carecomp_sc__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
* carry stage, nfets
X0 x1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 x1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 con CIN x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 con B x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry stage, pfets
X5 y1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 y1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 con CIN y1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 y2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 con B y2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sum stage, nfets
X10 x3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 x3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 x3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 sn con x3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 x4 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 x5 A x4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 sn CIN x5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum stage, pfets
X17 y3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X18 y3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X19 y3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X20 sn con y3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 y4 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X22 y5 A y4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X23 sn CIN y5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
X24 COUT con VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X25 COUT con VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X26 SUM sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X27 SUM sn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
