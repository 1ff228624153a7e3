# carecomp sign-off report

Made by `make flow` at commit a5ffc93, 2026-12-17 14:57 UTC. Flow exit status 0. Files are named by their path inside the build folder.

| step | subject | verdict | figures | reasons |
|---|---|---|---|---|
| gds | abut_array | pass | instances=10, width_um=6.24 |  |
| gds | carecomp_sc__buf_4 | pass | devices=12, sites=7.0, width_um=3.36 |  |
| gds | carecomp_sc__fill_1 | pass | devices=0, sites=1.0, width_um=0.48 |  |
| gds | carecomp_sc__inv_2 | pass | devices=4, sites=3.0, width_um=1.44 |  |
| gds | carecomp_sc__tap_1 | pass | devices=0, sites=1.0, width_um=0.48 |  |
| gds | tit_buf_4 | pass | instances=3, width_um=4.32 |  |
| gds | tit_fill_1 | pass | instances=3, width_um=1.44 |  |
| gds | tit_inv_2 | pass | instances=3, width_um=2.4 |  |
| drc_magic | abut_array | pass | offgrid_snapped=0, report=arrays/drc_magic/abut_array/abut_array.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_buf_4 | pass | offgrid_snapped=0, report=cells/buf_4/drc_magic/tit_buf_4.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fill_1 | pass | offgrid_snapped=0, report=cells/fill_1/drc_magic/tit_fill_1.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_inv_2 | pass | offgrid_snapped=0, report=cells/inv_2/drc_magic/tit_inv_2.magic_drc.rpt, violations=0 |  |
| drc_klayout | abut_array | pass | categories=236, report=arrays/drc_klayout/abut_array/abut_array.lyrdb, violations=0 |  |
| drc_klayout | tit_buf_4 | pass | categories=236, report=cells/buf_4/drc_klayout/tit_buf_4.lyrdb, violations=0 |  |
| drc_klayout | tit_fill_1 | pass | categories=236, report=cells/fill_1/drc_klayout/tit_fill_1.lyrdb, violations=0 |  |
| drc_klayout | tit_inv_2 | pass | categories=236, report=cells/inv_2/drc_klayout/tit_inv_2.lyrdb, violations=0 |  |
| kitxor | carecomp_sc__buf_4 | pass | compared=240, least_screen_bound=0.051902, least_xored_kit_cell=sky130_fd_sc_hs__o21ai_2, least_xored_orientation=r0, least_xored_ratio=0.336514, limit=0.05, screened_out=1140 |  |
| kitxor | carecomp_sc__fill_1 | pass | compared=0, least_screen_bound=0.071429, least_xored_kit_cell=None, least_xored_orientation=None, least_xored_ratio=None, limit=0.05, screened_out=1170 | every kit cell's area bound is at or over 0.05: none can be a near copy |
| kitxor | carecomp_sc__inv_2 | pass | compared=16, least_screen_bound=0.052924, least_xored_kit_cell=sky130_fd_sc_hd__inv_2, least_xored_orientation=r0, least_xored_ratio=0.502518, limit=0.05, screened_out=1168 |  |
| kitxor | carecomp_sc__tap_1 | pass | compared=16, least_screen_bound=0.059207, least_xored_kit_cell=sky130_fd_sc_hd__tap_1, least_xored_orientation=r0, least_xored_ratio=0.683092, limit=0.05, screened_out=1168 |  |
| extract | carecomp_sc__buf_4 | pass | devices=12, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=12, modes=lvs+pex+rc, pex_C=21, pex_R=0, pex_devices=12, rc_C=103, rc_R=105, rc_devices=12 |  |
| extract | carecomp_sc__fill_1 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=6, pex_R=0, pex_devices=0, rc_C=6, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__inv_2 | pass | devices=4, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=4, modes=lvs+pex+rc, pex_C=15, pex_R=0, pex_devices=4, rc_C=36, rc_R=23, rc_devices=4 |  |
| extract | carecomp_sc__tap_1 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=1, pex_R=0, pex_devices=0, rc_C=1, rc_R=0, rc_devices=0 |  |
| extract | tap_tie | pass | tap=carecomp_sc__tap_1, tit_buf_4=tied, tit_buf_4.nfet_body_net=VSUBS, tit_buf_4.nfet_body_on_VGND=True, tit_buf_4.nfets=6, tit_buf_4.pfet_body_net=carecomp_sc__buf_4_0/VPB, tit_buf_4.pfet_body_on_VPWR=True, tit_buf_4.pfets=6, tit_inv_2=tied, tit_inv_2.nfet_body_net=VSUBS, tit_inv_2.nfet_body_on_VGND=True, tit_inv_2.nfets=2, tit_inv_2.pfet_body_net=carecomp_sc__inv_2_0/VPB, tit_inv_2.pfet_body_on_VPWR=True, tit_inv_2.pfets=2 | in every tap sandwich the logic cell's pfet bodies are on the VPWR net and its nfet bodies on the VGND net; alone, the cell's body pins are separate ports |
| lvs | carecomp_sc__buf_4 | pass | compare=netgen, devices_layout=12, devices_schematic=12, json_property_errors=0, merged_devices_layout=4, merged_devices_schematic=4, nets_layout=7, nets_schematic=7, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fill_1 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__inv_2 | pass | compare=netgen, devices_layout=4, devices_schematic=4, json_property_errors=0, merged_devices_layout=2, merged_devices_schematic=2, nets_layout=6, nets_schematic=6, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__tap_1 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| sim | carecomp_sc__buf_4 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/buf_4/ext/carecomp_sc__buf_4.rc.spice, ss_seconds=4.9, ss_worst_level_v=5e-06, ss_worst_margin_v=0.179995, ss_worst_output=X, ss_worst_vector=A=0, ss_worst_window=2, tt_seconds=5.9, tt_worst_level_v=0.0, tt_worst_margin_v=0.18, tt_worst_output=X, tt_worst_vector=A=0, tt_worst_window=0, vectors=2, verilog=match, windows=3, worst_corner=ss, worst_margin_v=0.179995 |  |
| sim | carecomp_sc__fill_1 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/fill_1/ext/carecomp_sc__fill_1.rc.spice, ss_current_a=0.0, ss_seconds=4.8, tt_current_a=0.0, tt_seconds=4.7, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__inv_2 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/inv_2/ext/carecomp_sc__inv_2.rc.spice, ss_seconds=4.4, ss_worst_level_v=1.799992, ss_worst_margin_v=0.179992, ss_worst_output=Y, ss_worst_vector=A=0, ss_worst_window=2, tt_seconds=5.5, tt_worst_level_v=1.799998, tt_worst_margin_v=0.179998, tt_worst_output=Y, tt_worst_vector=A=0, tt_worst_window=2, vectors=2, verilog=match, windows=3, worst_corner=ss, worst_margin_v=0.179992 |  |
| sim | carecomp_sc__tap_1 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/tap_1/ext/carecomp_sc__tap_1.rc.spice, ss_current_a=0.0, ss_seconds=4.5, tt_current_a=0.0, tt_seconds=5.1, worst_corner=tt, worst_current_a=0.0 |  |
| lef | carecomp_sc | pass | macros=4 |  |
| lef | carecomp_sc__buf_4 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fill_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=4, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__inv_2 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__tap_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=2, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| liberty | carecomp_sc__buf_4/ss | pass | A->X.cell_fall@0.12ns_0.058pF=0.183352, A->X.cell_fall@0.12ns_0.058pF_bench=0.183296, A->X.cell_fall@1.5ns_0.33pF=0.648973, A->X.cell_fall@1.5ns_0.33pF_bench=0.648856, A->X.cell_rise@0.12ns_0.058pF=0.188761, A->X.cell_rise@0.12ns_0.058pF_bench=0.188508, A->X.cell_rise@1.5ns_0.33pF=0.747619, A->X.cell_rise@1.5ns_0.33pF_bench=0.747479, A->X.fall_power@0.12ns_0.058pF=-0.051706, A->X.fall_power@0.12ns_0.058pF_bench=-0.051651, A->X.fall_power@1.5ns_0.33pF=-0.470281, A->X.fall_power@1.5ns_0.33pF_bench=-0.47011, A->X.fall_transition@0.12ns_0.058pF=0.093521, A->X.fall_transition@0.12ns_0.058pF_bench=0.092509, A->X.fall_transition@1.5ns_0.33pF=0.457448, A->X.fall_transition@1.5ns_0.33pF_bench=0.457343, A->X.rise_power@0.12ns_0.058pF=0.118697, A->X.rise_power@0.12ns_0.058pF_bench=0.119373, A->X.rise_power@1.5ns_0.33pF=0.578666, A->X.rise_power@1.5ns_0.33pF_bench=0.578743, A->X.rise_transition@0.12ns_0.058pF=0.146373, A->X.rise_transition@0.12ns_0.058pF_bench=0.145956, A->X.rise_transition@1.5ns_0.33pF=0.764823, A->X.rise_transition@1.5ns_0.33pF_bench=0.764765, A->X.timing_sense@0.12ns_0.058pF=positive_unate, A->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A->X.timing_sense@1.5ns_0.33pF=positive_unate, A->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A.capacitance=0.005486, A.capacitance_bench=0.00554, A.fall_capacitance=0.005481, A.fall_capacitance_bench=0.005538, A.rise_capacitance=0.00549, A.rise_capacitance_bench=0.005542, arcs_checked=1, cell_leakage_power=12.7283, cell_leakage_power_bench=12.728333, leakage[!A]=16.9579, leakage[!A]_bench=16.957853, leakage[A]=8.49881, leakage[A]_bench=8.498813, regen_diffs=0, worst_delay_ns=0.747619 |  |
| liberty | carecomp_sc__buf_4/tt | pass | A->X.cell_fall@0.12ns_0.058pF=0.164148, A->X.cell_fall@0.12ns_0.058pF_bench=0.164185, A->X.cell_fall@1.5ns_0.33pF=0.602006, A->X.cell_fall@1.5ns_0.33pF_bench=0.601896, A->X.cell_rise@0.12ns_0.058pF=0.171095, A->X.cell_rise@0.12ns_0.058pF_bench=0.170963, A->X.cell_rise@1.5ns_0.33pF=0.659913, A->X.cell_rise@1.5ns_0.33pF_bench=0.6598, A->X.fall_power@0.12ns_0.058pF=-0.052863, A->X.fall_power@0.12ns_0.058pF_bench=-0.052788, A->X.fall_power@1.5ns_0.33pF=-0.474832, A->X.fall_power@1.5ns_0.33pF_bench=-0.474821, A->X.fall_transition@0.12ns_0.058pF=0.0753, A->X.fall_transition@0.12ns_0.058pF_bench=0.073874, A->X.fall_transition@1.5ns_0.33pF=0.35973, A->X.fall_transition@1.5ns_0.33pF_bench=0.359454, A->X.rise_power@0.12ns_0.058pF=0.117875, A->X.rise_power@0.12ns_0.058pF_bench=0.118058, A->X.rise_power@1.5ns_0.33pF=0.572832, A->X.rise_power@1.5ns_0.33pF_bench=0.572832, A->X.rise_transition@0.12ns_0.058pF=0.136057, A->X.rise_transition@0.12ns_0.058pF_bench=0.135931, A->X.rise_transition@1.5ns_0.33pF=0.716518, A->X.rise_transition@1.5ns_0.33pF_bench=0.716475, A->X.timing_sense@0.12ns_0.058pF=positive_unate, A->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A->X.timing_sense@1.5ns_0.33pF=positive_unate, A->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A.capacitance=0.005441, A.capacitance_bench=0.005522, A.fall_capacitance=0.005471, A.fall_capacitance_bench=0.005519, A.rise_capacitance=0.005412, A.rise_capacitance_bench=0.005526, arcs_checked=1, cell_leakage_power=1.57155, cell_leakage_power_bench=1.571551, leakage[!A]=2.09488, leakage[!A]_bench=2.094875, leakage[A]=1.04823, leakage[A]_bench=1.048226, regen_diffs=0, worst_delay_ns=0.659913 |  |
| liberty | carecomp_sc__fill_1/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_1/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__inv_2/ss | pass | A->Y.cell_fall@0.12ns_0.058pF=0.171244, A->Y.cell_fall@0.12ns_0.058pF_bench=0.171413, A->Y.cell_fall@1.5ns_0.33pF=1.23762, A->Y.cell_fall@1.5ns_0.33pF_bench=1.237645, A->Y.cell_rise@0.12ns_0.058pF=0.228239, A->Y.cell_rise@0.12ns_0.058pF_bench=0.228365, A->Y.cell_rise@1.5ns_0.33pF=1.53726, A->Y.cell_rise@1.5ns_0.33pF_bench=1.537261, A->Y.fall_power@0.12ns_0.058pF=-0.097021, A->Y.fall_power@0.12ns_0.058pF_bench=-0.097055, A->Y.fall_power@1.5ns_0.33pF=-0.534872, A->Y.fall_power@1.5ns_0.33pF_bench=-0.534784, A->Y.fall_transition@0.12ns_0.058pF=0.161132, A->Y.fall_transition@0.12ns_0.058pF_bench=0.160477, A->Y.fall_transition@1.5ns_0.33pF=0.986826, A->Y.fall_transition@1.5ns_0.33pF_bench=0.986721, A->Y.rise_power@0.12ns_0.058pF=0.10993, A->Y.rise_power@0.12ns_0.058pF_bench=0.110108, A->Y.rise_power@1.5ns_0.33pF=0.556049, A->Y.rise_power@1.5ns_0.33pF_bench=0.556059, A->Y.rise_transition@0.12ns_0.058pF=0.270534, A->Y.rise_transition@0.12ns_0.058pF_bench=0.270504, A->Y.rise_transition@1.5ns_0.33pF=1.54043, A->Y.rise_transition@1.5ns_0.33pF_bench=1.540358, A->Y.timing_sense@0.12ns_0.058pF=negative_unate, A->Y.timing_sense@0.12ns_0.058pF_bench=negative_unate, A->Y.timing_sense@1.5ns_0.33pF=negative_unate, A->Y.timing_sense@1.5ns_0.33pF_bench=negative_unate, A.capacitance=0.005431, A.capacitance_bench=0.005469, A.fall_capacitance=0.005433, A.fall_capacitance_bench=0.005468, A.rise_capacitance=0.005428, A.rise_capacitance_bench=0.005469, arcs_checked=1, cell_leakage_power=4.24277, cell_leakage_power_bench=4.242774, leakage[!A]=0.013248, leakage[!A]_bench=0.013247, leakage[A]=8.47229, leakage[A]_bench=8.472301, regen_diffs=0, worst_delay_ns=1.53726 |  |
| liberty | carecomp_sc__inv_2/tt | pass | A->Y.cell_fall@0.12ns_0.058pF=0.143935, A->Y.cell_fall@0.12ns_0.058pF_bench=0.144041, A->Y.cell_fall@1.5ns_0.33pF=1.0798, A->Y.cell_fall@1.5ns_0.33pF_bench=1.079816, A->Y.cell_rise@0.12ns_0.058pF=0.219576, A->Y.cell_rise@0.12ns_0.058pF_bench=0.219628, A->Y.cell_rise@1.5ns_0.33pF=1.50911, A->Y.cell_rise@1.5ns_0.33pF_bench=1.5091, A->Y.fall_power@0.12ns_0.058pF=-0.097239, A->Y.fall_power@0.12ns_0.058pF_bench=-0.097306, A->Y.fall_power@1.5ns_0.33pF=-0.536597, A->Y.fall_power@1.5ns_0.33pF_bench=-0.536589, A->Y.fall_transition@0.12ns_0.058pF=0.126987, A->Y.fall_transition@0.12ns_0.058pF_bench=0.126177, A->Y.fall_transition@1.5ns_0.33pF=0.838367, A->Y.fall_transition@1.5ns_0.33pF_bench=0.838212, A->Y.rise_power@0.12ns_0.058pF=0.109346, A->Y.rise_power@0.12ns_0.058pF_bench=0.109541, A->Y.rise_power@1.5ns_0.33pF=0.554643, A->Y.rise_power@1.5ns_0.33pF_bench=0.554654, A->Y.rise_transition@0.12ns_0.058pF=0.252824, A->Y.rise_transition@0.12ns_0.058pF_bench=0.252742, A->Y.rise_transition@1.5ns_0.33pF=1.4482, A->Y.rise_transition@1.5ns_0.33pF_bench=1.44812, A->Y.timing_sense@0.12ns_0.058pF=negative_unate, A->Y.timing_sense@0.12ns_0.058pF_bench=negative_unate, A->Y.timing_sense@1.5ns_0.33pF=negative_unate, A->Y.timing_sense@1.5ns_0.33pF_bench=negative_unate, A.capacitance=0.005418, A.capacitance_bench=0.005452, A.fall_capacitance=0.005418, A.fall_capacitance_bench=0.005452, A.rise_capacitance=0.005417, A.rise_capacitance_bench=0.005453, arcs_checked=1, cell_leakage_power=0.523841, cell_leakage_power_bench=0.523841, leakage[!A]=0.000515, leakage[!A]_bench=0.000515, leakage[A]=1.04717, leakage[A]_bench=1.047167, regen_diffs=0, worst_delay_ns=1.50911 |  |
| liberty | carecomp_sc__tap_1/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__tap_1/tt | pass | regen_diffs=0 |  |
| liberty | liberty_opensta | pass | files=4 |  |
| block | spine.drc_klayout | pass | categories=236, merged_layers=31, report=block/drc_klayout/spine.lyrdb, seconds=4.42, violations=0 |  |
| block | spine.drc_magic | pass | merged_layers=31, offgrid_snapped=0, report=block/drc_magic/spine.magic_drc.rpt, seconds=1.49, violations=0 |  |
| block | spine.lvs | pass | json_property_errors=0, merged_devices_layout=40, merged_devices_schematic=40, merged_layers=31, nets_layout=48, nets_schematic=48, property_errors=0, seconds=0.51 |  |
| block | spine.lvs_source | pass | json_property_errors=0, layout_instances=40, layout_n_buf_4=15, layout_n_inv_2=25, layout_taps_fills=0, layout_transistors=280, merged_devices_layout=40, merged_devices_schematic=40, merged_layers=31, nets_layout=48, nets_schematic=48, property_errors=0, seconds=0.06, source_instances=40, source_n_buf_4=15, source_n_inv_2=25, source_transistors=280, tap_fill_elements=0 |  |
| block | spine.pnr | pass | drvs=0, instances=260, n_buf_4=15, n_fill_1=215, n_inv_2=25, n_tap_1=5, rows=8, seconds=1.33, warnings=11 |  |
| block | spine.rcx | pass | seconds=0.27, ss_nets=46, ss_rules=rules.openrcx.sky130A.max.calibre, tt_nets=46, tt_rules=rules.openrcx.sky130A.nom.calibre |  |
| block | spine.sta | pass | max_cap_violations=0, max_slew_violations=0, seconds=0.12, worst_hold_corner=tt, worst_hold_slack_ns=0.6783, worst_setup_corner=ss, worst_setup_slack_ns=1.0645 |  |
| block | spine.sta_spice | pass | seconds=20.66, ss_path=a4 -> y9, ss_rel_fall=-0.0697, ss_rel_rise=-0.0582, ss_slower_edge_spice=rise, ss_slower_edge_sta=rise, ss_spice_fall_ns=0.497, ss_spice_rise_ns=0.5415, ss_sta_fall_ns=0.4624, ss_sta_rise_ns=0.51, tolerance_rel=0.1, tt_path=a4 -> y9, tt_rel_fall=-0.065, tt_rel_rise=-0.0558, tt_slower_edge_spice=rise, tt_slower_edge_sta=rise, tt_spice_fall_ns=0.4272, tt_spice_rise_ns=0.4826, tt_sta_fall_ns=0.3994, tt_sta_rise_ns=0.4557 |  |
| block | spine.sta_ss | pass | endpoints=11, hold_slack_ns=0.7229, liberty=lib/carecomp_sc__ss_100C_1v80.lib, max_cap_violations=0, max_slew_violations=0, seconds=0.05, setup_slack_ns=1.0645 |  |
| block | spine.sta_tt | pass | endpoints=11, hold_slack_ns=0.6783, liberty=lib/carecomp_sc__tt_025C_1v80.lib, max_cap_violations=0, max_slew_violations=0, seconds=0.07, setup_slack_ns=1.1216 |  |
