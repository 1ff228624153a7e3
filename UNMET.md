# UNMET: the one list

Every figure not yet met and every cell, row, view and fault of the product not yet built, each
with its reason. CI prints this file. No release is cut while it holds a row.

## Listed misses of the gates

Failing verdicts that stay in and do not fail CI (carecomp/misses.py): only the kinds that
docs/spec.yaml `listable_misses` names (the function-only corners). A row whose verdict passes, or
names no verdict of the flow, fails CI.

| step | subject | figure | reason |
|---|---|---|---|
| sim | carecomp_sc__xnx2_1.function_corners | does not switch at sf -40 C (A=B=0: X 0.966 V, XN 0.016 V; margin -1604 mV) nor at fs -40 C (A=B=1: X 0.949 V; margin -769 mV); passes sf 100 C (+171 mV), fs 100 C (+178 mV), ff -40 C (+34 mV) | the paper's 6-transistor XOR-XNOR: a pfet pass brings X down only to its threshold with body effect (about 1.0 V at sf -40 C), and the restorer gated by that level barely conducts at -40 C; none of 105 sizings swept on the schematic switches at both corners (the sweep is in the .spice header), longer restorer L made every corner worse, and the restorers that pass fs -40 C pre-layout cannot be flipped by an inv_2 driver at the other corners |

## Figures and checks of the built cells (inv_2, buf_4, xnx2_1, mux2tg_1, fa_1, tie_1, tap_1, fill_1/2/4/8, the spine block)

| item | state | reason |
|---|---|---|
| xnx2_1 driven through carecomp_sc__inv_2 (a scratch bench on the R+C extraction, 58 fF per output, not a gate) | misses at ff -40 C (-128 mV), sf -40 C (-1632 mV), fs -40 C (-957 mV); met at tt (+41 mV), ss (+47 mV), sf 100 C (+151 mV), fs 100 C (+56 mV) | an input's driver must overpower the restorer that is on when an input flips; the sim gate drives the inputs from ideal sources only (the specification's bench) |
| xnx2_1 beside sky130_fd_sc_hd__xor2_1 + xnor2_1 together (reports/beside_kit.md, tt) | area 20.78 against 17.52 um2 (1.19x); worst delay 1.329 against 1.157 ns (1.15x: XN rise 1.329 against xnor2_1's 1.064 ns, X fall 0.693 against xor2_1's 0.412 ns); energy per operation with the inputs 0.215 against 0.167 pJ (1.29x; from VPWR alone 0.50x); input capacitance 29 fF against 8.9 fF | A and B drive diffusion: a change of A or B is paid through the input (0.143 pJ per operation) and the pfet passes pass a weak low that the restorers finish; three fingers per pass device and per restorer carry the 58 fF bench load on both outputs |
| mux2tg_1 with SN from our inv_2 beside sky130_fd_sc_hd__mux2_1 (which has its select inverter inside; reports/beside_kit.md, tt) | energy per operation with the inputs 0.0770 against 0.0717 pJ (1.07x); area 12.79 against 11.26 um2 (1.14x); faster on every delay (0.307 against 0.689 ns) | ours with SN from an ideal source: 0.95x energy, 0.71x area; the inverter that makes SN costs the difference |
| mux2tg_1 width | 5 sites (2.40 um), not the 4 first drawn | A0 and A1 must cross once; with every signal pin on li1 alone the crossing is a poly jumper over field, which the fourth site cannot hold beside the two li1 columns |
| mux2tg_1 A1 pin | A1's LEF PORT covers li1 on both sides of its poly jumper (Magic traces the port through poly) | the characterisation puts the pin on the upper piece (the label's); a router that connects to the lower piece moves the jumper (about 560 Ohm) from the nfet's path into the pfet's |
| leakage under the operating point's floor | written as 0 nW for tie_1 (all states) and for the states of mux2tg_1 with no channel path from VPWR to VGND | the .op resolves no current under one gmin across the supply (gmin x vdd^2 = 3.24e-7 nW at liberty.leakage_gmin_s); such a reading is solver residue; the Liberty gate requires 0 there and its bench under the floor too; a figure over the floor keeps the 5 % check (the kit's conb_1 reads 0.0032 nW) |
| tie_1 outputs in the block's STA | untimed (HI and LO have no arc) | the tie is held by DC; its level under load is the sim step's DC test (10 uA) only |
| tie_1 levels at 10 uA beside conb_1 | see reports/beside_kit.md: HI about 52 / 58 mV below VPWR, LO 23 / 32 mV above VGND (tt / ss), against conb_1's 3.4 mV | the tie's drivers are diode-held minimum devices (nfet 0.55, pfet 0.84 um); the DC test's margin is 10 % of vdd |
| Liberty of the non-unate arcs | one timing group per arc, timing_sense non_unate, holding the greatest over the side-input states; no `when` or `sdf_cond` groups | the choice the static-leaves issue allows; STA sees no dependence on the side inputs (the block's stated STA paths take the greatest over the states on both sides) |
| the best-state Liberty check at the table's far point | not sensitive on xnx2_1-like arcs whose two states differ by under 5 % at 1.5 ns / 0.33 pF (2 % on the stand-in's X) | the output drive dominates there; the planted liberty_best_state fault is caught at the bench point |
| the post-extraction functional check with driven inputs | not a gate: inputs come from ideal sources | the specification's bench; the diffusion-driving pins' draw on a driver is in their Liberty capacitance (buf_4-driven) and in the energy drawn through the inputs (reports/beside_kit.md) |
| DC test of tap_1 and fill_1 | met only trivially: the current reads 0 A at both corners | Magic extracts no n-well/substrate junction and the kit's combined models hold no n-well-to-substrate diode (only deep n-well ones), so the junction's own leakage is not simulated; a leak is caught when planted (tests/test_sim.py plants a 1 GOhm resistor, an on pfet from VPWR to VGND, and a 200 um off nfet whose leakage crosses the 1 nA limit at ss and not at tt) |
| a licon1 on poly with no li1 over it | reported by neither DRC | found while planting buf4_inner_cut: Magic reads licon1 as a contact that carries its li1, and the kit's KLayout deck has no rule that flags it; LVS catches the open it makes; no project rule was added |
| front-end rules missing from the kit's KLayout deck (sky130A_mr.drc): poly.8 (poly endcap 0.13 um), difftap.8 (n-well enclosure of p-diffusion 0.18 um), licon.5a (diffusion enclosure of licon 0.04 um), licon.5c (0.06 um in one of two directions), licon.11 (diffusion licon to gate) | checked by Magic's drc(full) only | a gap of the kit's deck: it has no output of these names (its `licon.5` is "Licons may not overlap both poly and (diff or tap)"), and one-shape variants of inv_2 in its tap sandwich (endcap 0.12, n-well enclosure 0.165, licon enclosure 0.035, a one-licon island at 0.05 on every side, licon 0.045 from the gate) each gave 0 violations in the deck and the named rule in Magic; the planted fault drc_poly_endcap is caught by Magic (poly.8) and passes the deck |
| W differences under netgen's 1 % after parallel merging | not caught by LVS | the kit setup's tolerance (1 %) is applied after netgen merges parallel fingers (equal fingers into one device of m > 1, compared by their W): one 5 nm step on one of inv_2's two 0.74 um nfet fingers is 0.34 % of their summed 1.48 um; the planted lvs_width fault widens both of buf_4's stage-1 nfet fingers from 0.74 to 0.75 um (two grid steps, netgen's delta 1.34 %), the smallest change past the limit (0.745 um, 0.67 %, passes); no exact W/L compare of the project's own is built |
| kit XOR of a copy padded unequally on two opposite sides | not caught | the near-copy ratio aligns the bounding boxes at each of the four corners and at their centres; a copy grown on one side, or equally on two opposite sides, is caught (both tested); one grown unequally on two opposite sides aligns at none of these |
| LEF pin-on-metal check of VNB | weaker than for metal pins | there is no drawn pwell: the VNB pin is checked against the cell box less the n-well |
| Liberty table entries away from the bench point and the far point | checked by regeneration only | the Liberty gate's check bench (carecomp.char.check) re-simulates every arc and entry type at the bench point (0.12 ns / 0.058 pF) and the far point (1.5 ns / 0.33 pF); the other 47 points of each 7 x 7 table are compared only with the regenerated file, which comes from the same characteriser |
| delay of our bench against the kit's own characterisation | not located: the kit's hd inv_2, extracted and run on our bench, reads 0.302 ns cell_rise at the bench point (tt) against the hd Liberty's 0.247 ns (+22 %); on its devices alone (no parasitics) it already reads 0.281 ns (+14 %), the R+C extraction adds 21 ps (+7.5 %) | same 20/50/80 % thresholds; the +14 % on the devices alone is not explained by the figures we have (the kit's input waveform and characterisation set-up are not known here). On our one bench our inv_2 and buf_4 are faster than hd's on every delay and transition at tt and ss (reports/beside_kit.md) |
| inv_2: nfet source column beside A's pad cut to one licon | VGND from port to device 260 Ohm against hd inv_2's 170 Ohm: +1.4 ps cell_fall at tt (1.0 %), measured by shorting that resistance (`python -m carecomp.beside --causes`) | moving A's pad up to give the column its second licon costs A's access on the 1.295 um met1 track; left as drawn |
| inv_2: output path from the pfet drains to the Y pin | 350 Ohm against hd inv_2's 236 Ohm: +1.4 ps cell_rise at tt (0.6 %) | widening Y's li1 from 0.17 to 0.27 um (tried on a scratch copy) only brings it to 302 Ohm; left as drawn |
| leakage beside the kit on one bench | higher: inv_2 0.524 nW against hd inv_2's 0.0029 nW (180x), buf_4 1.57 nW against 0.0073 nW (216x), tt, gmin 1e-16 S | our pfets are sky130_fd_pr__pfet_01v8 (the template allows no hvt device); hd's are pfet_01v8_hvt |
| input capacitance of buf_4 beside hd buf_4 | 2.13x hd's (5.44 fF against 2.55 fF, tt) | our buf_4's first stage has inv_2's devices (the hs buf_4 sizes); hd's first stage is smaller |
| kit Liberty context at ss | none printed | the kit has no Liberty at ss, 100 C, 1.80 V; the ss rows of reports/beside_kit.md hold our bench's figures only |
| the sim step's level margins against an independent simulation | not compared | the margins are read from one simulation only (the block's worst-path STA delay is compared with ngspice on the block's R+C extraction: verdict spine.sta_spice) |
| block STA against SPICE | met, with thin margins on the paths from xnx2_1 into mux2tg_1's selects: ss sel_a rise -9.5 %, ss sel_b fall -9.3 %, ss sel_b rise +9.1 % (limit 10 %); the other stated paths and the worst path within 7.6 % (CI run at 2ccd5da, verdict spine.sta_spice) | STA below ngspice on the spine's inv_2/buf_4 paths (2-4 %): extresist counts a pin net's coupling capacitance a second time to ground in the SPICE reference, while the Liberty input capacitances come from the C-only extraction; on the select paths xnx2_1's inputs are driven through buf_4 into diffusion and a restorer fight, which the buf_4-driven pin capacitance (at 5.4 fF per output) models only as a load; each select path's STA figure is the later of the X-to-S and XN-to-SN branches |
| OpenRCX SPEFs of the two corners | not compared with each other | each corner's SPEF is judged present and annotating every signal net; nom against max is not checked |
| block step on the LVS-alone fault copies (lvs_width, lvs_port_swap) | not run | the copy holds only the damaged cell and the tap and fill cells, so the spine (inv_2 and buf_4) cannot be built on it; running it would mean characterising every logic cell on the copy twice and routing the block for each case. Its spine.lvs reads the same cell schematics and would fail with the cell LVS; its P&R, DRC, RC and STA verdicts are not checked on these designs |
| crash and hang cases of the block step's later tools (Magic merge, extraction and DRC, KLayout DRC, netgen, OpenRCX, OpenSTA, ngspice in sta_spice) | not planted inside the block step | tests/test_crash.py replaces openroad only inside the block step (the others need a real route first, about 50 s); each of these tools runs under the same guard with its exit status checked, and the cell steps' crash cases cover the same Magic, KLayout, netgen and ngspice calls, but not OpenRCX or the block's OpenSTA |
| hang guard and detached processes | not killed | the guard finds a tool's processes by parent id; a process that a tool detached to init before the guard fired is left running |
| block LVS against its source: tap and fill subcells | the flatten path is tested only on a netlist edited in the test | Magic's ext2spice writes no subcircuit for a cell with no device, so the built block's extraction never carries them |
| block source reader (carecomp/block/source.py) | reads only the structural Verilog subset spine.v uses | buses, constants, assigns, escaped names and positional connections fail the verdict by design (each tested) |

## Product not yet built (after the static leaves of issue 6)

| item | kind | reason |
|---|---|---|
| cmp42_1 (the reference paper's one-full-adder + XOR-XNOR + MUX compressor with output buffers) | static cell | not drawn yet: issue 7 (its leaves xnx2_1, mux2tg_1, fa_1 are built) |
| the conventional two-full-adder compressor (cmp42fa_1) | static cell | not drawn yet: issue 7 (its fa_1 is built) |
| drive strengths beyond inv_2 and buf_4 | static cell drives | not drawn yet |
| cmp42_1 acceptance: all 32 vectors satisfy Sum = x1^x2^x3^x4^Cin, Cout = x1x2 + (x1+x2)x3 and x1+x2+x3+x4+Cin = Sum + 2(Carry+Cout) | acceptance row | cmp42_1 not built |
| cmp42_1 device count from the CDL printed against the paper's 42 and its 14-device saving ("Design of a low-power 4-2 compressor for fast multiplication", section 3) | acceptance row | cmp42_1 not built |
| cmp42_1 delay and energy on the extracted netlist at tt and ss with the bench conditions, beside sky130_fd_sc_hd__fa_1 on the same bench; the paper's 0.18 um figures (delay, power, PDP) printed as context only (section 4, Table 2) | acceptance row | cmp42_1 not built |
| OpenROAD block of the compressor cells | acceptance row | cells not built; the spine block routes the leaves (inv_2, buf_4, xnx2_1, mux2tg_1, fa_1, tie_1) only |
| PFAL cells: pfal_buf, pfal_xor2, pfal_mux2, pfal_maj3, pfal_fa, pfal_cmp42 | charge-recovery cells | not built yet |
| static-to-PFAL input stage; PFAL-to-static sense latch | charge-recovery cells | not built yet |
| four-phase trapezoidal power-clock ngspice energy bench (energy drawn, returned and net per operation at several frequencies, static cmp42_1 at equal throughput beside it) | bench | not built yet |
| Liberty arcs of the PFAL cells modelled from the power-clock ramp | view | not built yet |
| power-clock phases on their own met3 tracks | template | no PFAL cell yet; the rule table has no phase tracks yet |
| macro: eight cmp42 columns reducing four 8-bit partial-product rows | macro | not built yet |
| z3 / OR-Tools model assigning leaves to slots, phases to rows, met2/met3 tracks | macro | not built yet |
| separate GDS checker of the macro (no overlaps, one phase per track) | macro check | not built yet |
| extracted macro against a Python model on 200 generated vectors | macro check | not built yet |
| planted fault: x3 and x4 swapped on cmp42_1 | product fault | cmp42_1 not built |
| planted fault: the XNOR-to-MUX complementary-select node cut | product fault | cmp42_1 not built |
| planted fault: a solver output with two phases on one track | product fault | the macro solver is not built |
| planted fault: one macro row shifted a phase | product fault | the macro is not built |
| next release: PFAL 3:2 and 5:3 counters, a 2N-2N2P variant on the same bench | release | after the PFAL cells |
| Liberty and STA corners beyond tt and ss (ff, low voltage) | views | the specification characterises tt and ss only; sf, fs (-40 C, 100 C) and ff (-40 C) are function-only corners (the post-extraction functional check alone) |
