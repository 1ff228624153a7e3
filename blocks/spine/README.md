# spine

`spine.v`: the small block routed by `python -m carecomp.flow block` (carecomp/block/flow.py): a
structural netlist of 40 instances (25 `carecomp_sc__inv_2`, 15 `carecomp_sc__buf_4`) in inverter and
buffer chains and fan-outs, 6 inputs and 11 outputs on ports. OpenROAD adds the tap cells (`tapcell`) and
the fill (`filler_placement`); its SDC is written from docs/spec.yaml into BUILD/block/spine.sdc.

The routed block is checked against this file itself, not only against the netlist OpenROAD writes:
verdict `spine.lvs_source` (carecomp/block/lvs_source.py) compares the Magic extraction of the merged
GDS with `spine.v` written as X instances of the cells' hand-written schematics
(carecomp/block/source.py; BUILD/block/lvs_source/spine.source.spice), VPB and VNB bound to VPWR and
VGND as the PDN connects them. The reader takes only what this file uses: one module, scalar
input/output/wire lists, named `.PIN(net)` connections of the library's logic cells, every signal
pin connected and every net declared; anything else fails the verdict with the statement named.
