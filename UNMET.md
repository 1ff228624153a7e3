# UNMET: the one list

Every figure not yet met and every cell, row, view and fault of the product not yet built, each
with its reason. CI prints this file. No release is cut while it holds a row.

## Figures and checks of the built cells (inv_2, buf_4, tap_1, fill_1, the spine block)

| item | state | reason |
|---|---|---|
| DC test of tap_1 and fill_1 | met only trivially: the current reads 0 A at both corners | Magic extracts no n-well/substrate junction and the kit's combined models hold no n-well-to-substrate diode (only deep n-well ones), so no leakage path is simulated; a short or a leaking device would show (tests plant both), the junction's own leakage does not |
| a licon1 on poly with no li1 over it | reported by neither DRC | found while planting buf4_inner_cut: Magic reads licon1 as a contact that carries its li1, and the kit's KLayout deck has no rule that flags it; LVS catches the open it makes; no project rule was added |
| W differences under netgen's 1 % after parallel merging | not caught by LVS | the kit setup's tolerance (1 %) is applied after netgen merges parallel fingers (equal fingers into one device of m > 1, compared by their W): one 5 nm step on one of inv_2's two 0.74 um nfet fingers is 0.34 % of their summed 1.48 um; the planted lvs_width fault widens both of buf_4's stage-1 nfet fingers from 0.74 to 0.75 um (two grid steps, netgen's delta 1.34 %), the smallest change past the limit (0.745 um, 0.67 %, passes); no exact W/L compare of the project's own is built |
| kit XOR of a copy padded unequally on two opposite sides | not caught | the near-copy ratio aligns the bounding boxes at each of the four corners and at their centres; a copy grown on one side, or equally on two opposite sides, is caught (both tested); one grown unequally on two opposite sides aligns at none of these |
| LEF pin-on-metal check of VNB | weaker than for metal pins | there is no drawn pwell: the VNB pin is checked against the cell box less the n-well |
| Liberty non-unate arcs and cells with several outputs | coded, not exercised | no such cell is built yet (xnx2, mux2tg_1, fa_1 will be the first) |
| internal_power away from the bench point | checked by regeneration only | the separate energy bench runs at the bench point only |
| delay beside the kit's sky130_fd_sc_hs (reports/beside_kit.md) | not met for inv_2: at 0.12 ns / 0.058 pF, tt, inv_2 cell_rise 0.220 ns against hs inv_2's 0.183 ns (cell_fall 0.144 against 0.121 ns); buf_4 cell_rise 0.171 ns against hs's 0.178 ns (met), cell_fall 0.164 ns against 0.161 ns (2 % over) | the devices are the hs cells' sizes (inv_2: nfet 2 x 0.74 um, pfet 2 x 1.12 um; buf_4 stage 2: 4 x 0.74 / 4 x 1.12 um, stage 1: 2 x 0.74 / 2 x 1.12 um), at the hs areas (3 and 7 sites); the inv_2 schematic alone (no diffusion areas, no wiring) on a plain ngspice bench at the bench point gives 0.197 / 0.132 ns, already over the kit's figures: ours come from our own R+C extraction and bench while the kit's come from its own characterisation |
| leakage beside the kit | higher: inv_2 cell_leakage_power 0.53 nW against hs inv_2's 0.15 nW and hd's 0.004 nW (tt) | our pfets are sky130_fd_pr__pfet_01v8 (the template allows no hvt device); the kit's figures come from its own characterisation |
| the sim step's level margins against an independent simulation | not compared | the margins are read from one simulation only (the block's worst-path STA delay is compared with ngspice on the block's R+C extraction: verdict spine.sta_spice) |
| OpenRCX SPEFs of the two corners | not compared with each other | each corner's SPEF is judged present and annotating every signal net; nom against max is not checked |

## Product not yet built (issue 2 built the spine only)

| item | kind | reason |
|---|---|---|
| xnx2 (dual-output XOR/XNOR, 6-transistor complementary) | static cell | not drawn yet: issue 2 is the spine (inv_2, buf_4, tap, fill) |
| mux2tg_1 (transmission-gate MUX with no select inverter) | static cell | not drawn yet (spine first) |
| fa_1 | static cell | not drawn yet (spine first) |
| cmp42_1 (the reference paper's one-full-adder + XOR-XNOR + MUX compressor with output buffers) | static cell | not drawn yet (needs xnx2, mux2tg_1, fa_1) |
| the conventional two-full-adder compressor | static cell | not drawn yet (needs fa_1) |
| tie cell | static cell | not drawn yet (spine first) |
| fill cells wider than one site (fill_2, fill_4, fill_8) | static cell drives | only fill_1 is drawn; OpenROAD fills with it alone |
| drive strengths beyond inv_2 and buf_4 | static cell drives | not drawn yet |
| cmp42_1 acceptance: all 32 vectors satisfy Sum = x1^x2^x3^x4^Cin, Cout = x1x2 + (x1+x2)x3 and x1+x2+x3+x4+Cin = Sum + 2(Carry+Cout) | acceptance row | cmp42_1 not built |
| cmp42_1 device count from the CDL printed against the paper's 42 and its 14-device saving ("Design of a low-power 4-2 compressor for fast multiplication", section 3) | acceptance row | cmp42_1 not built |
| cmp42_1 delay and energy on the extracted netlist at tt and ss with the bench conditions, beside sky130_fd_sc_hd__fa_1 on the same bench; the paper's 0.18 um figures (delay, power, PDP) printed as context only (section 4, Table 2) | acceptance row | cmp42_1 not built |
| OpenROAD block of the compressor cells | acceptance row | cells not built; the spine block routes inv_2 and buf_4 only |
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
| planted fault: mux2tg_1's data inputs swapped | product fault | mux2tg_1 not built |
| planted fault: a solver output with two phases on one track | product fault | the macro solver is not built |
| planted fault: one macro row shifted a phase | product fault | the macro is not built |
| next release: PFAL 3:2 and 5:3 counters, a 2N-2N2P variant on the same bench | release | after the PFAL cells |
| corners beyond tt and ss (ff, low voltage) | views | the specification names tt and ss only so far |
