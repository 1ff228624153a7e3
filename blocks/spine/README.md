# spine

`spine.v`: the small block routed by `python -m carecomp.flow block` (carecomp/block/flow.py): a
structural netlist of 51 instances that uses every logic and tie cell of the library, 11 inputs and
14 outputs on ports. OpenROAD adds the tap cells (`tapcell`) and the fill (`filler_placement`, every
fill cell); its SDC is written from docs/spec.yaml into BUILD/block/spine.sdc.

- a0-a5 -> y0-y10: chains and fan-outs of `inv_2` and `buf_4` (the spine's first 40 instances).
- a6, a7 -> `buf_4` -> `xnx2_1` x0; its X and XN drive the select S and SN of `mux2tg_1` m0 (the
  mux assumes SN = !S, which x0's two outputs give). m0's data: A0 = a8 through two `inv_2`, A1 =
  !a9 through one `inv_2`; m0's X through a `buf_4` to y11 = (a6 ^ a7) ? !a9 : a8. Every pin of
  x0 and m0 that drives diffusion is driven by a cell of the block, not by a port.
- a10 -> `buf_4` -> A of `fa_1` f0, whose B and CIN are the LO and HI of `tie_1` t0:
  y12 = SUM = !a10, y13 = COUT = a10.

`sta_paths.yaml` states the paths verdict `spine.sta_spice` checks beside the block's worst path,
each at every corner and endpoint edge (carecomp/block/sta_spice.py, sta_paths.py): through x0's A
and B (both sides of its non-unate arcs) into m0's selects (X to S or XN to SN, the later arrival
of the two branches, since m0's output moves once both have moved), m0's A0 and A1, f0's A to SUM and to COUT, and
one inv_2/buf_4 fan-out branch. Each names its startpoint and endpoint ports, the pins it passes,
its sense, and the level of every other input port, which OpenSTA holds by set_case_analysis and
ngspice by a DC source.

The routed block is checked against this file itself, not only against the netlist OpenROAD writes:
verdict `spine.lvs_source` (carecomp/block/lvs_source.py) compares the Magic extraction of the merged
GDS with `spine.v` written as X instances of the cells' hand-written schematics
(carecomp/block/source.py; BUILD/block/lvs_source/spine.source.spice), VPB and VNB bound to VPWR and
VGND as the PDN connects them. The reader takes only what this file uses: one module, scalar
input/output/wire lists, named `.PIN(net)` connections of the library's logic and tie cells, every
signal pin connected, every net declared and driven once; anything else fails the verdict with the
statement named.
