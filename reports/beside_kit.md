# carecomp beside the kit, on one bench

Made by `python -m carecomp.beside --build BUILD` at commit a5ffc93, 2026-12-17 14:57 UTC.

Each of our cells beside its sky130_fd_sc_hd counterpart. Both are extracted from their GDS by carecomp/tcl/magic_extract.tcl (carecomp.lvs.extract.extract): input capacitance from the pex netlist, every other figure from the rc netlist (carecomp.lvs.extract.FIGURE_NETLIST); the kit's cell from a one-cell copy of the kit GDS written to beside/kit/ in the build folder. Both are simulated on our bench (carecomp.char.bench: the same deck writer, ngspice settings and measurements) at the bench point, 0.12 ns input transition (20-80 %) and 0.058 pF load; leakage at gmin 1e-16 S. Internal energy follows the kit's convention (energy from VPWR over the edge minus C_load vdd^2 / 2); per cycle is rise + fall. Area: LEF SIZE width x height (ours: the committed LEF; the kit's: its LEF).

The columns marked *context* are the kit's own Liberty (its own characterisation, interpolated at the bench point): not simulated here, not the comparison.

## tt (tt models, 25 C, 1.8 V)

### carecomp_sc__buf_4 beside sky130_fd_sc_hd__buf_4: A -> X (buf_4: A -> X)

| figure | carecomp_sc__buf_4 (our bench) | sky130_fd_sc_hd__buf_4 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 11.19 | 7.507 | 1.490 | 7.507 | 11.19 |
| cell_rise (ns) | 0.1711 | 0.2466 | 0.694 | 0.2286 | 0.1776 |
| cell_fall (ns) | 0.1641 | 0.2512 | 0.654 | 0.2272 | 0.1613 |
| rise_transition (ns) | 0.1361 | 0.1933 | 0.704 | 0.1667 | 0.1254 |
| fall_transition (ns) | 0.0753 | 0.09926 | 0.759 | 0.08487 | 0.06605 |
| internal energy, output rise (pJ) | 0.1179 | 0.1171 | 1.007 | 0.1156 | 0.1182 |
| internal energy, output fall (pJ) | -0.05286 | -0.06308 | 0.838 | -0.06362 | -0.05512 |
| internal energy per cycle (pJ) | 0.06501 | 0.054 | 1.204 | - | - |
| input capacitance (pF) | 0.005441 | 0.002549 | 2.134 | 0.0024 | 0.00374 |
| leakage, mean over states (nW) | 1.572 | 0.00728 | 215.868 | 0.004805 | 0.1282 |

### carecomp_sc__inv_2 beside sky130_fd_sc_hd__inv_2: A -> Y (inv_2: A -> Y)

| figure | carecomp_sc__inv_2 (our bench) | sky130_fd_sc_hd__inv_2 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 | 3.754 | 4.795 |
| cell_rise (ns) | 0.2196 | 0.3024 | 0.726 | 0.2468 | 0.183 |
| cell_fall (ns) | 0.1439 | 0.1552 | 0.928 | 0.1471 | 0.1206 |
| rise_transition (ns) | 0.2528 | 0.3439 | 0.735 | 0.2666 | 0.1967 |
| fall_transition (ns) | 0.127 | 0.1409 | 0.902 | 0.1309 | 0.1048 |
| internal energy, output rise (pJ) | 0.1093 | 0.1077 | 1.015 | 0.1058 | 0.1084 |
| internal energy, output fall (pJ) | -0.09724 | -0.09604 | 1.012 | -0.09736 | -0.08952 |
| internal energy per cycle (pJ) | 0.01211 | 0.01169 | 1.036 | - | - |
| input capacitance (pF) | 0.005418 | 0.00466 | 1.163 | 0.004459 | 0.00541 |
| leakage, mean over states (nW) | 0.5238 | 0.002912 | 179.871 | 0.004248 | 0.1479 |

## ss (ss models, 100 C, 1.8 V)

### carecomp_sc__buf_4 beside sky130_fd_sc_hd__buf_4: A -> X (buf_4: A -> X)

| figure | carecomp_sc__buf_4 (our bench) | sky130_fd_sc_hd__buf_4 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 11.19 | 7.507 | 1.490 |
| cell_rise (ns) | 0.1888 | 0.2795 | 0.675 |
| cell_fall (ns) | 0.1834 | 0.2843 | 0.645 |
| rise_transition (ns) | 0.1464 | 0.2125 | 0.689 |
| fall_transition (ns) | 0.09352 | 0.1221 | 0.766 |
| internal energy, output rise (pJ) | 0.1187 | 0.1186 | 1.001 |
| internal energy, output fall (pJ) | -0.05171 | -0.06249 | 0.827 |
| internal energy per cycle (pJ) | 0.06699 | 0.05612 | 1.194 |
| input capacitance (pF) | 0.005486 | 0.002566 | 2.138 |
| leakage, mean over states (nW) | 12.73 | 0.02751 | 462.610 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__inv_2 beside sky130_fd_sc_hd__inv_2: A -> Y (inv_2: A -> Y)

| figure | carecomp_sc__inv_2 (our bench) | sky130_fd_sc_hd__inv_2 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 |
| cell_rise (ns) | 0.2282 | 0.3252 | 0.702 |
| cell_fall (ns) | 0.1712 | 0.187 | 0.916 |
| rise_transition (ns) | 0.2705 | 0.3773 | 0.717 |
| fall_transition (ns) | 0.1611 | 0.1826 | 0.882 |
| internal energy, output rise (pJ) | 0.1099 | 0.1082 | 1.016 |
| internal energy, output fall (pJ) | -0.09702 | -0.09594 | 1.011 |
| internal energy per cycle (pJ) | 0.01291 | 0.01229 | 1.051 |
| input capacitance (pF) | 0.005431 | 0.004675 | 1.162 |
| leakage, mean over states (nW) | 4.243 | 0.01021 | 415.717 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

