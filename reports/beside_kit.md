# carecomp beside the kit

Made by `python -m carecomp.beside` at commit 97bbf0c, 2026-12-17 10:46 UTC.

Read from Liberty at tt, 25 C, 1.80 V; the first input to the first output at 0.12 ns input transition and 0.058 pF load (the bench point). Energies are internal_power (pJ per transition); leakage is cell_leakage_power. The kit's figures are the kit's own characterisation, interpolated inside its table indices.

| cell | library | area_um2 | cell_rise_ns | cell_fall_ns | rise_transition_ns | fall_transition_ns | rise_energy_pj | fall_energy_pj | input_cap_pf | leakage_nw |
|---|---|---|---|---|---|---|---|---|---|---|
| buf_4 | carecomp_sc | 11.19 | 0.1711 | 0.1641 | 0.1361 | 0.0753 | 0.1179 | -0.05286 | 0.005529 | 1.591 |
| buf_4 | sky130_fd_sc_hd | 7.507 | 0.2286 | 0.2272 | 0.1667 | 0.08487 | 0.1156 | -0.06362 | 0.0024 | 0.004805 |
| buf_4 | sky130_fd_sc_hs | 11.19 | 0.1776 | 0.1613 | 0.1254 | 0.06605 | 0.1182 | -0.05512 | 0.00374 | 0.1282 |
| inv_2 | carecomp_sc | 4.795 | 0.2196 | 0.1439 | 0.2528 | 0.127 | 0.1093 | -0.09724 | 0.005751 | 0.5303 |
| inv_2 | sky130_fd_sc_hd | 3.754 | 0.2468 | 0.1471 | 0.2666 | 0.1309 | 0.1058 | -0.09736 | 0.004459 | 0.004248 |
| inv_2 | sky130_fd_sc_hs | 4.795 | 0.183 | 0.1206 | 0.1967 | 0.1048 | 0.1084 | -0.08952 | 0.00541 | 0.1479 |
