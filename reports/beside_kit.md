# carecomp beside the kit, on one bench

Made by `python -m carecomp.beside --build BUILD` at commit 2ccd5da, 2026-12-17 17:52 UTC.

Each of our cells beside its sky130_fd_sc_hd counterpart. Both are extracted from their GDS by carecomp/tcl/magic_extract.tcl (carecomp.lvs.extract.extract): input capacitance from the pex netlist, every other figure from the rc netlist (carecomp.lvs.extract.FIGURE_NETLIST); the kit's cell from a one-cell copy of the kit GDS written to beside/kit/ in the build folder. Both are simulated on our bench (carecomp.char.bench: the same deck writer, ngspice settings and measurements, ideal input sources) at the bench point, 0.12 ns input transition (20-80 %) and 0.058 pF load on every output, at every corner; leakage at gmin 1e-16 S. An arc is simulated under every side-input state that sensitises it and each figure is the worst (greatest) over them. Internal energy follows the kit's convention (energy from VPWR over the edge minus C_load vdd^2 / 2); per cycle is rise + fall. Energy per operation (carecomp.beside.operation): the inputs walk through every ordered pair of input vectors once, each held 5 ns, with the bench ramp and load; from VPWR is vdd x the VPWR charge per change, the load's share included; through the inputs is vdd x the charge flowing into the input pins per change (only into the pin: what a CMOS driver takes from its VPWR). Area: LEF SIZE width x height (ours: the committed LEF; the kit's: its LEF).

The columns marked *context* are the kit's own Liberty (its own characterisation, interpolated at the bench point, the greatest over its side-state groups): not simulated here, not the comparison.

## tt (tt models, 25 C, 1.8 V)

### carecomp_sc__inv_2 beside sky130_fd_sc_hd__inv_2, whole cell

| figure | carecomp_sc__inv_2 (our bench) | sky130_fd_sc_hd__inv_2 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 |
| worst delay, every arc and edge (ns) | 0.2196 | 0.3024 | 0.726 |
| Y: rise delay, worst over inputs and side states (ns) | 0.2196 | 0.3024 | 0.726 |
| Y: fall delay, worst over inputs and side states (ns) | 0.1439 | 0.1552 | 0.928 |
| Y: rise transition, worst over inputs and side states (ns) | 0.2528 | 0.3439 | 0.735 |
| Y: fall transition, worst over inputs and side states (ns) | 0.127 | 0.1409 | 0.902 |
| energy per operation from VPWR (pJ) | 0.1 | 0.0998 | 1.002 |
| energy per operation through the inputs (pJ) | 0.009355 | 0.008117 | 1.152 |
| energy per operation, VPWR + inputs (pJ) | 0.1094 | 0.1079 | 1.013 |
| input capacitance of A (pF) | 0.005449 | 0.004698 | 1.160 |
| leakage, mean over states (nW) | 0.5238 | 0.002912 | 179.871 |

Worst arc: ours A -> Y rise; hd A -> Y rise. Energy per operation: 2 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__buf_4 beside sky130_fd_sc_hd__buf_4, whole cell

| figure | carecomp_sc__buf_4 (our bench) | sky130_fd_sc_hd__buf_4 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 11.19 | 7.507 | 1.490 |
| worst delay, every arc and edge (ns) | 0.1711 | 0.2512 | 0.681 |
| X: rise delay, worst over inputs and side states (ns) | 0.1711 | 0.2466 | 0.694 |
| X: fall delay, worst over inputs and side states (ns) | 0.1641 | 0.2512 | 0.654 |
| X: rise transition, worst over inputs and side states (ns) | 0.1361 | 0.1933 | 0.704 |
| X: fall transition, worst over inputs and side states (ns) | 0.0753 | 0.09926 | 0.759 |
| energy per operation from VPWR (pJ) | 0.1265 | 0.121 | 1.045 |
| energy per operation through the inputs (pJ) | 0.00902 | 0.004071 | 2.216 |
| energy per operation, VPWR + inputs (pJ) | 0.1355 | 0.125 | 1.084 |
| input capacitance of A (pF) | 0.00552 | 0.002578 | 2.141 |
| leakage, mean over states (nW) | 1.572 | 0.00728 | 215.868 |

Worst arc: ours A -> X rise; hd A -> X fall. Energy per operation: 2 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1, whole cell

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| worst delay, every arc and edge (ns) | 0.6929 | 1.157 | 0.599 |
| X: rise delay, worst over inputs and side states (ns) | 0.2354 | 1.157 | 0.204 |
| X: fall delay, worst over inputs and side states (ns) | 0.6929 | 0.4123 | 1.681 |
| X: rise transition, worst over inputs and side states (ns) | 0.2213 | 1.47 | 0.151 |
| X: fall transition, worst over inputs and side states (ns) | 1.477 | 0.4836 | 3.054 |
| energy per operation from VPWR (pJ) | 0.072 | 0.07221 | 0.997 |
| energy per operation through the inputs (pJ) | 0.1432 | 0.01112 | 12.878 |
| energy per operation, VPWR + inputs (pJ) | 0.2152 | 0.08334 | 2.583 |
| input capacitance of A (pF) | 0.029 | 0.00442 | 6.561 |
| input capacitance of B (pF) | 0.029 | 0.00436 | 6.652 |
| leakage, mean over states (nW) | 0.6861 | 0.002411 | 284.598 |

carecomp_sc__xnx2_1: A, B drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
carecomp_sc__xnx2_1 also drives XN (with the bench load) in every figure of the whole cell; sky130_fd_sc_hd__xor2_1 drives only X.
Worst arc: ours A -> X fall; hd B -> X rise. Energy per operation: 12 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xnor2_1, whole cell

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| worst delay, every arc and edge (ns) | 1.329 | 1.064 | 1.248 |
| XN: rise delay, worst over inputs and side states (ns) | 1.329 | 1.064 | 1.248 |
| XN: fall delay, worst over inputs and side states (ns) | 0.1566 | 0.49 | 0.320 |
| XN: rise transition, worst over inputs and side states (ns) | 0.975 | 1.354 | 0.720 |
| XN: fall transition, worst over inputs and side states (ns) | 0.1372 | 0.5065 | 0.271 |
| energy per operation from VPWR (pJ) | 0.072 | 0.07179 | 1.003 |
| energy per operation through the inputs (pJ) | 0.1432 | 0.01151 | 12.445 |
| energy per operation, VPWR + inputs (pJ) | 0.2152 | 0.0833 | 2.584 |
| input capacitance of A (pF) | 0.029 | 0.004488 | 6.461 |
| input capacitance of B (pF) | 0.029 | 0.004601 | 6.304 |
| leakage, mean over states (nW) | 0.6861 | 0.003608 | 190.155 |

carecomp_sc__xnx2_1: A, B drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
carecomp_sc__xnx2_1 also drives X (with the bench load) in every figure of the whole cell; sky130_fd_sc_hd__xnor2_1 drives only Y.
Worst arc: ours A -> XN rise; hd A -> XN rise. Energy per operation: 12 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1, whole cell

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 |
| worst delay, every arc and edge (ns) | 0.2943 | 0.6887 | 0.427 |
| X: rise delay, worst over inputs and side states (ns) | 0.2943 | 0.6887 | 0.427 |
| X: fall delay, worst over inputs and side states (ns) | 0.2528 | 0.6104 | 0.414 |
| X: rise transition, worst over inputs and side states (ns) | 0.548 | 0.672 | 0.815 |
| X: fall transition, worst over inputs and side states (ns) | 0.3311 | 0.3197 | 1.036 |
| energy per operation from VPWR (pJ) | -5.654e-06 | 0.06286 | -0.000 |
| energy per operation through the inputs (pJ) | 0.06818 | 0.008811 | 7.738 |
| energy per operation, VPWR + inputs (pJ) | 0.06818 | 0.07167 | 0.951 |
| input capacitance of A0 (pF) | 0.06248 | 0.0018 | 34.710 |
| input capacitance of A1 (pF) | 0.06254 | 0.002189 | 28.568 |
| input capacitance of S (pF) | 0.002558 | 0.004111 | 0.622 |
| leakage, mean over states (nW) | 0.002408 | 0.006626 | 0.363 |

carecomp_sc__mux2tg_1__ideal: carecomp_sc__mux2tg_1 with SN = !S from an ideal source (VPWR - S, on the same ramp); its charge counted as input energy.
sky130_fd_sc_hd__mux2_1 makes its own !S (a select inverter inside the cell); ours takes SN from outside, so it stands here with SN driven inside a wrapper.
carecomp_sc__mux2tg_1__ideal: A0, A1, S drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
Worst arc: ours S -> X rise; hd S -> X rise. Energy per operation: 56 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1, whole cell

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 |
| worst delay, every arc and edge (ns) | 0.3074 | 0.6887 | 0.446 |
| X: rise delay, worst over inputs and side states (ns) | 0.3074 | 0.6887 | 0.446 |
| X: fall delay, worst over inputs and side states (ns) | 0.2522 | 0.6104 | 0.413 |
| X: rise transition, worst over inputs and side states (ns) | 0.5472 | 0.672 | 0.814 |
| X: fall transition, worst over inputs and side states (ns) | 0.331 | 0.3197 | 1.035 |
| energy per operation from VPWR (pJ) | 0.004962 | 0.06286 | 0.079 |
| energy per operation through the inputs (pJ) | 0.07206 | 0.008811 | 8.179 |
| energy per operation, VPWR + inputs (pJ) | 0.07703 | 0.07167 | 1.075 |
| input capacitance of A0 (pF) | 0.06248 | 0.0018 | 34.710 |
| input capacitance of A1 (pF) | 0.06254 | 0.002189 | 28.568 |
| input capacitance of S (pF) | 0.008007 | 0.004111 | 1.948 |
| leakage, mean over states (nW) | 0.5262 | 0.006626 | 79.427 |

carecomp_sc__mux2tg_1__inv_2: carecomp_sc__mux2tg_1 with SN = !S from carecomp_sc__inv_2 (R+C and C-only extractions as the cell's), its area added.
sky130_fd_sc_hd__mux2_1 makes its own !S (a select inverter inside the cell); ours takes SN from outside, so it stands here with SN driven inside a wrapper.
carecomp_sc__mux2tg_1__inv_2: A0, A1, S drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
Worst arc: ours S -> X rise; hd S -> X rise. Energy per operation: 56 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1, whole cell

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| worst delay, every arc and edge (ns) | 0.8052 | 1.059 | 0.761 |
| COUT: rise delay, worst over inputs and side states (ns) | 0.5488 | 0.6821 | 0.805 |
| COUT: fall delay, worst over inputs and side states (ns) | 0.6469 | 0.737 | 0.878 |
| COUT: rise transition, worst over inputs and side states (ns) | 0.5937 | 0.7307 | 0.813 |
| COUT: fall transition, worst over inputs and side states (ns) | 0.3847 | 0.3495 | 1.101 |
| SUM: rise delay, worst over inputs and side states (ns) | 0.8052 | 1.059 | 0.761 |
| SUM: fall delay, worst over inputs and side states (ns) | 0.7074 | 0.8038 | 0.880 |
| SUM: rise transition, worst over inputs and side states (ns) | 0.5945 | 0.7299 | 0.815 |
| SUM: fall transition, worst over inputs and side states (ns) | 0.3815 | 0.3431 | 1.112 |
| energy per operation from VPWR (pJ) | 0.1238 | 0.125 | 0.990 |
| energy per operation through the inputs (pJ) | 0.01954 | 0.0241 | 0.811 |
| energy per operation, VPWR + inputs (pJ) | 0.1434 | 0.1491 | 0.961 |
| input capacitance of A (pF) | 0.006082 | 0.007567 | 0.804 |
| input capacitance of B (pF) | 0.006278 | 0.006448 | 0.974 |
| input capacitance of CIN (pF) | 0.004556 | 0.005063 | 0.900 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 |

Worst arc: ours A -> SUM rise; hd A -> SUM rise. Energy per operation: 56 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__tie_1 beside sky130_fd_sc_hd__conb_1: DC levels

| figure | carecomp_sc__tie_1 (our bench) | sky130_fd_sc_hd__conb_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 |
| HI level at the load current (V) | 1.748 | 1.797 | 0.973 |
| LO level at the load current (V) | 0.02339 | 0.003396 | 6.887 |
| HI below VPWR (mV) | 52.15 | 3.381 | 15.425 |
| LO above VGND (mV) | 23.39 | 3.396 | 6.887 |
| leakage, no load (nW) | -2.654e-08 | 6.557e-08 | -0.405 |

HI sources and LO sinks 10 uA (docs/spec.yaml tolerances.tie_load_current_a), both at once, from the R+C extraction; leakage from an .op with no load.

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1, together

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 17.52 | 1.186 |
| worst delay, every arc and edge (ns) | 1.329 | 1.157 | 1.149 |
| X: rise delay, worst over inputs and side states (ns) | 0.2354 | 1.157 | 0.204 |
| X: fall delay, worst over inputs and side states (ns) | 0.6929 | 0.4123 | 1.681 |
| X: rise transition, worst over inputs and side states (ns) | 0.2213 | 1.47 | 0.151 |
| X: fall transition, worst over inputs and side states (ns) | 1.477 | 0.4836 | 3.054 |
| XN: rise delay, worst over inputs and side states (ns) | 1.329 | 1.064 | 1.248 |
| XN: fall delay, worst over inputs and side states (ns) | 0.1566 | 0.49 | 0.320 |
| XN: rise transition, worst over inputs and side states (ns) | 0.975 | 1.354 | 0.720 |
| XN: fall transition, worst over inputs and side states (ns) | 0.1372 | 0.5065 | 0.271 |
| energy per operation from VPWR (pJ) | 0.072 | 0.144 | 0.500 |
| energy per operation through the inputs (pJ) | 0.1432 | 0.02263 | 6.329 |
| energy per operation, VPWR + inputs (pJ) | 0.2152 | 0.1666 | 1.292 |
| input capacitance of A (pF) | 0.029 | 0.008908 | 3.255 |
| input capacitance of B (pF) | 0.029 | 0.00896 | 3.237 |
| leakage, mean over states (nW) | 0.6861 | 0.006019 | 113.991 |

The kit cells side by side, driven by the same inputs: areas, energies, input capacitances and leakages added; the worst delay is the worse of the two.
Worst arc: ours A -> XN rise; hd B -> X rise. Energy per operation: 12 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__inv_2 beside sky130_fd_sc_hd__inv_2: A -> Y (inv_2: A -> Y)

| figure | carecomp_sc__inv_2 (our bench) | sky130_fd_sc_hd__inv_2 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 | 3.754 | 4.795 |
| cell_rise (ns) | 0.2196 | 0.3024 | 0.726 | 0.2468 | 0.183 |
| cell_fall (ns) | 0.1439 | 0.1552 | 0.928 | 0.1471 | 0.1206 |
| rise_transition (ns) | 0.2528 | 0.3439 | 0.735 | 0.2666 | 0.1967 |
| fall_transition (ns) | 0.127 | 0.1409 | 0.902 | 0.1309 | 0.1048 |
| internal energy, output rise (pJ) | 0.1094 | 0.1078 | 1.015 | 0.1058 | 0.1084 |
| internal energy, output fall (pJ) | -0.09724 | -0.09604 | 1.012 | -0.09736 | -0.08952 |
| internal energy per cycle (pJ) | 0.01213 | 0.01171 | 1.036 | - | - |
| input capacitance (pF) | 0.005449 | 0.004698 | 1.160 | 0.004459 | 0.00541 |
| leakage, mean over states (nW) | 0.5238 | 0.002912 | 179.871 | 0.004248 | 0.1479 |

### carecomp_sc__buf_4 beside sky130_fd_sc_hd__buf_4: A -> X (buf_4: A -> X)

| figure | carecomp_sc__buf_4 (our bench) | sky130_fd_sc_hd__buf_4 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 11.19 | 7.507 | 1.490 | 7.507 | 11.19 |
| cell_rise (ns) | 0.1711 | 0.2466 | 0.694 | 0.2286 | 0.1776 |
| cell_fall (ns) | 0.1641 | 0.2512 | 0.654 | 0.2272 | 0.1613 |
| rise_transition (ns) | 0.1361 | 0.1933 | 0.704 | 0.1667 | 0.1254 |
| fall_transition (ns) | 0.0753 | 0.09926 | 0.759 | 0.08487 | 0.06605 |
| internal energy, output rise (pJ) | 0.1179 | 0.1171 | 1.007 | 0.1156 | 0.1182 |
| internal energy, output fall (pJ) | -0.05284 | -0.06306 | 0.838 | -0.06362 | -0.05512 |
| internal energy per cycle (pJ) | 0.06504 | 0.05402 | 1.204 | - | - |
| input capacitance (pF) | 0.00552 | 0.002578 | 2.141 | 0.0024 | 0.00374 |
| leakage, mean over states (nW) | 1.572 | 0.00728 | 215.868 | 0.004805 | 0.1282 |

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1: A -> X (xor2_1: A -> X)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 | 8.758 | 12.79 |
| cell_rise (ns) | 0.2354 | 1.151 | 0.205 | 0.9154 | 0.7121 |
| cell_fall (ns) | 0.6929 | 0.4123 | 1.681 | 0.3711 | 0.2882 |
| rise_transition (ns) | 0.2191 | 1.47 | 0.149 | 1.132 | 0.9163 |
| fall_transition (ns) | 1.475 | 0.4836 | 3.050 | 0.3921 | 0.3052 |
| internal energy, output rise (pJ) | -0.05333 | 0.1133 | -0.471 | 0.1114 | 0.1221 |
| internal energy, output fall (pJ) | 0.1618 | -0.07327 | -2.208 | -0.0953 | -0.06823 |
| internal energy per cycle (pJ) | 0.1085 | 0.04 | 2.712 | - | - |
| input capacitance (pF) | 0.03713 | 0.00442 | 8.401 | 0.004377 | 0.00521 |
| leakage, mean over states (nW) | 0.6861 | 0.002411 | 284.598 | 0.004278 | 0.07686 |

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1: B -> X (xor2_1: B -> X)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 | 8.758 | 12.79 |
| cell_rise (ns) | 0.2342 | 1.157 | 0.202 | 0.8991 | 0.6972 |
| cell_fall (ns) | 0.6899 | 0.4109 | 1.679 | 0.3522 | 0.2815 |
| rise_transition (ns) | 0.2213 | 1.469 | 0.151 | 1.131 | 0.9166 |
| fall_transition (ns) | 1.477 | 0.4836 | 3.054 | 0.3913 | 0.3053 |
| internal energy, output rise (pJ) | -0.05537 | 0.1089 | -0.508 | 0.1084 | 0.1137 |
| internal energy, output fall (pJ) | 0.1617 | -0.07516 | -2.152 | -0.09357 | -0.07208 |
| internal energy per cycle (pJ) | 0.1064 | 0.03378 | 3.149 | - | - |
| input capacitance (pF) | 0.03716 | 0.00436 | 8.524 | 0.004339 | 0.00473 |
| leakage, mean over states (nW) | 0.6861 | 0.002411 | 284.598 | 0.004278 | 0.07686 |

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xnor2_1: A -> XN (xnor2_1: A -> Y)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 | 8.758 | 11.19 |
| cell_rise (ns) | 1.329 | 1.064 | 1.248 | 0.9959 | 0.6794 |
| cell_fall (ns) | 0.1566 | 0.4861 | 0.322 | 0.4435 | 0.3455 |
| rise_transition (ns) | 0.9737 | 1.354 | 0.719 | 1.237 | 0.8697 |
| fall_transition (ns) | 0.1338 | 0.5065 | 0.264 | 0.4439 | 0.3598 |
| internal energy, output rise (pJ) | 0.1618 | 0.1097 | 1.475 | 0.09663 | 0.1157 |
| internal energy, output fall (pJ) | -0.05333 | -0.07176 | 0.743 | -0.07125 | -0.07032 |
| internal energy per cycle (pJ) | 0.1085 | 0.03796 | 2.858 | - | - |
| input capacitance (pF) | 0.03713 | 0.004488 | 8.273 | 0.004508 | 0.00507 |
| leakage, mean over states (nW) | 0.6861 | 0.003608 | 190.155 | 0.002065 | 0.07004 |

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xnor2_1: B -> XN (xnor2_1: B -> Y)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 | 8.758 | 11.19 |
| cell_rise (ns) | 1.327 | 1.05 | 1.263 | 0.9785 | 0.6675 |
| cell_fall (ns) | 0.1517 | 0.49 | 0.310 | 0.4491 | 0.3631 |
| rise_transition (ns) | 0.975 | 1.354 | 0.720 | 1.24 | 0.8694 |
| fall_transition (ns) | 0.1372 | 0.5065 | 0.271 | 0.4442 | 0.3599 |
| internal energy, output rise (pJ) | 0.1617 | 0.1082 | 1.495 | 0.0978 | 0.1095 |
| internal energy, output fall (pJ) | -0.05537 | -0.07598 | 0.729 | -0.07394 | -0.07295 |
| internal energy per cycle (pJ) | 0.1064 | 0.03221 | 3.302 | - | - |
| input capacitance (pF) | 0.03716 | 0.004601 | 8.078 | 0.004562 | 0.00469 |
| leakage, mean over states (nW) | 0.6861 | 0.003608 | 190.155 | 0.002065 | 0.07004 |

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1: A0 -> X (mux2_1: A0 -> X)

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 | 11.26 | 14.39 |
| cell_rise (ns) | 0.2429 | 0.6022 | 0.403 | 0.4783 | 0.3779 |
| cell_fall (ns) | 0.2038 | 0.5779 | 0.353 | 0.5416 | 0.3436 |
| rise_transition (ns) | 0.548 | 0.672 | 0.815 | 0.509 | 0.4286 |
| fall_transition (ns) | 0.2757 | 0.3181 | 0.867 | 0.287 | 0.2252 |
| internal energy, output rise (pJ) | -0.09877 | 0.1028 | -0.961 | 0.1021 | 0.1041 |
| internal energy, output fall (pJ) | -0.08914 | -0.0785 | 1.136 | -0.08111 | -0.06781 |
| internal energy per cycle (pJ) | -0.1879 | 0.02428 | -7.740 | - | - |
| input capacitance (pF) | 0.06248 | 0.0018 | 34.710 | 0.001558 | 0.00306 |
| leakage, mean over states (nW) | 0.002408 | 0.006626 | 0.363 | 0.004028 | 0.08582 |

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1: A1 -> X (mux2_1: A1 -> X)

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 | 11.26 | 14.39 |
| cell_rise (ns) | 0.2381 | 0.601 | 0.396 | 0.4806 | 0.383 |
| cell_fall (ns) | 0.2274 | 0.583 | 0.390 | 0.5525 | 0.3347 |
| rise_transition (ns) | 0.5148 | 0.672 | 0.766 | 0.5103 | 0.4287 |
| fall_transition (ns) | 0.3311 | 0.3197 | 1.036 | 0.2869 | 0.2242 |
| internal energy, output rise (pJ) | -0.09803 | 0.1024 | -0.957 | 0.1026 | 0.1032 |
| internal energy, output fall (pJ) | -0.08988 | -0.07837 | 1.147 | -0.0815 | -0.06841 |
| internal energy per cycle (pJ) | -0.1879 | 0.02405 | -7.814 | - | - |
| input capacitance (pF) | 0.06254 | 0.002189 | 28.568 | 0.001884 | 0.00271 |
| leakage, mean over states (nW) | 0.002408 | 0.006626 | 0.363 | 0.004028 | 0.08582 |

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1: S -> X (mux2_1: S -> X)

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 | 11.26 | 14.39 |
| cell_rise (ns) | 0.2943 | 0.6887 | 0.427 | 0.5608 | 0.4372 |
| cell_fall (ns) | 0.2528 | 0.6104 | 0.414 | 0.5682 | 0.367 |
| rise_transition (ns) | 0.5382 | 0.672 | 0.801 | 0.5106 | 0.4294 |
| fall_transition (ns) | 0.3301 | 0.3094 | 1.067 | 0.2879 | 0.2167 |
| internal energy, output rise (pJ) | -0.09648 | 0.1142 | -0.845 | 0.1028 | 0.1263 |
| internal energy, output fall (pJ) | -0.09142 | -0.06987 | 1.309 | -0.0792 | -0.0481 |
| internal energy per cycle (pJ) | -0.1879 | 0.04436 | -4.236 | - | - |
| input capacitance (pF) | 0.002558 | 0.004111 | 0.622 | 0.003402 | 0.00514 |
| leakage, mean over states (nW) | 0.002408 | 0.006626 | 0.363 | 0.004028 | 0.08582 |

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1: A0 -> X (mux2_1: A0 -> X)

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 | 11.26 | 14.39 |
| cell_rise (ns) | 0.2413 | 0.6022 | 0.401 | 0.4783 | 0.3779 |
| cell_fall (ns) | 0.205 | 0.5779 | 0.355 | 0.5416 | 0.3436 |
| rise_transition (ns) | 0.5472 | 0.672 | 0.814 | 0.509 | 0.4286 |
| fall_transition (ns) | 0.2765 | 0.3181 | 0.869 | 0.287 | 0.2252 |
| internal energy, output rise (pJ) | -0.1013 | 0.1028 | -0.986 | 0.1021 | 0.1041 |
| internal energy, output fall (pJ) | -0.08656 | -0.0785 | 1.103 | -0.08111 | -0.06781 |
| internal energy per cycle (pJ) | -0.1879 | 0.02428 | -7.739 | - | - |
| input capacitance (pF) | 0.06248 | 0.0018 | 34.709 | 0.001558 | 0.00306 |
| leakage, mean over states (nW) | 0.5262 | 0.006626 | 79.427 | 0.004028 | 0.08582 |

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1: A1 -> X (mux2_1: A1 -> X)

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 | 11.26 | 14.39 |
| cell_rise (ns) | 0.2385 | 0.601 | 0.397 | 0.4806 | 0.383 |
| cell_fall (ns) | 0.2271 | 0.583 | 0.389 | 0.5525 | 0.3347 |
| rise_transition (ns) | 0.5152 | 0.672 | 0.767 | 0.5103 | 0.4287 |
| fall_transition (ns) | 0.331 | 0.3197 | 1.035 | 0.2869 | 0.2242 |
| internal energy, output rise (pJ) | -0.09802 | 0.1024 | -0.957 | 0.1026 | 0.1032 |
| internal energy, output fall (pJ) | -0.08988 | -0.07837 | 1.147 | -0.0815 | -0.06841 |
| internal energy per cycle (pJ) | -0.1879 | 0.02405 | -7.814 | - | - |
| input capacitance (pF) | 0.06254 | 0.002189 | 28.568 | 0.001884 | 0.00271 |
| leakage, mean over states (nW) | 0.5262 | 0.006626 | 79.427 | 0.004028 | 0.08582 |

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1: S -> X (mux2_1: S -> X)

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 | 11.26 | 14.39 |
| cell_rise (ns) | 0.3074 | 0.6887 | 0.446 | 0.5608 | 0.4372 |
| cell_fall (ns) | 0.2522 | 0.6104 | 0.413 | 0.5682 | 0.367 |
| rise_transition (ns) | 0.5373 | 0.672 | 0.800 | 0.5106 | 0.4294 |
| fall_transition (ns) | 0.33 | 0.3094 | 1.066 | 0.2879 | 0.2167 |
| internal energy, output rise (pJ) | -0.07624 | 0.1142 | -0.667 | 0.1028 | 0.1263 |
| internal energy, output fall (pJ) | -0.06671 | -0.06987 | 0.955 | -0.0792 | -0.0481 |
| internal energy per cycle (pJ) | -0.1429 | 0.04436 | -3.222 | - | - |
| input capacitance (pF) | 0.008007 | 0.004111 | 1.948 | 0.003402 | 0.00514 |
| leakage, mean over states (nW) | 0.5262 | 0.006626 | 79.427 | 0.004028 | 0.08582 |

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: A -> COUT (fa_1: A -> COUT)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 | 20.02 | 28.77 |
| cell_rise (ns) | 0.5484 | 0.676 | 0.811 | 0.5557 | 0.3515 |
| cell_fall (ns) | 0.6469 | 0.7358 | 0.879 | 0.7006 | 0.4324 |
| rise_transition (ns) | 0.5937 | 0.7306 | 0.813 | 0.5644 | 0.3542 |
| fall_transition (ns) | 0.3752 | 0.3367 | 1.114 | 0.3064 | 0.2291 |
| internal energy, output rise (pJ) | 0.1121 | 0.112 | 1.001 | 0.08234 | 0.1143 |
| internal energy, output fall (pJ) | 0.1284 | 0.131 | 0.980 | -0.03786 | 0.1206 |
| internal energy per cycle (pJ) | 0.2405 | 0.243 | 0.990 | - | - |
| input capacitance (pF) | 0.006082 | 0.007567 | 0.804 | 0.006729 | 0.01018 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 | 0.007299 | 0.273 |

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: B -> COUT (fa_1: B -> COUT)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 | 20.02 | 28.77 |
| cell_rise (ns) | 0.5488 | 0.6821 | 0.805 | 0.5568 | 0.3657 |
| cell_fall (ns) | 0.6459 | 0.737 | 0.876 | 0.6749 | 0.4377 |
| rise_transition (ns) | 0.5937 | 0.7307 | 0.813 | 0.5651 | 0.3547 |
| fall_transition (ns) | 0.3845 | 0.349 | 1.102 | 0.3059 | 0.2371 |
| internal energy, output rise (pJ) | 0.1082 | 0.1122 | 0.964 | 0.08263 | 0.119 |
| internal energy, output fall (pJ) | 0.1286 | 0.131 | 0.982 | -0.03857 | 0.1212 |
| internal energy per cycle (pJ) | 0.2368 | 0.2432 | 0.974 | - | - |
| input capacitance (pF) | 0.006278 | 0.006448 | 0.974 | 0.006026 | 0.00993 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 | 0.007299 | 0.273 |

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: CIN -> COUT (fa_1: CIN -> COUT)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 | 20.02 | 28.77 |
| cell_rise (ns) | 0.5434 | 0.6804 | 0.799 | 0.5544 | 0.3511 |
| cell_fall (ns) | 0.622 | 0.7002 | 0.888 | 0.6518 | 0.401 |
| rise_transition (ns) | 0.5937 | 0.7306 | 0.813 | 0.5637 | 0.3545 |
| fall_transition (ns) | 0.3847 | 0.3495 | 1.101 | 0.3059 | 0.2381 |
| internal energy, output rise (pJ) | 0.1147 | 0.1153 | 0.995 | 0.08509 | 0.1202 |
| internal energy, output fall (pJ) | 0.1257 | 0.1283 | 0.980 | -0.03999 | 0.1143 |
| internal energy per cycle (pJ) | 0.2404 | 0.2436 | 0.987 | - | - |
| input capacitance (pF) | 0.004556 | 0.005063 | 0.900 | 0.004523 | 0.0078 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 | 0.007299 | 0.273 |

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: A -> SUM (fa_1: A -> SUM)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 | 20.02 | 28.77 |
| cell_rise (ns) | 0.8052 | 1.059 | 0.761 | 0.9271 | 0.5618 |
| cell_fall (ns) | 0.6927 | 0.8038 | 0.862 | 0.7591 | 0.4274 |
| rise_transition (ns) | 0.5945 | 0.7295 | 0.815 | 0.5686 | 0.4109 |
| fall_transition (ns) | 0.3812 | 0.3431 | 1.111 | 0.3152 | 0.2219 |
| internal energy, output rise (pJ) | 0.1284 | 0.131 | 0.980 | 0.1002 | 0.147 |
| internal energy, output fall (pJ) | 0.1121 | 0.112 | 1.001 | -0.05499 | 0.1449 |
| internal energy per cycle (pJ) | 0.2405 | 0.243 | 0.990 | - | - |
| input capacitance (pF) | 0.006082 | 0.007567 | 0.804 | 0.006729 | 0.01018 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 | 0.007299 | 0.273 |

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: B -> SUM (fa_1: B -> SUM)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 | 20.02 | 28.77 |
| cell_rise (ns) | 0.8047 | 1.058 | 0.760 | 0.8976 | 0.5651 |
| cell_fall (ns) | 0.7074 | 0.7863 | 0.900 | 0.7417 | 0.4318 |
| rise_transition (ns) | 0.594 | 0.7299 | 0.814 | 0.5682 | 0.412 |
| fall_transition (ns) | 0.3815 | 0.3431 | 1.112 | 0.316 | 0.2224 |
| internal energy, output rise (pJ) | 0.1286 | 0.131 | 0.982 | 0.09927 | 0.1475 |
| internal energy, output fall (pJ) | 0.1082 | 0.1122 | 0.964 | -0.0548 | 0.1496 |
| internal energy per cycle (pJ) | 0.2368 | 0.2432 | 0.974 | - | - |
| input capacitance (pF) | 0.006278 | 0.006448 | 0.974 | 0.006026 | 0.00993 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 | 0.007299 | 0.273 |

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: CIN -> SUM (fa_1: CIN -> SUM)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd | context: sky130_fd_sc_hd Liberty | context: sky130_fd_sc_hs Liberty |
|---|---|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 | 20.02 | 28.77 |
| cell_rise (ns) | 0.7735 | 1.02 | 0.759 | 0.8747 | 0.5346 |
| cell_fall (ns) | 0.6831 | 0.7769 | 0.879 | 0.7156 | 0.4127 |
| rise_transition (ns) | 0.5939 | 0.7298 | 0.814 | 0.5691 | 0.4109 |
| fall_transition (ns) | 0.3814 | 0.3429 | 1.113 | 0.3151 | 0.2213 |
| internal energy, output rise (pJ) | 0.1257 | 0.1283 | 0.980 | 0.09729 | 0.1407 |
| internal energy, output fall (pJ) | 0.1147 | 0.1153 | 0.995 | -0.05242 | 0.1508 |
| internal energy per cycle (pJ) | 0.2404 | 0.2436 | 0.987 | - | - |
| input capacitance (pF) | 0.004556 | 0.005063 | 0.900 | 0.004523 | 0.0078 |
| leakage, mean over states (nW) | 0.5426 | 0.00871 | 62.287 | 0.007299 | 0.273 |

## ss (ss models, 100 C, 1.8 V)

### carecomp_sc__inv_2 beside sky130_fd_sc_hd__inv_2, whole cell

| figure | carecomp_sc__inv_2 (our bench) | sky130_fd_sc_hd__inv_2 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 |
| worst delay, every arc and edge (ns) | 0.2282 | 0.3252 | 0.702 |
| Y: rise delay, worst over inputs and side states (ns) | 0.2282 | 0.3252 | 0.702 |
| Y: fall delay, worst over inputs and side states (ns) | 0.1712 | 0.187 | 0.916 |
| Y: rise transition, worst over inputs and side states (ns) | 0.2705 | 0.3773 | 0.717 |
| Y: fall transition, worst over inputs and side states (ns) | 0.1611 | 0.1826 | 0.882 |
| energy per operation from VPWR (pJ) | 0.1004 | 0.1001 | 1.003 |
| energy per operation through the inputs (pJ) | 0.009355 | 0.008133 | 1.150 |
| energy per operation, VPWR + inputs (pJ) | 0.1098 | 0.1082 | 1.014 |
| input capacitance of A (pF) | 0.005465 | 0.004711 | 1.160 |
| leakage, mean over states (nW) | 4.243 | 0.01021 | 415.717 |

Worst arc: ours A -> Y rise; hd A -> Y rise. Energy per operation: 2 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__buf_4 beside sky130_fd_sc_hd__buf_4, whole cell

| figure | carecomp_sc__buf_4 (our bench) | sky130_fd_sc_hd__buf_4 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 11.19 | 7.507 | 1.490 |
| worst delay, every arc and edge (ns) | 0.1888 | 0.2843 | 0.664 |
| X: rise delay, worst over inputs and side states (ns) | 0.1888 | 0.2795 | 0.675 |
| X: fall delay, worst over inputs and side states (ns) | 0.1834 | 0.2843 | 0.645 |
| X: rise transition, worst over inputs and side states (ns) | 0.1464 | 0.2125 | 0.689 |
| X: fall transition, worst over inputs and side states (ns) | 0.09352 | 0.1221 | 0.766 |
| energy per operation from VPWR (pJ) | 0.1275 | 0.122 | 1.045 |
| energy per operation through the inputs (pJ) | 0.009088 | 0.0041 | 2.217 |
| energy per operation, VPWR + inputs (pJ) | 0.1366 | 0.1261 | 1.083 |
| input capacitance of A (pF) | 0.005536 | 0.002585 | 2.142 |
| leakage, mean over states (nW) | 12.73 | 0.02751 | 462.610 |

Worst arc: ours A -> X rise; hd A -> X fall. Energy per operation: 2 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1, whole cell

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| worst delay, every arc and edge (ns) | 0.857 | 1.278 | 0.671 |
| X: rise delay, worst over inputs and side states (ns) | 0.2506 | 1.278 | 0.196 |
| X: fall delay, worst over inputs and side states (ns) | 0.857 | 0.544 | 1.576 |
| X: rise transition, worst over inputs and side states (ns) | 0.2442 | 1.629 | 0.150 |
| X: fall transition, worst over inputs and side states (ns) | 1.277 | 0.6609 | 1.933 |
| energy per operation from VPWR (pJ) | 0.072 | 0.07262 | 0.991 |
| energy per operation through the inputs (pJ) | 0.1454 | 0.01118 | 13.003 |
| energy per operation, VPWR + inputs (pJ) | 0.2174 | 0.0838 | 2.594 |
| input capacitance of A (pF) | 0.03044 | 0.004445 | 6.847 |
| input capacitance of B (pF) | 0.03044 | 0.004391 | 6.932 |
| leakage, mean over states (nW) | 5.587 | 0.01957 | 285.442 |

carecomp_sc__xnx2_1: A, B drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
carecomp_sc__xnx2_1 also drives XN (with the bench load) in every figure of the whole cell; sky130_fd_sc_hd__xor2_1 drives only X.
Worst arc: ours A -> X fall; hd A -> X rise. Energy per operation: 12 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xnor2_1, whole cell

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| worst delay, every arc and edge (ns) | 1.116 | 1.182 | 0.945 |
| XN: rise delay, worst over inputs and side states (ns) | 1.116 | 1.182 | 0.945 |
| XN: fall delay, worst over inputs and side states (ns) | 0.1852 | 0.6183 | 0.299 |
| XN: rise transition, worst over inputs and side states (ns) | 1.13 | 1.515 | 0.745 |
| XN: fall transition, worst over inputs and side states (ns) | 0.1701 | 0.68 | 0.250 |
| energy per operation from VPWR (pJ) | 0.072 | 0.07211 | 0.999 |
| energy per operation through the inputs (pJ) | 0.1454 | 0.01157 | 12.565 |
| energy per operation, VPWR + inputs (pJ) | 0.2174 | 0.08368 | 2.598 |
| input capacitance of A (pF) | 0.03044 | 0.004511 | 6.748 |
| input capacitance of B (pF) | 0.03044 | 0.004598 | 6.620 |
| leakage, mean over states (nW) | 5.587 | 0.01583 | 352.898 |

carecomp_sc__xnx2_1: A, B drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
carecomp_sc__xnx2_1 also drives X (with the bench load) in every figure of the whole cell; sky130_fd_sc_hd__xnor2_1 drives only Y.
Worst arc: ours A -> XN rise; hd A -> XN rise. Energy per operation: 12 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1, whole cell

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 |
| worst delay, every arc and edge (ns) | 0.3275 | 0.7952 | 0.412 |
| X: rise delay, worst over inputs and side states (ns) | 0.3275 | 0.7952 | 0.412 |
| X: fall delay, worst over inputs and side states (ns) | 0.2917 | 0.7876 | 0.370 |
| X: rise transition, worst over inputs and side states (ns) | 0.5913 | 0.7383 | 0.801 |
| X: fall transition, worst over inputs and side states (ns) | 0.4079 | 0.4144 | 0.984 |
| energy per operation from VPWR (pJ) | -6.901e-06 | 0.06317 | -0.000 |
| energy per operation through the inputs (pJ) | 0.06833 | 0.008745 | 7.814 |
| energy per operation, VPWR + inputs (pJ) | 0.06832 | 0.07192 | 0.950 |
| input capacitance of A0 (pF) | 0.06273 | 0.001784 | 35.164 |
| input capacitance of A1 (pF) | 0.06279 | 0.002173 | 28.896 |
| input capacitance of S (pF) | 0.002563 | 0.00408 | 0.628 |
| leakage, mean over states (nW) | 0.005034 | 0.01886 | 0.267 |

carecomp_sc__mux2tg_1__ideal: carecomp_sc__mux2tg_1 with SN = !S from an ideal source (VPWR - S, on the same ramp); its charge counted as input energy.
sky130_fd_sc_hd__mux2_1 makes its own !S (a select inverter inside the cell); ours takes SN from outside, so it stands here with SN driven inside a wrapper.
carecomp_sc__mux2tg_1__ideal: A0, A1, S drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
Worst arc: ours S -> X rise; hd S -> X rise. Energy per operation: 56 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1, whole cell

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 |
| worst delay, every arc and edge (ns) | 0.3403 | 0.7952 | 0.428 |
| X: rise delay, worst over inputs and side states (ns) | 0.3403 | 0.7952 | 0.428 |
| X: fall delay, worst over inputs and side states (ns) | 0.2957 | 0.7876 | 0.376 |
| X: rise transition, worst over inputs and side states (ns) | 0.5906 | 0.7383 | 0.800 |
| X: fall transition, worst over inputs and side states (ns) | 0.4076 | 0.4144 | 0.984 |
| energy per operation from VPWR (pJ) | 0.005275 | 0.06317 | 0.084 |
| energy per operation through the inputs (pJ) | 0.07212 | 0.008745 | 8.247 |
| energy per operation, VPWR + inputs (pJ) | 0.0774 | 0.07192 | 1.076 |
| input capacitance of A0 (pF) | 0.06273 | 0.001784 | 35.164 |
| input capacitance of A1 (pF) | 0.06279 | 0.002173 | 28.896 |
| input capacitance of S (pF) | 0.008028 | 0.00408 | 1.968 |
| leakage, mean over states (nW) | 4.248 | 0.01886 | 225.287 |

carecomp_sc__mux2tg_1__inv_2: carecomp_sc__mux2tg_1 with SN = !S from carecomp_sc__inv_2 (R+C and C-only extractions as the cell's), its area added.
sky130_fd_sc_hd__mux2_1 makes its own !S (a select inverter inside the cell); ours takes SN from outside, so it stands here with SN driven inside a wrapper.
carecomp_sc__mux2tg_1__inv_2: A0, A1, S drive diffusion (cell.yaml diffusion_inputs). From an ideal source, the charge into such a pin includes what it passes on to the output's load, so its input capacitance holds the load, its energy is drawn through the input and not from VPWR, and the per-arc internal energy (VPWR energy minus C_load vdd^2 / 2) goes negative; compare the energy per operation with the inputs included.
Worst arc: ours S -> X rise; hd S -> X rise. Energy per operation: 56 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1, whole cell

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| worst delay, every arc and edge (ns) | 0.9176 | 1.27 | 0.722 |
| COUT: rise delay, worst over inputs and side states (ns) | 0.6201 | 0.7869 | 0.788 |
| COUT: fall delay, worst over inputs and side states (ns) | 0.7816 | 0.9348 | 0.836 |
| COUT: rise transition, worst over inputs and side states (ns) | 0.6344 | 0.7991 | 0.794 |
| COUT: fall transition, worst over inputs and side states (ns) | 0.4962 | 0.4506 | 1.101 |
| SUM: rise delay, worst over inputs and side states (ns) | 0.9176 | 1.27 | 0.722 |
| SUM: fall delay, worst over inputs and side states (ns) | 0.8599 | 1.032 | 0.833 |
| SUM: rise transition, worst over inputs and side states (ns) | 0.6354 | 0.7989 | 0.795 |
| SUM: fall transition, worst over inputs and side states (ns) | 0.4935 | 0.4435 | 1.113 |
| energy per operation from VPWR (pJ) | 0.1244 | 0.1254 | 0.992 |
| energy per operation through the inputs (pJ) | 0.01945 | 0.02399 | 0.811 |
| energy per operation, VPWR + inputs (pJ) | 0.1438 | 0.1494 | 0.963 |
| input capacitance of A (pF) | 0.006051 | 0.007518 | 0.805 |
| input capacitance of B (pF) | 0.006247 | 0.006397 | 0.977 |
| input capacitance of CIN (pF) | 0.00454 | 0.005029 | 0.903 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Worst arc: ours A -> SUM rise; hd B -> SUM rise. Energy per operation: 56 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__tie_1 beside sky130_fd_sc_hd__conb_1: DC levels

| figure | carecomp_sc__tie_1 (our bench) | sky130_fd_sc_hd__conb_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 |
| HI level at the load current (V) | 1.742 | 1.797 | 0.970 |
| LO level at the load current (V) | 0.03186 | 0.003403 | 9.362 |
| HI below VPWR (mV) | 58.18 | 3.388 | 17.173 |
| LO above VGND (mV) | 31.86 | 3.403 | 9.362 |
| leakage, no load (nW) | -2.342e-08 | 1.561e-08 | -1.500 |

HI sources and LO sinks 10 uA (docs/spec.yaml tolerances.tie_load_current_a), both at once, from the R+C extraction; leakage from an .op with no load.

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1, together

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 17.52 | 1.186 |
| worst delay, every arc and edge (ns) | 1.116 | 1.278 | 0.874 |
| X: rise delay, worst over inputs and side states (ns) | 0.2506 | 1.278 | 0.196 |
| X: fall delay, worst over inputs and side states (ns) | 0.857 | 0.544 | 1.576 |
| X: rise transition, worst over inputs and side states (ns) | 0.2442 | 1.629 | 0.150 |
| X: fall transition, worst over inputs and side states (ns) | 1.277 | 0.6609 | 1.933 |
| XN: rise delay, worst over inputs and side states (ns) | 1.116 | 1.182 | 0.945 |
| XN: fall delay, worst over inputs and side states (ns) | 0.1852 | 0.6183 | 0.299 |
| XN: rise transition, worst over inputs and side states (ns) | 1.13 | 1.515 | 0.745 |
| XN: fall transition, worst over inputs and side states (ns) | 0.1701 | 0.68 | 0.250 |
| energy per operation from VPWR (pJ) | 0.072 | 0.1447 | 0.497 |
| energy per operation through the inputs (pJ) | 0.1454 | 0.02275 | 6.390 |
| energy per operation, VPWR + inputs (pJ) | 0.2174 | 0.1675 | 1.298 |
| input capacitance of A (pF) | 0.03044 | 0.008956 | 3.399 |
| input capacitance of B (pF) | 0.03044 | 0.008989 | 3.386 |
| leakage, mean over states (nW) | 5.587 | 0.0354 | 157.803 |

The kit cells side by side, driven by the same inputs: areas, energies, input capacitances and leakages added; the worst delay is the worse of the two.
Worst arc: ours A -> XN rise; hd A -> X rise. Energy per operation: 12 input-vector changes (every ordered pair of vectors once).

### carecomp_sc__inv_2 beside sky130_fd_sc_hd__inv_2: A -> Y (inv_2: A -> Y)

| figure | carecomp_sc__inv_2 (our bench) | sky130_fd_sc_hd__inv_2 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.277 |
| cell_rise (ns) | 0.2282 | 0.3252 | 0.702 |
| cell_fall (ns) | 0.1712 | 0.187 | 0.916 |
| rise_transition (ns) | 0.2705 | 0.3773 | 0.717 |
| fall_transition (ns) | 0.1611 | 0.1826 | 0.882 |
| internal energy, output rise (pJ) | 0.1099 | 0.1082 | 1.016 |
| internal energy, output fall (pJ) | -0.097 | -0.09594 | 1.011 |
| internal energy per cycle (pJ) | 0.01295 | 0.01231 | 1.052 |
| input capacitance (pF) | 0.005465 | 0.004711 | 1.160 |
| leakage, mean over states (nW) | 4.243 | 0.01021 | 415.717 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__buf_4 beside sky130_fd_sc_hd__buf_4: A -> X (buf_4: A -> X)

| figure | carecomp_sc__buf_4 (our bench) | sky130_fd_sc_hd__buf_4 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 11.19 | 7.507 | 1.490 |
| cell_rise (ns) | 0.1888 | 0.2795 | 0.675 |
| cell_fall (ns) | 0.1834 | 0.2843 | 0.645 |
| rise_transition (ns) | 0.1464 | 0.2125 | 0.689 |
| fall_transition (ns) | 0.09352 | 0.1221 | 0.766 |
| internal energy, output rise (pJ) | 0.1187 | 0.1186 | 1.001 |
| internal energy, output fall (pJ) | -0.05165 | -0.06247 | 0.827 |
| internal energy per cycle (pJ) | 0.06707 | 0.05614 | 1.195 |
| input capacitance (pF) | 0.005536 | 0.002585 | 2.142 |
| leakage, mean over states (nW) | 12.73 | 0.02751 | 462.610 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1: A -> X (xor2_1: A -> X)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| cell_rise (ns) | 0.2506 | 1.278 | 0.196 |
| cell_fall (ns) | 0.857 | 0.544 | 1.576 |
| rise_transition (ns) | 0.2405 | 1.629 | 0.148 |
| fall_transition (ns) | 1.276 | 0.6608 | 1.931 |
| internal energy, output rise (pJ) | -0.05471 | 0.1137 | -0.481 |
| internal energy, output fall (pJ) | 0.1634 | -0.07256 | -2.252 |
| internal energy per cycle (pJ) | 0.1087 | 0.04114 | 2.643 |
| input capacitance (pF) | 0.04052 | 0.004445 | 9.115 |
| leakage, mean over states (nW) | 5.587 | 0.01957 | 285.442 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xor2_1: B -> X (xor2_1: B -> X)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| cell_rise (ns) | 0.2489 | 1.274 | 0.195 |
| cell_fall (ns) | 0.8547 | 0.5413 | 1.579 |
| rise_transition (ns) | 0.2442 | 1.629 | 0.150 |
| fall_transition (ns) | 1.277 | 0.6609 | 1.933 |
| internal energy, output rise (pJ) | -0.05665 | 0.1091 | -0.519 |
| internal energy, output fall (pJ) | 0.1634 | -0.07458 | -2.191 |
| internal energy per cycle (pJ) | 0.1067 | 0.03452 | 3.092 |
| input capacitance (pF) | 0.04055 | 0.004391 | 9.235 |
| leakage, mean over states (nW) | 5.587 | 0.01957 | 285.442 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xnor2_1: A -> XN (xnor2_1: A -> Y)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| cell_rise (ns) | 1.116 | 1.182 | 0.945 |
| cell_fall (ns) | 0.1852 | 0.6166 | 0.300 |
| rise_transition (ns) | 1.128 | 1.515 | 0.744 |
| fall_transition (ns) | 0.1678 | 0.68 | 0.247 |
| internal energy, output rise (pJ) | 0.1634 | 0.1101 | 1.484 |
| internal energy, output fall (pJ) | -0.05471 | -0.0711 | 0.770 |
| internal energy per cycle (pJ) | 0.1087 | 0.03904 | 2.785 |
| input capacitance (pF) | 0.04052 | 0.004511 | 8.984 |
| leakage, mean over states (nW) | 5.587 | 0.01583 | 352.898 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__xnx2_1 beside sky130_fd_sc_hd__xnor2_1: B -> XN (xnor2_1: B -> Y)

| figure | carecomp_sc__xnx2_1 (our bench) | sky130_fd_sc_hd__xnor2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 20.78 | 8.758 | 2.372 |
| cell_rise (ns) | 1.115 | 1.166 | 0.956 |
| cell_fall (ns) | 0.1804 | 0.6183 | 0.292 |
| rise_transition (ns) | 1.13 | 1.515 | 0.745 |
| fall_transition (ns) | 0.1701 | 0.68 | 0.250 |
| internal energy, output rise (pJ) | 0.1634 | 0.1085 | 1.505 |
| internal energy, output fall (pJ) | -0.05665 | -0.07552 | 0.750 |
| internal energy per cycle (pJ) | 0.1067 | 0.033 | 3.234 |
| input capacitance (pF) | 0.04055 | 0.004598 | 8.819 |
| leakage, mean over states (nW) | 5.587 | 0.01583 | 352.898 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1: A0 -> X (mux2_1: A0 -> X)

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 |
| cell_rise (ns) | 0.2793 | 0.69 | 0.405 |
| cell_fall (ns) | 0.2408 | 0.7363 | 0.327 |
| rise_transition (ns) | 0.5913 | 0.7382 | 0.801 |
| fall_transition (ns) | 0.3513 | 0.4124 | 0.852 |
| internal energy, output rise (pJ) | -0.09903 | 0.1033 | -0.959 |
| internal energy, output fall (pJ) | -0.08887 | -0.07806 | 1.138 |
| internal energy per cycle (pJ) | -0.1879 | 0.02519 | -7.458 |
| input capacitance (pF) | 0.06273 | 0.001784 | 35.164 |
| leakage, mean over states (nW) | 0.005034 | 0.01886 | 0.267 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1: A1 -> X (mux2_1: A1 -> X)

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 |
| cell_rise (ns) | 0.2723 | 0.6892 | 0.395 |
| cell_fall (ns) | 0.2634 | 0.7419 | 0.355 |
| rise_transition (ns) | 0.5585 | 0.7383 | 0.756 |
| fall_transition (ns) | 0.4079 | 0.4144 | 0.984 |
| internal energy, output rise (pJ) | -0.09829 | 0.103 | -0.954 |
| internal energy, output fall (pJ) | -0.08961 | -0.07796 | 1.150 |
| internal energy per cycle (pJ) | -0.1879 | 0.02505 | -7.502 |
| input capacitance (pF) | 0.06279 | 0.002173 | 28.896 |
| leakage, mean over states (nW) | 0.005034 | 0.01886 | 0.267 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__mux2tg_1__ideal beside sky130_fd_sc_hd__mux2_1: S -> X (mux2_1: S -> X)

| figure | carecomp_sc__mux2tg_1__ideal (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 7.992 | 11.26 | 0.710 |
| cell_rise (ns) | 0.3275 | 0.7952 | 0.412 |
| cell_fall (ns) | 0.2917 | 0.7876 | 0.370 |
| rise_transition (ns) | 0.5875 | 0.7383 | 0.796 |
| fall_transition (ns) | 0.4076 | 0.4013 | 1.016 |
| internal energy, output rise (pJ) | -0.09663 | 0.1147 | -0.843 |
| internal energy, output fall (pJ) | -0.09128 | -0.06936 | 1.316 |
| internal energy per cycle (pJ) | -0.1879 | 0.0453 | -4.148 |
| input capacitance (pF) | 0.002563 | 0.00408 | 0.628 |
| leakage, mean over states (nW) | 0.005034 | 0.01886 | 0.267 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1: A0 -> X (mux2_1: A0 -> X)

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 |
| cell_rise (ns) | 0.2778 | 0.69 | 0.403 |
| cell_fall (ns) | 0.242 | 0.7363 | 0.329 |
| rise_transition (ns) | 0.5906 | 0.7382 | 0.800 |
| fall_transition (ns) | 0.3522 | 0.4124 | 0.854 |
| internal energy, output rise (pJ) | -0.1016 | 0.1033 | -0.984 |
| internal energy, output fall (pJ) | -0.0863 | -0.07806 | 1.106 |
| internal energy per cycle (pJ) | -0.1879 | 0.02519 | -7.457 |
| input capacitance (pF) | 0.06273 | 0.001784 | 35.164 |
| leakage, mean over states (nW) | 4.248 | 0.01886 | 225.287 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1: A1 -> X (mux2_1: A1 -> X)

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 |
| cell_rise (ns) | 0.2728 | 0.6892 | 0.396 |
| cell_fall (ns) | 0.2629 | 0.7419 | 0.354 |
| rise_transition (ns) | 0.5589 | 0.7383 | 0.757 |
| fall_transition (ns) | 0.4076 | 0.4144 | 0.984 |
| internal energy, output rise (pJ) | -0.09824 | 0.103 | -0.954 |
| internal energy, output fall (pJ) | -0.08957 | -0.07796 | 1.149 |
| internal energy per cycle (pJ) | -0.1878 | 0.02505 | -7.498 |
| input capacitance (pF) | 0.06279 | 0.002173 | 28.896 |
| leakage, mean over states (nW) | 4.248 | 0.01886 | 225.287 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__mux2tg_1__inv_2 beside sky130_fd_sc_hd__mux2_1: S -> X (mux2_1: S -> X)

| figure | carecomp_sc__mux2tg_1__inv_2 (our bench) | sky130_fd_sc_hd__mux2_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 12.79 | 11.26 | 1.136 |
| cell_rise (ns) | 0.3403 | 0.7952 | 0.428 |
| cell_fall (ns) | 0.2957 | 0.7876 | 0.376 |
| rise_transition (ns) | 0.5867 | 0.7383 | 0.795 |
| fall_transition (ns) | 0.4074 | 0.4013 | 1.015 |
| internal energy, output rise (pJ) | -0.07602 | 0.1147 | -0.663 |
| internal energy, output fall (pJ) | -0.06597 | -0.06936 | 0.951 |
| internal energy per cycle (pJ) | -0.142 | 0.0453 | -3.134 |
| input capacitance (pF) | 0.008028 | 0.00408 | 1.968 |
| leakage, mean over states (nW) | 4.248 | 0.01886 | 225.287 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: A -> COUT (fa_1: A -> COUT)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| cell_rise (ns) | 0.6201 | 0.7814 | 0.794 |
| cell_fall (ns) | 0.7816 | 0.9322 | 0.838 |
| rise_transition (ns) | 0.6341 | 0.799 | 0.794 |
| fall_transition (ns) | 0.486 | 0.4347 | 1.118 |
| internal energy, output rise (pJ) | 0.1128 | 0.1126 | 1.002 |
| internal energy, output fall (pJ) | 0.1294 | 0.1316 | 0.983 |
| internal energy per cycle (pJ) | 0.2422 | 0.2442 | 0.992 |
| input capacitance (pF) | 0.006051 | 0.007518 | 0.805 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: B -> COUT (fa_1: B -> COUT)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| cell_rise (ns) | 0.6188 | 0.7869 | 0.786 |
| cell_fall (ns) | 0.7816 | 0.9348 | 0.836 |
| rise_transition (ns) | 0.6343 | 0.7991 | 0.794 |
| fall_transition (ns) | 0.4961 | 0.4499 | 1.103 |
| internal energy, output rise (pJ) | 0.1091 | 0.1128 | 0.967 |
| internal energy, output fall (pJ) | 0.1296 | 0.1318 | 0.983 |
| internal energy per cycle (pJ) | 0.2387 | 0.2446 | 0.976 |
| input capacitance (pF) | 0.006247 | 0.006397 | 0.977 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: CIN -> COUT (fa_1: CIN -> COUT)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| cell_rise (ns) | 0.6083 | 0.7802 | 0.780 |
| cell_fall (ns) | 0.7535 | 0.8851 | 0.851 |
| rise_transition (ns) | 0.6344 | 0.799 | 0.794 |
| fall_transition (ns) | 0.4962 | 0.4506 | 1.101 |
| internal energy, output rise (pJ) | 0.1156 | 0.116 | 0.997 |
| internal energy, output fall (pJ) | 0.1267 | 0.129 | 0.983 |
| internal energy per cycle (pJ) | 0.2423 | 0.2449 | 0.989 |
| input capacitance (pF) | 0.00454 | 0.005029 | 0.903 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: A -> SUM (fa_1: A -> SUM)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| cell_rise (ns) | 0.9176 | 1.27 | 0.723 |
| cell_fall (ns) | 0.842 | 1.032 | 0.816 |
| rise_transition (ns) | 0.6354 | 0.7986 | 0.796 |
| fall_transition (ns) | 0.4934 | 0.4435 | 1.112 |
| internal energy, output rise (pJ) | 0.1294 | 0.1316 | 0.983 |
| internal energy, output fall (pJ) | 0.1128 | 0.1126 | 1.002 |
| internal energy per cycle (pJ) | 0.2422 | 0.2442 | 0.992 |
| input capacitance (pF) | 0.006051 | 0.007518 | 0.805 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: B -> SUM (fa_1: B -> SUM)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| cell_rise (ns) | 0.9133 | 1.27 | 0.719 |
| cell_fall (ns) | 0.8599 | 1.009 | 0.852 |
| rise_transition (ns) | 0.6346 | 0.7989 | 0.794 |
| fall_transition (ns) | 0.4935 | 0.4434 | 1.113 |
| internal energy, output rise (pJ) | 0.1296 | 0.1318 | 0.983 |
| internal energy, output fall (pJ) | 0.1091 | 0.1128 | 0.967 |
| internal energy per cycle (pJ) | 0.2387 | 0.2446 | 0.976 |
| input capacitance (pF) | 0.006247 | 0.006397 | 0.977 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1: CIN -> SUM (fa_1: CIN -> SUM)

| figure | carecomp_sc__fa_1 (our bench) | sky130_fd_sc_hd__fa_1 (our bench) | ours / hd |
|---|---|---|---|
| area (um2) | 23.98 | 20.02 | 1.198 |
| cell_rise (ns) | 0.8793 | 1.219 | 0.722 |
| cell_fall (ns) | 0.8315 | 0.9994 | 0.832 |
| rise_transition (ns) | 0.6347 | 0.7986 | 0.795 |
| fall_transition (ns) | 0.4933 | 0.4435 | 1.112 |
| internal energy, output rise (pJ) | 0.1267 | 0.129 | 0.983 |
| internal energy, output fall (pJ) | 0.1156 | 0.116 | 0.997 |
| internal energy per cycle (pJ) | 0.2423 | 0.2449 | 0.989 |
| input capacitance (pF) | 0.00454 | 0.005029 | 0.903 |
| leakage, mean over states (nW) | 4.668 | 0.02649 | 176.215 |

Context: no sky130_fd_sc_hd Liberty at ss_100C_1v80; no sky130_fd_sc_hs Liberty at ss_100C_1v80.

## Targets (docs/spec.yaml beside.targets)

### carecomp_sc__fa_1 beside sky130_fd_sc_hd__fa_1

| target | corner | ours | hd | ours / hd | limit (ours / hd at most) | verdict |
|---|---|---|---|---|---|---|
| worst delay over every arc and edge | tt | 0.8052 | 1.059 | 0.761 | 1 | met |
| worst delay over every arc and edge | ss | 0.9176 | 1.27 | 0.722 | 1 | met |
| energy per operation from VPWR | tt | 0.1238 | 0.125 | 0.990 | 1 | met |
| energy per operation from VPWR | ss | 0.1244 | 0.1254 | 0.992 | 1 | met |
| energy per operation, VPWR + inputs | tt | 0.1434 | 0.1491 | 0.961 | 1 | met |
| energy per operation, VPWR + inputs | ss | 0.1438 | 0.1494 | 0.963 | 1 | met |
| area | all | 23.98 | 20.02 | 1.198 | 1.25 | met |


