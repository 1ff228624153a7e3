# carecomp specification

This is the specification of the carecomp standard-cell library for SKY130 (`sky130A` under
`$PDK_ROOT`). Every value a check uses is in the data file **`docs/spec.yaml`**; the tables
below print the same values, and `tests/test_spec.py` fails if the two disagree. The template
(row, site, rails, wells, implants, layers) is fixed by the rule table
**`carecomp/template.yaml`**.

## Template

| item | value |
|---|---|
| row height | 3.33 um |
| site | `carecomp_site`, 0.48 um x 3.33 um |
| met1 track pitch | 0.37 um (offset 0.185 um) |
| power rails | VGND and VPWR on met1, width recorded in the rule table (`rails.width`), centred on the lower and upper cell edges |
| signal pins | li1 |
| pin order | the kit's: inputs, then VGND VNB VPB VPWR (those the cell has), then outputs, in cell.yaml, the `.subckt` line and the Verilog port list |
| wells and implants | fixed nwell and nsdm/psdm edges (rule table), the same in every cell so any two cells abut |
| taps | only in the separate tap cell |
| cell area id | `areaid.standardc` (81/4) over every cell |
| devices | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` only |

## Corners

| corner | models | temperature | supply | Liberty name | parasitic rules |
|---|---|---|---|---|---|
| tt | tt | 25 C | 1.80 V | `carecomp_sc__tt_025C_1v80` | `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre` |
| ss | ss | 100 C | 1.80 V | `carecomp_sc__ss_100C_1v80` | `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre` |

Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.

## Function-only corners

The post-extraction functional check (step sim) of every logic cell also runs at these corners,
with the same vector windows, output margin and loads as at tt and ss; there is no Liberty view and
no STA at them. Its verdict has its own subject, `<cell>.function_corners`, naming the worst corner,
its margin and every failing corner; a corner with no result fails. A cell that does not switch at
one of them is a listed miss on UNMET.md, never a skip.

A listed miss (carecomp/misses.py) is a failing verdict that UNMET.md's section "Listed misses of
the gates" names by step and subject. It stays failing and is printed as `MISS (listed on
UNMET.md)`; it does not fail CI. Only the kinds that docs/spec.yaml `listable_misses` names can be
listed: today the function-only corners (`sim`, subjects ending `.function_corners`). A sign-off
gate (DRC, LVS, the tt/ss functional check, LEF, Liberty, the block) can never be listed. A listed
row whose verdict passes, or that names no verdict of a whole run, fails CI, and so does a list that
cannot be read.

| corner | models | temperature | supply |
|---|---|---|---|
| sf_m40 | sf | -40 C | 1.80 V |
| sf_100 | sf | 100 C | 1.80 V |
| fs_m40 | fs | -40 C | 1.80 V |
| fs_100 | fs | 100 C | 1.80 V |
| ff_m40 | ff | -40 C | 1.80 V |

Models: the sections sf, fs and ff of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.

## Bench conditions

From "Design of a low-power 4-2 compressor for fast multiplication", section 4, Table 1:

| item | value |
|---|---|
| load | 58 fF (0.058 pF) |
| input slope | 200 ps, a linear 0-100 % ramp (120 ps at 20-80 %) |
| supply | 1.80 V |
| post-extraction vector window | 2.0 ns per input vector, output sampled at the end of the window |

## Liberty conventions

As the kit's: delay at 50 %, slew 20-80 %, units ns, pF, nW, V. Table indices:

| index | values |
|---|---|
| index_1 (input transition, ns) | 0.01, 0.03, 0.06, 0.12, 0.30, 0.70, 1.50 |
| index_2 (output load, pF) | 0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33 |

Tables are 7 x 7, as the kit's. Both indices include the bench point 0.12 ns / 0.058 pF. index_1
ends at the block's max transition (1.5 ns) and index_2 spans the kit's sky130_fd_sc_hd__inv_2
load range (0.0005-0.33 pF); max_transition (1.5 ns) and max_capacitance (the last index_2
point) lie inside the tables, so STA does not extrapolate past them.

Characterisation reads each Liberty figure from the extraction named for it
(carecomp.lvs.extract.FIGURE_NETLIST): input capacitance from the C-only extraction (pex); delay,
transition, internal_power and leakage from the R+C one (Magic `extresist`, rc); a missing netlist
fails, with no fallback to the other. Magic's extresist moves each coupling capacitor of a net it
splits to the substrate on both sides while the net keeps it, so the R+C netlist counts a pin's
coupling capacitance a second time to ground (inv_2's input capacitance reads 6 % high on it); its
resistors are what the delays need. Every side-input state that sensitises an arc is simulated on
its own, and each timing and internal_power table holds, point by point, the greatest value over
those states. An input transition S of index_1 is a linear ramp whose 0-100 % time is S / 0.6.
internal_power is the energy per output transition in pJ, in the kit's convention: the energy drawn
from VPWR over the transition minus C_load x vdd^2 / 2. leakage_power is vdd x the VPWR current per
static input state from an .op at ngspice gmin 1e-16 S (docs/spec.yaml
liberty.leakage_gmin_s; ngspice's default 1e-12 S adds about 6.5 pW to inv_2), in nW. The .op
resolves no leakage under one gmin across the supply, gmin x vdd^2 (3.24e-7 nW at 1.80 V): a
state with no channel path from VPWR to VGND (tie_1; mux2tg_1 with A0 and A1 high, where VPWR
reaches only the n-well and every p+ diffusion in it sits at VPWR) reads a residue of the gmin
conductances, under that floor and of either sign. Every leakage reading, of every cell and
state, whose magnitude is under the floor is counted as 0: the characteriser writes it as 0, and
cell_leakage_power is the mean over the states so counted (itself 0 when under the floor). The
Liberty gate's bench counts its own readings the same way (its cell_leakage_power is the mean of
its states so counted): where its reading of a figure (a state's leakage_power or
cell_leakage_power) is under the floor, the Liberty figure must be 0; where it is at or over the
floor, the figure is checked within 5 % (table below). Input capacitance is the charge into the pin over a
ramp of the bench transition into the bench load on every output, divided by vdd, in runs of its
own on the C-only netlist, the greatest over the side-input states that sensitise an arc from the
pin (rise, fall; the capacitance attribute is their mean).

Cells with several outputs give each output its own pin group. A non-unate arc (the output rises
on a rising input under one side-input state and falls under another, as in an XOR) is one timing
group with `timing_sense : non_unate`, holding point by point the worst (greatest) value over every
side-input state that sensitises it, of either direction; there are no `when` conditions on timing
groups. The Verilog specify block gets one `(in => out)` path per arc of each output.

Complement pins (cell.yaml `complement: {SN: S}`: the cell assumes SN = !S): only input vectors
with SN = !S are applied (characterisation, leakage states, post-extraction check, Verilog check);
the arc from S is simulated with SN switching the other way on the same ramp, and the arc from SN
with S switching the other way, in the characteriser, the Liberty gate's bench, the capacitance
runs and the post-extraction check; sense and side states come from the cell's function with SN
bound to !S (SN is not a side input of S's arcs).

Pins that drive diffusion (cell.yaml `diffusion_inputs`), as a pass gate's data input: an ideal
source hides the current such a pin draws from its driver. Delay, transition and internal_power
tables stay indexed by the transition at the pin, with the ideal ramp at the pin (what STA looks
up). The input capacitance of such a pin is measured with the pin driven by the library cell named
in docs/spec.yaml liberty.diffusion_pins.driver (its R+C extraction in the build), whose input
takes a linear ramp of the bench transition, every output of the cell under test loaded with
liberty.diffusion_pins.out_load_pf (table below; a pass-gate pin also charges the load it passes,
so the bench load of 58 fF would be counted into the pin's capacitance, while index_2's third
point is about one fan-out plus wire); the capacitance is the charge the driver's output delivers
into the pin over each edge and its settling, divided by vdd, the greatest over the side-input
states that sensitise an arc from the pin (rise, fall). The charge is integrated over the time
points ngspice computes, so the step must resolve the driver's output edge, much faster than the
bench ramp: the characteriser's capacitance runs bound ngspice's step at 2 ps (at tt, mux2tg_1's
S with A0=1, A1=0 read 0.002432 pF at the arc decks' 20 ps bound, 0.002577 pF at 5 ps and
0.002560 pF at 2, 1 and 0.5 ps). The Liberty gate's bench measures the same with its own deck and
its own step (1/40 of the ramp within 1-5 ps, Gear integration; 0.002572 pF there, 0.002560 pF at
1 ps) and requires the pin to settle at its rail in each half.

| diffusion-driving pin | value |
|---|---|
| driver | `buf_4` |
| load on every output | 0.0054 pF |

The energy drawn through the input pins (carecomp.beside.operation, printed beside the supply's
energy in reports/beside_kit.md): vdd x the charge flowing into the input pins while it flows in
(the charge a CMOS driver would take from its VPWR; current out of a pin goes to the driver's VGND),
summed over the pins, taken in ngspice as the integral of a B-source that holds the positive part of
each pin's current; per operation, divided by the number of input-vector changes of a walk through
every ordered pair of vectors that returns to its first vector.

The Liberty gate checks the committed Liberty against a bench of its own (carecomp.char.check). It shares with the characterisation the
object under test (the extracted netlists, capacitance from the C-only extraction and every other
figure from the R+C one, and the kit's models), the corners, table indices, thresholds and bench
point of docs/spec.yaml, the leakage gmin (liberty.leakage_gmin_s), and the pin binding VPB = VPWR,
VNB = VGND. Independent of the
characterisation are its deck writer and stimulus (a PWL input, its own time windows, .tran
settings, settle rule), its measurement (delays, 20-80 % transitions, energies and input charges read in Python from the waveforms ngspice writes, no
.meas), its arcs and sensitising side states (derived from the cell's function) and its worst
case over them. It checks every arc of every logic cell, under every sensitising side state, at
the bench point and at the table's far point (largest index_1 slew, largest index_2 load), and
every entry type: cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power,
timing_sense (from the measured output direction), the input capacitances, each leakage_power
state and cell_leakage_power. Each check must also be tight enough to catch a factor of 2 at
the point it checks, or it fails.

## Tie cell

tie_1 (pins VGND VNB VPB VPWR HI LO, as the kit's conb_1) has no inputs and no logic. Each output is
driven by one device whose gate is held by a diode-connected device of the other type: a pfet from
VPWR to HI gated by a node that a diode-connected nfet holds at VGND, and an nfet from LO to VGND
gated by a node that a diode-connected pfet holds at VPWR (4 devices). Neither gate depends on an
output, so a load on HI or LO cannot flip the cell, which a cross-coupled pair (HI gating the LO
nfet, LO gating the HI pfet) can do under a load to the opposite rail. The sim step runs a DC test
instead of the functional one: at each corner, with HI sourcing and LO sinking
tolerances.tie_load_current_a (10 uA) at once, HI must lie within tolerances.output_margin_frac
(10 %) of VPWR and LO within it of VGND (the level rule of every logic output). A tie drives gate
inputs (picoamperes of gate leakage each) and diffusion inputs (junction leakage, nanoamperes at
100 C); 10 uA is over a thousand times the DC current of any fan-out it is given. Its Liberty has
pins HI (function "1") and LO (function "0"), no timing arcs and cell_leakage_power alone, as the
kit's conb_1. Having no channel path from VPWR to VGND, its leakage .op reads a residue of the gmin
conductances under gmin x vdd^2 (3.24e-7 nW at 1.80 V), of either sign; such a reading is written
as 0, as every leakage reading under that floor (Liberty conventions).

## Beside the kit

`python -m carecomp.beside --build BUILD` (run by `make flow`) puts each cell beside its
sky130_fd_sc_hd counterpart (the table `COUNTERPARTS` of carecomp/beside/kit.py: inv_2 beside
inv_2, buf_4 beside buf_4, xnx2_1 beside xor2_1 (X) and xnor2_1 (XN against Y), mux2tg_1 beside
mux2_1, fa_1 beside fa_1, tie_1 beside conb_1) on one bench. The kit cell is cut from the kit GDS
(read at run time; a one-cell copy goes to BUILD/beside/kit/) and extracted by
carecomp/tcl/magic_extract.tcl in the same modes as ours; its extracted devices must equal those of
the kit's SPICE netlist (models, pfet_01v8_hvt kept, and W/L) and its ports the kit's pins; its
function (the kit's Liberty) must equal ours through the pin map. Both cells are simulated with the
characterisation's own decks (carecomp.char.bench, ideal input sources) at the bench point, with
the bench load on every output, each output given at least 5.0 ns after the input ramp
(docs/spec.yaml beside.arc_settle_ns; the kit's xor2_1 rises slower than the characterisation's
window at that load allows), at both corners, each figure from the netlist named for it (input
capacitance from the C-only extraction, the rest from the R+C one). Every arc is simulated under
every side-input state that sensitises it, and each figure is the worst (greatest) over those
states; the whole-cell tables give per output and edge the worst over its inputs, and the worst
delay over every arc and edge. Energy per operation: the inputs walk through every ordered pair of
distinct input vectors once (an Euler circuit from and back to the all-zero vector), each vector
held 5.0 ns (docs/spec.yaml beside.operation_window_ns) with the bench ramp and load; from VPWR is
vdd x the charge drawn from VPWR over the walk per vector change (the load's share included); through
the inputs is vdd x the charge that flows into the input pins per change, counting only current into
a pin (the charge a CMOS driver would take from its VPWR). Every output must lie within
output_margin_frac of its rail at the end of every vector, or the run fails. mux2_1 makes its own
!S; mux2tg_1 takes SN from outside (cell.yaml complement), so it stands beside mux2_1 twice, in a
wrapper each: with SN an ideal complement of S on S's own ramp (its charge counted as input energy),
and with SN from our inv_2 (its area added). A tie cell's DC levels: HI sources and LO sinks
tolerances.tie_load_current_a at once, an .op at each corner, for ours and conb_1 alike. Area is LEF
SIZE width x height. A cell of `COUNTERPARTS` missing from the tree, a kit cell missing from the
kit, a failed measure or an output off its rail fails the report. The kit's own Liberty figures
(sky130_fd_sc_hd, and sky130_fd_sc_hs where the flow's platform holds it) are printed in columns
marked context, at a corner only where the kit has a Liberty of that corner's conditions (none at
ss, 100 C, 1.80 V); where the kit writes one group per side state, the greatest over them.
The figures are reported; only the targets below are judged, and a target missed is reported as
UNMET in the report without failing the step. tests/test_beside.py compares the table's
figures for inv_2 (ours and the kit's, tt) with a plain ngspice run of its own (its own deck, PWL
stimulus, waveforms measured and integrated in Python; it shares the extracted netlists, the models
and the gmin with the bench) within the separate-bench tolerances of the Liberty gate, tight enough
to catch a halved or doubled figure and a swapped rise/fall. `--causes` adds, at tt, the delay on
the devices alone and the delay gained by shorting each net's resistors, with each net's
capacitance and port-to-device resistance, for ours and the kit's cells alike.

## Beside-the-kit targets

Ours against the kit cell on the same bench (docs/spec.yaml beside.targets), at each corner:

| target | limit |
|---|---|
| fa_1 worst delay over every arc and edge | at most 1.0 x sky130_fd_sc_hd__fa_1's |
| fa_1 energy per operation from VPWR | at most 1.0 x sky130_fd_sc_hd__fa_1's |
| fa_1 energy per operation, VPWR + inputs | at most 1.0 x sky130_fd_sc_hd__fa_1's |
| fa_1 area | at most 1.25 x sky130_fd_sc_hd__fa_1's 20.02 um2 (LEF SIZE; our row is 1.22 x taller) |

## Block SDC

| item | value |
|---|---|
| clock | virtual clock `vclk`, period 2.0 ns |
| input delay | 0.2 ns |
| output delay | 0.2 ns |
| input transition | 0.12 ns |
| output load | 0.058 pF |
| max transition | 1.5 ns |
| timing derate | 0.95 early, 1.05 late |

## Limits and tolerances

| check | limit |
|---|---|
| Magic DRC `drc(full)` | 0 violations |
| KLayout `sky130A_mr.drc` with feol, beol and offgrid on | 0 violations, and more than 0 rule categories in the report |
| Liberty regeneration | each figure within 1 %; time figures (delays, transitions, max_transition) within 1 % or 0.5 ps, whichever is larger; capacitances, powers, areas, indices within 1 % only; every group, table and index present in both files |
| re-simulated arc | within 5 % or 2 ps, whichever is larger (cell_rise, cell_fall, rise_transition, fall_transition of every arc, worst over its side states, at the bench point and at the table's far point) |
| Liberty input capacitance vs its own ramp-charge bench | within 5 % (rise, fall and their mean) |
| Liberty internal_power vs its own energy bench | within 5 % at the bench point and the table's far point (rise_power, fall_power of every arc) |
| Liberty leakage_power vs its own operating-point bench | within 5 % (each input state and cell_leakage_power); where the bench reads under gmin x vdd^2, the Liberty figure is 0 |
| Liberty timing_sense | equal to the direction the Liberty gate's bench measures, on every arc at both points |
| LEF regeneration | exact on the 5 nm grid |
| LEF signal pin layer | every signal pin has PORT geometry on the rule table's pin_layer (li1) and on no other layer, in the committed and the regenerated LEF |
| post-extraction output level | within 10 % of its rail at the end of each window |
| DC current of a cell with no logic | under 1 nA at either corner |
| tie cell DC test | HI within 10 % of VPWR and LO within 10 % of VGND at both corners, while HI sources and LO sinks 10 uA at once |
| netgen W/L tolerance | 1 % (the kit setup's) |
| not a kit cell | no kit cell equal, or with XOR area under 5 % of the union area on diff, poly, li1, met1, in any of 8 orientations (kit cells whose per-layer areas alone put the ratio at 5 % or more are not XORed) |
| characterisation settling | every output ends each half of a characterisation run within 2 % of vdd of its rail |
| block STA, each corner | worst setup and hold slack at least 0 ns, no max-transition or max-capacitance violation |
| block STA against SPICE, each corner | the worst max path's and each stated path's (blocks/spine/sta_paths.yaml: startpoint and endpoint ports, the pins it passes, and one or more side-input states, each a sense and the level of every other input; a path of several states takes, on each side, the greatest delay over its states per endpoint edge, as a non-unate Liberty arc holds the worst over its states) data path delay (timing derates unset, the other inputs held by set_case_analysis) within 10 % of ngspice on the Magic extraction with resistance and capacitance of the merged block (the other inputs held at the same levels), for the endpoint's rise and fall; where SPICE's two edges differ by more than 10 %, STA's slower edge is SPICE's; a stated path that STA does not report through its stated pins, in order and from the edge its sense gives, fails. The stated paths include paths through xnx2_1's A and B and mux2tg_1's A0, A1, S and SN, each driven by a cell of the block. A stated pin may be a pair of alternatives (`x0/X|x0/XN`, `m0/S|m0/SN`: OpenSTA `-through` either): the paths from xnx2_1 into mux2tg_1's selects pass X to S or XN to SN, and STA's figure is the later arrival over the two, since the mux's output moves once both selects have moved (as ngspice moves both) |
| block LVS against its source | netgen: the Magic extraction of the merged block against blocks/spine/spine.v written as X instances of the cells' schematics (VPB to VPWR, VNB to VGND) must match uniquely with no property error, with equal device counts (the top's devices are the cell instances) and net counts, and equal transistor counts of the flat netlists; taps and fills flattened in the extraction and holding no element |
| CI wall time | 60 minutes |
