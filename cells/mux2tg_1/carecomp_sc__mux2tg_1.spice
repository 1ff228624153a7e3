* carecomp_sc__mux2tg_1: 2-input multiplexer of two transmission gates and no select inverter (4 devices),
* X = S ? A1 : A0, as in the compressor of "Design of a low-power 4-2 compressor for fast multiplication",
* section 3. Written from the circuit, not extracted from the layout.
* TG1 passes A1 when S=1: nfet gate S, pfet gate SN. TG0 passes A0 when S=0: nfet gate SN, pfet gate S.
* The cell assumes SN = !S. The output is not restored: its levels follow the inputs.
* Sizes: nfets W=0.64 um, pfets W=0.96 um, all L=0.15 um (pfet/nfet 1.5, as the 0.42 / 0.63 um start
* point of the compressor study and inv_2).
* Pre-layout sweep (a scratch script of the run folder, not shipped; schematic devices only, one ngspice
* thread per run, the kit's combined models):
* 58 fF on X, 200 ps 0-100 % input ramps, 1.80 V; delay 50 %-50 % from the pin node to X; arcs A1->X
* (S=1) and S->X (A0=0, A1=1, SN switching the other way on the same ramp); inputs from ideal sources
* and from the project's inv_2 schematic. Worst delay (ps) with the inv_2 driver, tt 25 C / ss 100 C:
*   n/p 0.42/0.63: 427 / 518    0.42/0.84: 379 / 447    0.55/0.84: 354 / 410    0.52/1.04: 334 / 383
*   n/p 0.64/0.96: 322 / 370    0.64/1.26: 295 / 336    0.84/1.26: 274 / 313
* Energy drawn by the inv_2 drivers over the sweep's five output transitions: 0.602 pJ at 0.42/0.63,
* 0.625 pJ at 0.64/0.96, 0.641 pJ at 0.84/1.26 (mostly the 58 fF load).
* Chosen 0.64/0.96: 25 % less worst delay than the start point (322 against 427 ps at tt, 370 against
* 518 ps at ss) for 4 % more energy, pfet/nfet held at 1.5. 0.64 um is the widest swept nfet whose row
* (0.555 to 1.195 um) stays above A1's li1 bar under it (top at 0.47 um) in the four-site layout; a wider
* pfet (0.64/1.26, its row up to 3.105 um) would take 8 % more off at tt.
* Bodies: pfets on VPB, nfets on VNB.
.subckt carecomp_sc__mux2tg_1 A0 A1 S SN VGND VNB VPB VPWR X
* TG1 (A1 when S=1)
X0 X S A1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 X SN A1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
* TG0 (A0 when S=0)
X2 X SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X3 X S A0 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
