# carecomp sign-off report

Made by `make flow` at commit 97bbf0c, 2026-12-17 10:46 UTC. Flow exit status 0.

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
| drc_magic | abut_array | pass | offgrid_snapped=0, report=/tmp/ci.iAVn/p/build/arrays/drc_magic/abut_array/abut_array.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_buf_4 | pass | offgrid_snapped=0, report=/tmp/ci.iAVn/p/build/cells/buf_4/drc_magic/tit_buf_4.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fill_1 | pass | offgrid_snapped=0, report=/tmp/ci.iAVn/p/build/cells/fill_1/drc_magic/tit_fill_1.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_inv_2 | pass | offgrid_snapped=0, report=/tmp/ci.iAVn/p/build/cells/inv_2/drc_magic/tit_inv_2.magic_drc.rpt, violations=0 |  |
| drc_klayout | abut_array | pass | categories=236, report=/tmp/ci.iAVn/p/build/arrays/drc_klayout/abut_array/abut_array.lyrdb, violations=0 |  |
| drc_klayout | tit_buf_4 | pass | categories=236, report=/tmp/ci.iAVn/p/build/cells/buf_4/drc_klayout/tit_buf_4.lyrdb, violations=0 |  |
| drc_klayout | tit_fill_1 | pass | categories=236, report=/tmp/ci.iAVn/p/build/cells/fill_1/drc_klayout/tit_fill_1.lyrdb, violations=0 |  |
| drc_klayout | tit_inv_2 | pass | categories=236, report=/tmp/ci.iAVn/p/build/cells/inv_2/drc_klayout/tit_inv_2.lyrdb, violations=0 |  |
| kitxor | carecomp_sc__buf_4 | pass | compared=240, least_screen_bound=0.051902, least_xored_kit_cell=sky130_fd_sc_hs__o21ai_2, least_xored_orientation=r0, least_xored_ratio=0.336514, limit=0.05, screened_out=1140 |  |
| kitxor | carecomp_sc__fill_1 | pass | compared=0, least_screen_bound=0.071429, least_xored_kit_cell=None, least_xored_orientation=None, least_xored_ratio=None, limit=0.05, screened_out=1170 | every kit cell's area bound is at or over 0.05: none can be a near copy |
| kitxor | carecomp_sc__inv_2 | pass | compared=16, least_screen_bound=0.052924, least_xored_kit_cell=sky130_fd_sc_hd__inv_2, least_xored_orientation=r0, least_xored_ratio=0.502518, limit=0.05, screened_out=1168 |  |
| kitxor | carecomp_sc__tap_1 | pass | compared=16, least_screen_bound=0.059207, least_xored_kit_cell=sky130_fd_sc_hd__tap_1, least_xored_orientation=r0, least_xored_ratio=0.683092, limit=0.05, screened_out=1168 |  |
| extract | carecomp_sc__buf_4 | pass | devices=12, lvs_C=0, lvs_R=0, lvs_devices=12, modes=lvs+pex+rc, pex_C=21, pex_R=0, pex_devices=12, rc_C=103, rc_R=105, rc_devices=12 |  |
| extract | carecomp_sc__fill_1 | pass | devices=0, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=6, pex_R=0, pex_devices=0, rc_C=6, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__inv_2 | pass | devices=4, lvs_C=0, lvs_R=0, lvs_devices=4, modes=lvs+pex+rc, pex_C=15, pex_R=0, pex_devices=4, rc_C=36, rc_R=23, rc_devices=4 |  |
| extract | carecomp_sc__tap_1 | pass | devices=0, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=1, pex_R=0, pex_devices=0, rc_C=1, rc_R=0, rc_devices=0 |  |
| extract | tap_tie | pass | tap=carecomp_sc__tap_1, tit_buf_4=tied, tit_buf_4.nfet_body_net=VSUBS, tit_buf_4.nfet_body_on_VGND=True, tit_buf_4.nfets=6, tit_buf_4.pfet_body_net=carecomp_sc__buf_4_0/VPB, tit_buf_4.pfet_body_on_VPWR=True, tit_buf_4.pfets=6, tit_inv_2=tied, tit_inv_2.nfet_body_net=VSUBS, tit_inv_2.nfet_body_on_VGND=True, tit_inv_2.nfets=2, tit_inv_2.pfet_body_net=carecomp_sc__inv_2_0/VPB, tit_inv_2.pfet_body_on_VPWR=True, tit_inv_2.pfets=2 | in every tap sandwich the logic cell's pfet bodies are on the VPWR net and its nfet bodies on the VGND net; alone, the cell's body pins are separate ports |
| lvs | carecomp_sc__buf_4 | pass | compare=netgen, devices_layout=12, devices_schematic=12, json_property_errors=0, merged_devices_layout=4, merged_devices_schematic=4, nets_layout=7, nets_schematic=7, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fill_1 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__inv_2 | pass | compare=netgen, devices_layout=4, devices_schematic=4, json_property_errors=0, merged_devices_layout=2, merged_devices_schematic=2, nets_layout=6, nets_schematic=6, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__tap_1 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| sim | carecomp_sc__buf_4 | pass | margin_frac=0.1, netlist=rc, netlist_file=/tmp/ci.iAVn/p/build/cells/buf_4/ext/carecomp_sc__buf_4.rc.spice, ss_seconds=8.5, ss_worst_level_v=5e-06, ss_worst_margin_v=0.179995, ss_worst_output=X, ss_worst_vector=A=0, ss_worst_window=2, tt_seconds=9.2, tt_worst_level_v=0.0, tt_worst_margin_v=0.18, tt_worst_output=X, tt_worst_vector=A=0, tt_worst_window=0, vectors=2, verilog=match, windows=3, worst_corner=ss, worst_margin_v=0.179995 |  |
| sim | carecomp_sc__fill_1 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=/tmp/ci.iAVn/p/build/cells/fill_1/ext/carecomp_sc__fill_1.rc.spice, ss_current_a=0.0, ss_seconds=7.7, tt_current_a=0.0, tt_seconds=8.4, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__inv_2 | pass | margin_frac=0.1, netlist=rc, netlist_file=/tmp/ci.iAVn/p/build/cells/inv_2/ext/carecomp_sc__inv_2.rc.spice, ss_seconds=7.5, ss_worst_level_v=1.799992, ss_worst_margin_v=0.179992, ss_worst_output=Y, ss_worst_vector=A=0, ss_worst_window=2, tt_seconds=8.4, tt_worst_level_v=1.799998, tt_worst_margin_v=0.179998, tt_worst_output=Y, tt_worst_vector=A=0, tt_worst_window=2, vectors=2, verilog=match, windows=3, worst_corner=ss, worst_margin_v=0.179992 |  |
| sim | carecomp_sc__tap_1 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=/tmp/ci.iAVn/p/build/cells/tap_1/ext/carecomp_sc__tap_1.rc.spice, ss_current_a=0.0, ss_seconds=7.8, tt_current_a=0.0, tt_seconds=8.4, worst_corner=tt, worst_current_a=0.0 |  |
| lef | carecomp_sc | pass | macros=4 |  |
| lef | carecomp_sc__buf_4 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fill_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=4, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__inv_2 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__tap_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=2, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| liberty | carecomp_sc__buf_4/ss | pass | A.capacitance=0.005562, A.capacitance_bench=0.005562, A.fall_capacitance=0.005552, A.fall_capacitance_bench=0.005552, A.rise_capacitance=0.005572, A.rise_capacitance_bench=0.005572, cell_fall@0.12ns_0.058pF=0.183352, cell_fall@0.12ns_0.058pF_bench=0.18335, cell_fall@1.2ns_0.15pF=0.443151, cell_fall@1.2ns_0.15pF_bench=0.44315, cell_leakage_power=12.7478, cell_leakage_power_bench=12.747778, cell_rise@0.12ns_0.058pF=0.188761, cell_rise@0.12ns_0.058pF_bench=0.188761, cell_rise@1.2ns_0.15pF=0.458749, cell_rise@1.2ns_0.15pF_bench=0.45875, fall_power@0.12ns_0.058pF=-0.051706, fall_power@0.12ns_0.058pF_bench=-0.051685, fall_transition@0.12ns_0.058pF=0.093521, fall_transition@0.12ns_0.058pF_bench=0.09352, fall_transition@1.2ns_0.15pF=0.222824, fall_transition@1.2ns_0.15pF_bench=0.22282, leakage[!A]=16.9773, leakage[!A]_bench=16.977296, leakage[A]=8.51827, leakage[A]_bench=8.518261, regen_diffs=0, rise_power@0.12ns_0.058pF=0.118697, rise_power@0.12ns_0.058pF_bench=0.118718, rise_transition@0.12ns_0.058pF=0.146373, rise_transition@0.12ns_0.058pF_bench=0.146373, rise_transition@1.2ns_0.15pF=0.357719, rise_transition@1.2ns_0.15pF_bench=0.35772, timing_sense=positive_unate, timing_sense_bench=positive_unate, worst_delay_ns=0.458749 |  |
| liberty | carecomp_sc__buf_4/tt | pass | A.capacitance=0.005529, A.capacitance_bench=0.005529, A.fall_capacitance=0.00554, A.fall_capacitance_bench=0.00554, A.rise_capacitance=0.005517, A.rise_capacitance_bench=0.005517, cell_fall@0.12ns_0.058pF=0.164148, cell_fall@0.12ns_0.058pF_bench=0.16415, cell_fall@1.2ns_0.15pF=0.427418, cell_fall@1.2ns_0.15pF_bench=0.42742, cell_leakage_power=1.59099, cell_leakage_power_bench=1.59099, cell_rise@0.12ns_0.058pF=0.171095, cell_rise@0.12ns_0.058pF_bench=0.171094, cell_rise@1.2ns_0.15pF=0.395381, cell_rise@1.2ns_0.15pF_bench=0.39538, fall_power@0.12ns_0.058pF=-0.052863, fall_power@0.12ns_0.058pF_bench=-0.052774, fall_transition@0.12ns_0.058pF=0.0753, fall_transition@0.12ns_0.058pF_bench=0.0753, fall_transition@1.2ns_0.15pF=0.179735, fall_transition@1.2ns_0.15pF_bench=0.17974, leakage[!A]=2.11432, leakage[!A]_bench=2.114318, leakage[A]=1.06766, leakage[A]_bench=1.067661, regen_diffs=0, rise_power@0.12ns_0.058pF=0.117875, rise_power@0.12ns_0.058pF_bench=0.117968, rise_transition@0.12ns_0.058pF=0.136057, rise_transition@0.12ns_0.058pF_bench=0.136057, rise_transition@1.2ns_0.15pF=0.334177, rise_transition@1.2ns_0.15pF_bench=0.33417, timing_sense=positive_unate, timing_sense_bench=positive_unate, worst_delay_ns=0.427418 |  |
| liberty | carecomp_sc__fill_1/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_1/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__inv_2/ss | pass | A.capacitance=0.005759, A.capacitance_bench=0.005759, A.fall_capacitance=0.005761, A.fall_capacitance_bench=0.005761, A.rise_capacitance=0.005756, A.rise_capacitance_bench=0.005756, cell_fall@0.12ns_0.058pF=0.171244, cell_fall@0.12ns_0.058pF_bench=0.171244, cell_fall@1.2ns_0.15pF=0.736974, cell_fall@1.2ns_0.15pF_bench=0.73697, cell_leakage_power=4.24925, cell_leakage_power_bench=4.249253, cell_rise@0.12ns_0.058pF=0.228239, cell_rise@0.12ns_0.058pF_bench=0.22824, cell_rise@1.2ns_0.15pF=0.899199, cell_rise@1.2ns_0.15pF_bench=0.8992, fall_power@0.12ns_0.058pF=-0.097021, fall_power@0.12ns_0.058pF_bench=-0.09699, fall_transition@0.12ns_0.058pF=0.161132, fall_transition@0.12ns_0.058pF_bench=0.161132, fall_transition@1.2ns_0.15pF=0.566458, fall_transition@1.2ns_0.15pF_bench=0.56646, leakage[!A]=0.019727, leakage[!A]_bench=0.019727, leakage[A]=8.47877, leakage[A]_bench=8.478779, regen_diffs=0, rise_power@0.12ns_0.058pF=0.10993, rise_power@0.12ns_0.058pF_bench=0.109962, rise_transition@0.12ns_0.058pF=0.270534, rise_transition@0.12ns_0.058pF_bench=0.27053, rise_transition@1.2ns_0.15pF=0.803688, rise_transition@1.2ns_0.15pF_bench=0.80369, timing_sense=negative_unate, timing_sense_bench=negative_unate, worst_delay_ns=0.899199 |  |
| liberty | carecomp_sc__inv_2/tt | pass | A.capacitance=0.005751, A.capacitance_bench=0.005751, A.fall_capacitance=0.005748, A.fall_capacitance_bench=0.005748, A.rise_capacitance=0.005755, A.rise_capacitance_bench=0.005755, cell_fall@0.12ns_0.058pF=0.143935, cell_fall@0.12ns_0.058pF_bench=0.143934, cell_fall@1.2ns_0.15pF=0.636902, cell_fall@1.2ns_0.15pF_bench=0.6369, cell_leakage_power=0.530321, cell_leakage_power_bench=0.530321, cell_rise@0.12ns_0.058pF=0.219576, cell_rise@0.12ns_0.058pF_bench=0.21958, cell_rise@1.2ns_0.15pF=0.895003, cell_rise@1.2ns_0.15pF_bench=0.895, fall_power@0.12ns_0.058pF=-0.097239, fall_power@0.12ns_0.058pF_bench=-0.097204, fall_transition@0.12ns_0.058pF=0.126987, fall_transition@0.12ns_0.058pF_bench=0.126988, fall_transition@1.2ns_0.15pF=0.505517, fall_transition@1.2ns_0.15pF_bench=0.50552, leakage[!A]=0.006995, leakage[!A]_bench=0.006995, leakage[A]=1.05365, leakage[A]_bench=1.053646, regen_diffs=0, rise_power@0.12ns_0.058pF=0.109346, rise_power@0.12ns_0.058pF_bench=0.109383, rise_transition@0.12ns_0.058pF=0.252824, rise_transition@0.12ns_0.058pF_bench=0.25282, rise_transition@1.2ns_0.15pF=0.761606, rise_transition@1.2ns_0.15pF_bench=0.76161, timing_sense=negative_unate, timing_sense_bench=negative_unate, worst_delay_ns=0.895003 |  |
| liberty | carecomp_sc__tap_1/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__tap_1/tt | pass | regen_diffs=0 |  |
| liberty | liberty_opensta | pass | files=4 |  |
| block | spine.drc_klayout | pass | categories=236, merged_layers=31, report=/tmp/ci.iAVn/p/build/block/drc_klayout/spine.lyrdb, seconds=6.19, violations=0 |  |
| block | spine.drc_magic | pass | merged_layers=31, offgrid_snapped=0, report=/tmp/ci.iAVn/p/build/block/drc_magic/spine.magic_drc.rpt, seconds=1.92, violations=0 |  |
| block | spine.lvs | pass | json_property_errors=0, merged_devices_layout=40, merged_devices_schematic=40, merged_layers=31, nets_layout=48, nets_schematic=48, property_errors=0, seconds=0.89 |  |
| block | spine.pnr | pass | drvs=0, instances=260, n_buf_4=15, n_fill_1=215, n_inv_2=25, n_tap_1=5, rows=8, seconds=1.44, warnings=11 |  |
| block | spine.rcx | pass | seconds=0.36, ss_nets=46, ss_rules=rules.openrcx.sky130A.max.calibre, tt_nets=46, tt_rules=rules.openrcx.sky130A.nom.calibre |  |
| block | spine.sta | pass | max_cap_violations=0, max_slew_violations=0, seconds=0.15, worst_hold_corner=tt, worst_hold_slack_ns=0.6786, worst_setup_corner=ss, worst_setup_slack_ns=1.0609 |  |
| block | spine.sta_spice | pass | seconds=33.79, ss_path=a4 -> y9, ss_rel_fall=-0.063, ss_rel_rise=-0.0519, ss_slower_edge_spice=rise, ss_slower_edge_sta=rise, ss_spice_fall_ns=0.497, ss_spice_rise_ns=0.5415, ss_sta_fall_ns=0.4657, ss_sta_rise_ns=0.5134, tolerance_rel=0.1, tt_path=a4 -> y9, tt_rel_fall=-0.0608, tt_rel_rise=-0.0504, tt_slower_edge_spice=rise, tt_slower_edge_sta=rise, tt_spice_fall_ns=0.4272, tt_spice_rise_ns=0.4826, tt_sta_fall_ns=0.4012, tt_sta_rise_ns=0.4583 |  |
| block | spine.sta_ss | pass | endpoints=11, hold_slack_ns=0.7239, liberty=/tmp/ci.iAVn/p/lib/carecomp_sc__ss_100C_1v80.lib, max_cap_violations=0, max_slew_violations=0, seconds=0.08, setup_slack_ns=1.0609 |  |
| block | spine.sta_tt | pass | endpoints=11, hold_slack_ns=0.6786, liberty=/tmp/ci.iAVn/p/lib/carecomp_sc__tt_025C_1v80.lib, max_cap_violations=0, max_slew_violations=0, seconds=0.07, setup_slack_ns=1.1188 |  |
