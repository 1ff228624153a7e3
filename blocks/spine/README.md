# spine

`spine.v`: the small block routed by `python -m carecomp.flow block` (carecomp/block/flow.py): a
structural netlist of 40 instances (25 `carecomp_sc__inv_2`, 15 `carecomp_sc__buf_4`) in inverter and
buffer chains and fan-outs, 6 inputs and 11 outputs on ports. OpenROAD adds the tap cells (`tapcell`) and
the fill (`filler_placement`); its SDC is written from docs/spec.yaml into BUILD/block/spine.sdc.
