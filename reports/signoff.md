# carecomp sign-off report

Made by `make flow` at commit 2ccd5da, 2026-12-17 17:49 UTC. Flow exit status 0. Files are named by their path inside the build folder.

| step | subject | verdict | figures | reasons |
|---|---|---|---|---|
| gds | abut_array | pass | instances=24, width_um=30.24 |  |
| gds | carecomp_sc__buf_4 | pass | devices=12, sites=7.0, width_um=3.36 |  |
| gds | carecomp_sc__fa_1 | pass | devices=28, sites=15.0, width_um=7.2 |  |
| gds | carecomp_sc__fill_1 | pass | devices=0, sites=1.0, width_um=0.48 |  |
| gds | carecomp_sc__fill_2 | pass | devices=0, sites=2.0, width_um=0.96 |  |
| gds | carecomp_sc__fill_4 | pass | devices=0, sites=4.0, width_um=1.92 |  |
| gds | carecomp_sc__fill_8 | pass | devices=0, sites=8.0, width_um=3.84 |  |
| gds | carecomp_sc__inv_2 | pass | devices=4, sites=3.0, width_um=1.44 |  |
| gds | carecomp_sc__mux2tg_1 | pass | devices=4, sites=5.0, width_um=2.4 |  |
| gds | carecomp_sc__tap_1 | pass | devices=0, sites=1.0, width_um=0.48 |  |
| gds | carecomp_sc__tie_1 | pass | devices=4, sites=3.0, width_um=1.44 |  |
| gds | carecomp_sc__xnx2_1 | pass | devices=18, sites=13.0, width_um=6.24 |  |
| gds | tit_buf_4 | pass | instances=3, width_um=4.32 |  |
| gds | tit_fa_1 | pass | instances=3, width_um=8.16 |  |
| gds | tit_fill_1 | pass | instances=3, width_um=1.44 |  |
| gds | tit_fill_2 | pass | instances=3, width_um=1.92 |  |
| gds | tit_fill_4 | pass | instances=3, width_um=2.88 |  |
| gds | tit_fill_8 | pass | instances=3, width_um=4.8 |  |
| gds | tit_inv_2 | pass | instances=3, width_um=2.4 |  |
| gds | tit_mux2tg_1 | pass | instances=3, width_um=3.36 |  |
| gds | tit_tie_1 | pass | instances=3, width_um=2.4 |  |
| gds | tit_xnx2_1 | pass | instances=3, width_um=7.2 |  |
| drc_magic | abut_array | pass | offgrid_snapped=0, report=arrays/drc_magic/abut_array/abut_array.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_buf_4 | pass | offgrid_snapped=0, report=cells/buf_4/drc_magic/tit_buf_4.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fa_1 | pass | offgrid_snapped=0, report=cells/fa_1/drc_magic/tit_fa_1.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fill_1 | pass | offgrid_snapped=0, report=cells/fill_1/drc_magic/tit_fill_1.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fill_2 | pass | offgrid_snapped=0, report=cells/fill_2/drc_magic/tit_fill_2.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fill_4 | pass | offgrid_snapped=0, report=cells/fill_4/drc_magic/tit_fill_4.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_fill_8 | pass | offgrid_snapped=0, report=cells/fill_8/drc_magic/tit_fill_8.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_inv_2 | pass | offgrid_snapped=0, report=cells/inv_2/drc_magic/tit_inv_2.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_mux2tg_1 | pass | offgrid_snapped=0, report=cells/mux2tg_1/drc_magic/tit_mux2tg_1.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_tie_1 | pass | offgrid_snapped=0, report=cells/tie_1/drc_magic/tit_tie_1.magic_drc.rpt, violations=0 |  |
| drc_magic | tit_xnx2_1 | pass | offgrid_snapped=0, report=cells/xnx2_1/drc_magic/tit_xnx2_1.magic_drc.rpt, violations=0 |  |
| drc_klayout | abut_array | pass | categories=236, report=arrays/drc_klayout/abut_array/abut_array.lyrdb, violations=0 |  |
| drc_klayout | tit_buf_4 | pass | categories=236, report=cells/buf_4/drc_klayout/tit_buf_4.lyrdb, violations=0 |  |
| drc_klayout | tit_fa_1 | pass | categories=236, report=cells/fa_1/drc_klayout/tit_fa_1.lyrdb, violations=0 |  |
| drc_klayout | tit_fill_1 | pass | categories=236, report=cells/fill_1/drc_klayout/tit_fill_1.lyrdb, violations=0 |  |
| drc_klayout | tit_fill_2 | pass | categories=236, report=cells/fill_2/drc_klayout/tit_fill_2.lyrdb, violations=0 |  |
| drc_klayout | tit_fill_4 | pass | categories=236, report=cells/fill_4/drc_klayout/tit_fill_4.lyrdb, violations=0 |  |
| drc_klayout | tit_fill_8 | pass | categories=236, report=cells/fill_8/drc_klayout/tit_fill_8.lyrdb, violations=0 |  |
| drc_klayout | tit_inv_2 | pass | categories=236, report=cells/inv_2/drc_klayout/tit_inv_2.lyrdb, violations=0 |  |
| drc_klayout | tit_mux2tg_1 | pass | categories=236, report=cells/mux2tg_1/drc_klayout/tit_mux2tg_1.lyrdb, violations=0 |  |
| drc_klayout | tit_tie_1 | pass | categories=236, report=cells/tie_1/drc_klayout/tit_tie_1.lyrdb, violations=0 |  |
| drc_klayout | tit_xnx2_1 | pass | categories=236, report=cells/xnx2_1/drc_klayout/tit_xnx2_1.lyrdb, violations=0 |  |
| kitxor | carecomp_sc__buf_4 | pass | compared=240, least_screen_bound=0.051902, least_xored_kit_cell=sky130_fd_sc_hs__o21ai_2, least_xored_orientation=r0, least_xored_ratio=0.336514, limit=0.05, screened_out=1140 |  |
| kitxor | carecomp_sc__fa_1 | pass | compared=8, least_screen_bound=0.05397, least_xored_kit_cell=sky130_fd_sc_hd__fa_1, least_xored_orientation=r0, least_xored_ratio=0.682645, limit=0.05, screened_out=1169 |  |
| kitxor | carecomp_sc__fill_1 | pass | compared=0, least_screen_bound=0.071429, least_xored_kit_cell=None, least_xored_orientation=None, least_xored_ratio=None, limit=0.05, screened_out=1170 | every kit cell's area bound is at or over 0.05: none can be a near copy |
| kitxor | carecomp_sc__fill_2 | pass | compared=0, least_screen_bound=0.071429, least_xored_kit_cell=None, least_xored_orientation=None, least_xored_ratio=None, limit=0.05, screened_out=1170 | every kit cell's area bound is at or over 0.05: none can be a near copy |
| kitxor | carecomp_sc__fill_4 | pass | compared=0, least_screen_bound=0.071429, least_xored_kit_cell=None, least_xored_orientation=None, least_xored_ratio=None, limit=0.05, screened_out=1170 | every kit cell's area bound is at or over 0.05: none can be a near copy |
| kitxor | carecomp_sc__fill_8 | pass | compared=0, least_screen_bound=0.071429, least_xored_kit_cell=None, least_xored_orientation=None, least_xored_ratio=None, limit=0.05, screened_out=1170 | every kit cell's area bound is at or over 0.05: none can be a near copy |
| kitxor | carecomp_sc__inv_2 | pass | compared=16, least_screen_bound=0.052924, least_xored_kit_cell=sky130_fd_sc_hd__inv_2, least_xored_orientation=r0, least_xored_ratio=0.502518, limit=0.05, screened_out=1168 |  |
| kitxor | carecomp_sc__mux2tg_1 | pass | compared=80, least_screen_bound=0.050122, least_xored_kit_cell=sky130_fd_sc_hs__clkbuf_1, least_xored_orientation=m90, least_xored_ratio=0.579166, limit=0.05, screened_out=1160 |  |
| kitxor | carecomp_sc__tap_1 | pass | compared=16, least_screen_bound=0.059207, least_xored_kit_cell=sky130_fd_sc_hd__tap_1, least_xored_orientation=r0, least_xored_ratio=0.683092, limit=0.05, screened_out=1168 |  |
| kitxor | carecomp_sc__tie_1 | pass | compared=24, least_screen_bound=0.051925, least_xored_kit_cell=sky130_fd_sc_hd__clkbuf_1, least_xored_orientation=m90, least_xored_ratio=0.59618, limit=0.05, screened_out=1167 |  |
| kitxor | carecomp_sc__xnx2_1 | pass | compared=440, least_screen_bound=0.05011, least_xored_kit_cell=sky130_fd_sc_hs__ebufn_4, least_xored_orientation=m90, least_xored_ratio=0.454357, limit=0.05, screened_out=1115 |  |
| extract | carecomp_sc__buf_4 | pass | devices=12, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=12, modes=lvs+pex+rc, pex_C=21, pex_R=0, pex_devices=12, rc_C=103, rc_R=105, rc_devices=12 |  |
| extract | carecomp_sc__fa_1 | pass | devices=28, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=28, modes=lvs+pex+rc, pex_C=137, pex_R=0, pex_devices=28, rc_C=217, rc_R=205, rc_devices=28 |  |
| extract | carecomp_sc__fill_1 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=6, pex_R=0, pex_devices=0, rc_C=6, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__fill_2 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=6, pex_R=0, pex_devices=0, rc_C=6, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__fill_4 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=6, pex_R=0, pex_devices=0, rc_C=6, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__fill_8 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=6, pex_R=0, pex_devices=0, rc_C=6, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__inv_2 | pass | devices=4, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=4, modes=lvs+pex+rc, pex_C=15, pex_R=0, pex_devices=4, rc_C=36, rc_R=23, rc_devices=4 |  |
| extract | carecomp_sc__mux2tg_1 | pass | devices=4, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=4, modes=lvs+pex+rc, pex_C=36, pex_R=0, pex_devices=4, rc_C=58, rc_R=25, rc_devices=4 |  |
| extract | carecomp_sc__tap_1 | pass | devices=0, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=0, modes=lvs+pex+rc, pex_C=1, pex_R=0, pex_devices=0, rc_C=1, rc_R=0, rc_devices=0 |  |
| extract | carecomp_sc__tie_1 | pass | devices=4, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=4, modes=lvs+pex+rc, pex_C=26, pex_R=0, pex_devices=4, rc_C=31, rc_R=18, rc_devices=4 |  |
| extract | carecomp_sc__xnx2_1 | pass | devices=18, devices_agree=True, lvs_C=0, lvs_R=0, lvs_devices=18, modes=lvs+pex+rc, pex_C=28, pex_R=0, pex_devices=18, rc_C=136, rc_R=124, rc_devices=18 |  |
| extract | tap_tie | pass | tap=carecomp_sc__tap_1, tit_buf_4=tied, tit_buf_4.nfet_body_net=VSUBS, tit_buf_4.nfet_body_on_VGND=True, tit_buf_4.nfets=6, tit_buf_4.pfet_body_net=carecomp_sc__buf_4_0/VPB, tit_buf_4.pfet_body_on_VPWR=True, tit_buf_4.pfets=6, tit_fa_1=tied, tit_fa_1.nfet_body_net=VSUBS, tit_fa_1.nfet_body_on_VGND=True, tit_fa_1.nfets=14, tit_fa_1.pfet_body_net=carecomp_sc__fa_1_0/VPB, tit_fa_1.pfet_body_on_VPWR=True, tit_fa_1.pfets=14, tit_inv_2=tied, tit_inv_2.nfet_body_net=VSUBS, tit_inv_2.nfet_body_on_VGND=True, tit_inv_2.nfets=2, tit_inv_2.pfet_body_net=carecomp_sc__inv_2_0/VPB, tit_inv_2.pfet_body_on_VPWR=True, tit_inv_2.pfets=2, tit_mux2tg_1=tied, tit_mux2tg_1.nfet_body_net=VSUBS, tit_mux2tg_1.nfet_body_on_VGND=True, tit_mux2tg_1.nfets=2, tit_mux2tg_1.pfet_body_net=carecomp_sc__tap_1_1/VPWR, tit_mux2tg_1.pfet_body_on_VPWR=True, tit_mux2tg_1.pfets=2, tit_tie_1=tied, tit_tie_1.nfet_body_net=VSUBS, tit_tie_1.nfet_body_on_VGND=True, tit_tie_1.nfets=2, tit_tie_1.pfet_body_net=carecomp_sc__tie_1_0/VPB, tit_tie_1.pfet_body_on_VPWR=True, tit_tie_1.pfets=2, tit_xnx2_1=tied, tit_xnx2_1.nfet_body_net=VSUBS, tit_xnx2_1.nfet_body_on_VGND=True, tit_xnx2_1.nfets=9, tit_xnx2_1.pfet_body_net=carecomp_sc__xnx2_1_0/VPB, tit_xnx2_1.pfet_body_on_VPWR=True, tit_xnx2_1.pfets=9 | in every tap sandwich the logic cell's pfet bodies are on the VPWR net and its nfet bodies on the VGND net; alone, the cell's body pins are separate ports |
| lvs | carecomp_sc__buf_4 | pass | compare=netgen, devices_layout=12, devices_schematic=12, json_property_errors=0, merged_devices_layout=4, merged_devices_schematic=4, nets_layout=7, nets_schematic=7, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fa_1 | pass | compare=netgen, devices_layout=28, devices_schematic=28, json_property_errors=0, merged_devices_layout=28, merged_devices_schematic=28, nets_layout=21, nets_schematic=21, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fill_1 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fill_2 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fill_4 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__fill_8 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__inv_2 | pass | compare=netgen, devices_layout=4, devices_schematic=4, json_property_errors=0, merged_devices_layout=2, merged_devices_schematic=2, nets_layout=6, nets_schematic=6, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__mux2tg_1 | pass | compare=netgen, devices_layout=4, devices_schematic=4, json_property_errors=0, merged_devices_layout=4, merged_devices_schematic=4, nets_layout=7, nets_schematic=7, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__tap_1 | pass | compare=ports and pin wrapper (no devices on either side), devices_layout=0, devices_schematic=0, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__tie_1 | pass | compare=netgen, devices_layout=4, devices_schematic=4, json_property_errors=0, merged_devices_layout=4, merged_devices_schematic=4, nets_layout=8, nets_schematic=8, pin_check=pass, property_errors=0 |  |
| lvs | carecomp_sc__xnx2_1 | pass | compare=netgen, devices_layout=18, devices_schematic=18, json_property_errors=0, merged_devices_layout=6, merged_devices_schematic=6, nets_layout=8, nets_schematic=8, pin_check=pass, property_errors=0 |  |
| sim | carecomp_sc__buf_4.function_corners | pass | corners=sf_m40,sf_100,fs_m40,fs_100,ff_m40, failing_corners=none, ff_m40_seconds=7.3, ff_m40_worst_level_v=0.0, ff_m40_worst_margin_v=0.18, ff_m40_worst_output=X, ff_m40_worst_vector=A=0, ff_m40_worst_window=2, fs_100_seconds=8.9, fs_100_worst_level_v=8.2e-05, fs_100_worst_margin_v=0.179918, fs_100_worst_output=X, fs_100_worst_vector=A=0, fs_100_worst_window=2, fs_m40_seconds=8.1, fs_m40_worst_level_v=0.0, fs_m40_worst_margin_v=0.18, fs_m40_worst_output=X, fs_m40_worst_vector=A=0, fs_m40_worst_window=0, margin_frac=0.1, netlist=rc, netlist_file=cells/buf_4/ext/carecomp_sc__buf_4.rc.spice, sf_100_seconds=7.0, sf_100_worst_level_v=6e-06, sf_100_worst_margin_v=0.179994, sf_100_worst_output=X, sf_100_worst_vector=A=0, sf_100_worst_window=2, sf_m40_seconds=6.7, sf_m40_worst_level_v=0.0, sf_m40_worst_margin_v=0.18, sf_m40_worst_output=X, sf_m40_worst_vector=A=0, sf_m40_worst_window=0, windows=3, worst_corner=fs_100, worst_margin_v=0.179918 |  |
| sim | carecomp_sc__buf_4 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/buf_4/ext/carecomp_sc__buf_4.rc.spice, ss_seconds=7.9, ss_worst_level_v=5e-06, ss_worst_margin_v=0.179995, ss_worst_output=X, ss_worst_vector=A=0, ss_worst_window=2, tt_seconds=7.3, tt_worst_level_v=0.0, tt_worst_margin_v=0.18, tt_worst_output=X, tt_worst_vector=A=0, tt_worst_window=0, vectors=2, verilog=match, windows=3, worst_corner=ss, worst_margin_v=0.179995 |  |
| sim | carecomp_sc__fa_1.function_corners | pass | corners=sf_m40,sf_100,fs_m40,fs_100,ff_m40, failing_corners=none, ff_m40_seconds=9.0, ff_m40_worst_level_v=1.783824, ff_m40_worst_margin_v=0.163824, ff_m40_worst_output=SUM, ff_m40_worst_vector=A=0 B=1 CIN=0, ff_m40_worst_window=3, fs_100_seconds=8.7, fs_100_worst_level_v=1.785956, fs_100_worst_margin_v=0.165956, fs_100_worst_output=SUM, fs_100_worst_vector=A=0 B=1 CIN=0, fs_100_worst_window=3, fs_m40_seconds=8.1, fs_m40_worst_level_v=1.783337, fs_m40_worst_margin_v=0.163337, fs_m40_worst_output=SUM, fs_m40_worst_vector=A=0 B=1 CIN=0, fs_m40_worst_window=3, margin_frac=0.1, netlist=rc, netlist_file=cells/fa_1/ext/carecomp_sc__fa_1.rc.spice, sf_100_seconds=7.7, sf_100_worst_level_v=1.763806, sf_100_worst_margin_v=0.143806, sf_100_worst_output=SUM, sf_100_worst_vector=A=0 B=1 CIN=0, sf_100_worst_window=3, sf_m40_seconds=8.0, sf_m40_worst_level_v=1.717613, sf_m40_worst_margin_v=0.097613, sf_m40_worst_output=SUM, sf_m40_worst_vector=A=0 B=1 CIN=0, sf_m40_worst_window=3, windows=9, worst_corner=sf_m40, worst_margin_v=0.097613 |  |
| sim | carecomp_sc__fa_1 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/fa_1/ext/carecomp_sc__fa_1.rc.spice, ss_seconds=7.1, ss_worst_level_v=1.747875, ss_worst_margin_v=0.127875, ss_worst_output=SUM, ss_worst_vector=A=0 B=1 CIN=0, ss_worst_window=3, tt_seconds=7.5, tt_worst_level_v=1.773443, tt_worst_margin_v=0.153443, tt_worst_output=SUM, tt_worst_vector=A=0 B=1 CIN=0, tt_worst_window=3, vectors=8, verilog=match, windows=9, worst_corner=ss, worst_margin_v=0.127875 |  |
| sim | carecomp_sc__fill_1 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/fill_1/ext/carecomp_sc__fill_1.rc.spice, ss_current_a=0.0, ss_seconds=6.4, tt_current_a=0.0, tt_seconds=7.1, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__fill_2 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/fill_2/ext/carecomp_sc__fill_2.rc.spice, ss_current_a=0.0, ss_seconds=4.9, tt_current_a=0.0, tt_seconds=6.0, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__fill_4 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/fill_4/ext/carecomp_sc__fill_4.rc.spice, ss_current_a=0.0, ss_seconds=6.2, tt_current_a=0.0, tt_seconds=7.4, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__fill_8 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/fill_8/ext/carecomp_sc__fill_8.rc.spice, ss_current_a=0.0, ss_seconds=6.7, tt_current_a=0.0, tt_seconds=5.4, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__inv_2.function_corners | pass | corners=sf_m40,sf_100,fs_m40,fs_100,ff_m40, failing_corners=none, ff_m40_seconds=6.4, ff_m40_worst_level_v=1.799999, ff_m40_worst_margin_v=0.179999, ff_m40_worst_output=Y, ff_m40_worst_vector=A=0, ff_m40_worst_window=2, fs_100_seconds=6.0, fs_100_worst_level_v=7.9e-05, fs_100_worst_margin_v=0.179921, fs_100_worst_output=Y, fs_100_worst_vector=A=1, fs_100_worst_window=1, fs_m40_seconds=6.5, fs_m40_worst_level_v=1.799999, fs_m40_worst_margin_v=0.179999, fs_m40_worst_output=Y, fs_m40_worst_vector=A=0, fs_m40_worst_window=2, margin_frac=0.1, netlist=rc, netlist_file=cells/inv_2/ext/carecomp_sc__inv_2.rc.spice, sf_100_seconds=4.8, sf_100_worst_level_v=1.799994, sf_100_worst_margin_v=0.179994, sf_100_worst_output=Y, sf_100_worst_vector=A=0, sf_100_worst_window=2, sf_m40_seconds=5.7, sf_m40_worst_level_v=1.799987, sf_m40_worst_margin_v=0.179987, sf_m40_worst_output=Y, sf_m40_worst_vector=A=0, sf_m40_worst_window=2, windows=3, worst_corner=fs_100, worst_margin_v=0.179921 |  |
| sim | carecomp_sc__inv_2 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/inv_2/ext/carecomp_sc__inv_2.rc.spice, ss_seconds=6.5, ss_worst_level_v=1.799992, ss_worst_margin_v=0.179992, ss_worst_output=Y, ss_worst_vector=A=0, ss_worst_window=2, tt_seconds=6.3, tt_worst_level_v=1.799998, tt_worst_margin_v=0.179998, tt_worst_output=Y, tt_worst_vector=A=0, tt_worst_window=2, vectors=2, verilog=match, windows=3, worst_corner=ss, worst_margin_v=0.179992 |  |
| sim | carecomp_sc__mux2tg_1.function_corners | pass | corners=sf_m40,sf_100,fs_m40,fs_100,ff_m40, failing_corners=none, ff_m40_seconds=7.5, ff_m40_worst_level_v=1.796131, ff_m40_worst_margin_v=0.176131, ff_m40_worst_output=X, ff_m40_worst_vector=A0=1 A1=0 S=0 SN=1, ff_m40_worst_window=7, fs_100_seconds=6.3, fs_100_worst_level_v=1.79593, fs_100_worst_margin_v=0.17593, fs_100_worst_output=X, fs_100_worst_vector=A0=1 A1=0 S=0 SN=1, fs_100_worst_window=7, fs_m40_seconds=5.5, fs_m40_worst_level_v=1.795901, fs_m40_worst_margin_v=0.175901, fs_m40_worst_output=X, fs_m40_worst_vector=A0=1 A1=0 S=0 SN=1, fs_m40_worst_window=7, margin_frac=0.1, netlist=rc, netlist_file=cells/mux2tg_1/ext/carecomp_sc__mux2tg_1.rc.spice, sf_100_seconds=5.3, sf_100_worst_level_v=1.791893, sf_100_worst_margin_v=0.171893, sf_100_worst_output=X, sf_100_worst_vector=A0=1 A1=0 S=0 SN=1, sf_100_worst_window=7, sf_m40_seconds=6.2, sf_m40_worst_level_v=1.787388, sf_m40_worst_margin_v=0.167388, sf_m40_worst_output=X, sf_m40_worst_vector=A0=1 A1=0 S=0 SN=1, sf_m40_worst_window=7, windows=9, worst_corner=sf_m40, worst_margin_v=0.167388 |  |
| sim | carecomp_sc__mux2tg_1 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/mux2tg_1/ext/carecomp_sc__mux2tg_1.rc.spice, ss_seconds=7.1, ss_worst_level_v=1.78905, ss_worst_margin_v=0.16905, ss_worst_output=X, ss_worst_vector=A0=1 A1=0 S=0 SN=1, ss_worst_window=7, tt_seconds=5.3, tt_worst_level_v=1.793822, tt_worst_margin_v=0.173822, tt_worst_output=X, tt_worst_vector=A0=1 A1=0 S=0 SN=1, tt_worst_window=7, vectors=8, verilog=match, windows=9, worst_corner=ss, worst_margin_v=0.16905 |  |
| sim | carecomp_sc__tap_1 | pass | devices=0, limit_a=1e-09, netlist=rc, netlist_file=cells/tap_1/ext/carecomp_sc__tap_1.rc.spice, ss_current_a=0.0, ss_seconds=7.7, tt_current_a=0.0, tt_seconds=5.5, worst_corner=tt, worst_current_a=0.0 |  |
| sim | carecomp_sc__tie_1 | pass | load_current_a=1e-05, margin_frac=0.1, netlist=rc, netlist_file=cells/tie_1/ext/carecomp_sc__tie_1.rc.spice, ss_HI_v=1.741818, ss_LO_v=0.031856, ss_seconds=6.6, ss_vpwr_current_a=2e-05, tt_HI_v=1.747897, tt_LO_v=0.023386, tt_seconds=6.2, tt_vpwr_current_a=2e-05, verilog=match, worst_corner=ss, worst_level_v=1.741818, worst_margin_v=0.121818, worst_output=HI |  |
| sim | carecomp_sc__xnx2_1.function_corners | FAIL | corners=sf_m40,sf_100,fs_m40,fs_100,ff_m40, failing_corners=sf_m40,fs_m40, ff_m40_seconds=7.0, ff_m40_worst_level_v=1.653782, ff_m40_worst_margin_v=0.033782, ff_m40_worst_output=XN, ff_m40_worst_vector=A=0 B=0, ff_m40_worst_window=4, fs_100_seconds=6.2, fs_100_worst_level_v=1.798094, fs_100_worst_margin_v=0.178094, fs_100_worst_output=XN, fs_100_worst_vector=A=1 B=1, fs_100_worst_window=2, fs_m40_seconds=6.5, fs_m40_worst_level_v=0.949495, fs_m40_worst_margin_v=-0.769495, fs_m40_worst_output=X, fs_m40_worst_vector=A=1 B=1, fs_m40_worst_window=2, margin_frac=0.1, netlist=rc, netlist_file=cells/xnx2_1/ext/carecomp_sc__xnx2_1.rc.spice, sf_100_seconds=7.2, sf_100_worst_level_v=1.791049, sf_100_worst_margin_v=0.171049, sf_100_worst_output=XN, sf_100_worst_vector=A=0 B=0, sf_100_worst_window=4, sf_m40_seconds=5.5, sf_m40_worst_level_v=0.016387, sf_m40_worst_margin_v=-1.603613, sf_m40_worst_output=XN, sf_m40_worst_vector=A=0 B=0, sf_m40_worst_window=4, windows=5, worst_corner=sf_m40, worst_margin_v=-1.603613 | failing corners: sf_m40, fs_m40; sf_m40: window 4 (A=0 B=0) output X = 0.9661 V, expected low (outside the margin by 786.1 mV); sf_m40: window 4 (A=0 B=0) output XN = 0.0164 V, expected high (outside the margin by 1603.6 mV); fs_m40: window 2 (A=1 B=1) output X = 0.9495 V, expected low (outside the  |
| sim | carecomp_sc__xnx2_1 | pass | margin_frac=0.1, netlist=rc, netlist_file=cells/xnx2_1/ext/carecomp_sc__xnx2_1.rc.spice, ss_seconds=7.6, ss_worst_level_v=1.781568, ss_worst_margin_v=0.161568, ss_worst_output=XN, ss_worst_vector=A=0 B=0, ss_worst_window=4, tt_seconds=7.8, tt_worst_level_v=1.744906, tt_worst_margin_v=0.124906, tt_worst_output=XN, tt_worst_vector=A=0 B=0, tt_worst_window=4, vectors=4, verilog=match, windows=5, worst_corner=tt, worst_margin_v=0.124906 |  |
| lef | carecomp_sc | pass | macros=11 |  |
| lef | carecomp_sc__buf_4 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fa_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=9, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fill_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=4, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fill_2 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=4, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fill_4 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=4, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__fill_8 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=4, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__inv_2 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__mux2tg_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=9, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__tap_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=2, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__tie_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=6, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| lef | carecomp_sc__xnx2_1 | pass | pin_off_metal_max_um2=0.0, pin_off_metal_um2=0.0, pin_off_metal_worst=-, pins=8, xor_area_max_um2=0.0, xor_area_um2=0.0, xor_worst=- |  |
| liberty | carecomp_sc__buf_4/ss | pass | A->X.cell_fall@0.12ns_0.058pF=0.183352, A->X.cell_fall@0.12ns_0.058pF_bench=0.183296, A->X.cell_fall@1.5ns_0.33pF=0.648973, A->X.cell_fall@1.5ns_0.33pF_bench=0.648856, A->X.cell_rise@0.12ns_0.058pF=0.188761, A->X.cell_rise@0.12ns_0.058pF_bench=0.188508, A->X.cell_rise@1.5ns_0.33pF=0.747619, A->X.cell_rise@1.5ns_0.33pF_bench=0.747479, A->X.fall_power@0.12ns_0.058pF=-0.051706, A->X.fall_power@0.12ns_0.058pF_bench=-0.051651, A->X.fall_power@1.5ns_0.33pF=-0.470281, A->X.fall_power@1.5ns_0.33pF_bench=-0.47011, A->X.fall_transition@0.12ns_0.058pF=0.093521, A->X.fall_transition@0.12ns_0.058pF_bench=0.092509, A->X.fall_transition@1.5ns_0.33pF=0.457448, A->X.fall_transition@1.5ns_0.33pF_bench=0.457343, A->X.rise_power@0.12ns_0.058pF=0.118697, A->X.rise_power@0.12ns_0.058pF_bench=0.119373, A->X.rise_power@1.5ns_0.33pF=0.578666, A->X.rise_power@1.5ns_0.33pF_bench=0.578743, A->X.rise_transition@0.12ns_0.058pF=0.146373, A->X.rise_transition@0.12ns_0.058pF_bench=0.145956, A->X.rise_transition@1.5ns_0.33pF=0.764823, A->X.rise_transition@1.5ns_0.33pF_bench=0.764765, A->X.timing_sense@0.12ns_0.058pF=positive_unate, A->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A->X.timing_sense@1.5ns_0.33pF=positive_unate, A->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A.capacitance=0.005536, A.capacitance_bench=0.00554, A.fall_capacitance=0.005536, A.fall_capacitance_bench=0.005538, A.rise_capacitance=0.005536, A.rise_capacitance_bench=0.005542, arcs_checked=1, cell_leakage_power=12.7283, cell_leakage_power_bench=12.728333, leak_floor_nW=3.24e-07, leakage[!A]=16.9579, leakage[!A]_bench=16.957853, leakage[A]=8.49881, leakage[A]_bench=8.498813, regen_diffs=0, worst_delay_ns=0.747619 |  |
| liberty | carecomp_sc__buf_4/tt | pass | A->X.cell_fall@0.12ns_0.058pF=0.164148, A->X.cell_fall@0.12ns_0.058pF_bench=0.164185, A->X.cell_fall@1.5ns_0.33pF=0.602006, A->X.cell_fall@1.5ns_0.33pF_bench=0.601896, A->X.cell_rise@0.12ns_0.058pF=0.171095, A->X.cell_rise@0.12ns_0.058pF_bench=0.170963, A->X.cell_rise@1.5ns_0.33pF=0.659913, A->X.cell_rise@1.5ns_0.33pF_bench=0.6598, A->X.fall_power@0.12ns_0.058pF=-0.052863, A->X.fall_power@0.12ns_0.058pF_bench=-0.052788, A->X.fall_power@1.5ns_0.33pF=-0.474832, A->X.fall_power@1.5ns_0.33pF_bench=-0.474821, A->X.fall_transition@0.12ns_0.058pF=0.0753, A->X.fall_transition@0.12ns_0.058pF_bench=0.073874, A->X.fall_transition@1.5ns_0.33pF=0.35973, A->X.fall_transition@1.5ns_0.33pF_bench=0.359454, A->X.rise_power@0.12ns_0.058pF=0.117875, A->X.rise_power@0.12ns_0.058pF_bench=0.118058, A->X.rise_power@1.5ns_0.33pF=0.572832, A->X.rise_power@1.5ns_0.33pF_bench=0.572832, A->X.rise_transition@0.12ns_0.058pF=0.136057, A->X.rise_transition@0.12ns_0.058pF_bench=0.135931, A->X.rise_transition@1.5ns_0.33pF=0.716518, A->X.rise_transition@1.5ns_0.33pF_bench=0.716475, A->X.timing_sense@0.12ns_0.058pF=positive_unate, A->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A->X.timing_sense@1.5ns_0.33pF=positive_unate, A->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A.capacitance=0.00552, A.capacitance_bench=0.005522, A.fall_capacitance=0.005519, A.fall_capacitance_bench=0.005519, A.rise_capacitance=0.00552, A.rise_capacitance_bench=0.005526, arcs_checked=1, cell_leakage_power=1.57155, cell_leakage_power_bench=1.571551, leak_floor_nW=3.24e-07, leakage[!A]=2.09488, leakage[!A]_bench=2.094875, leakage[A]=1.04823, leakage[A]_bench=1.048226, regen_diffs=0, worst_delay_ns=0.659913 |  |
| liberty | carecomp_sc__fa_1/ss | pass | A->COUT.cell_fall@0.12ns_0.058pF=0.780792, A->COUT.cell_fall@0.12ns_0.058pF_bench=0.781169, A->COUT.cell_fall@1.5ns_0.33pF=2.63159, A->COUT.cell_fall@1.5ns_0.33pF_bench=2.635488, A->COUT.cell_rise@0.12ns_0.058pF=0.619879, A->COUT.cell_rise@0.12ns_0.058pF_bench=0.619715, A->COUT.cell_rise@1.5ns_0.33pF=2.77872, A->COUT.cell_rise@1.5ns_0.33pF_bench=2.778686, A->COUT.fall_power@0.12ns_0.058pF=-0.05716, A->COUT.fall_power@0.12ns_0.058pF_bench=-0.057195, A->COUT.fall_power@1.5ns_0.33pF=-0.494764, A->COUT.fall_power@1.5ns_0.33pF_bench=-0.496827, A->COUT.fall_transition@0.12ns_0.058pF=0.48674, A->COUT.fall_transition@0.12ns_0.058pF_bench=0.486503, A->COUT.fall_transition@1.5ns_0.33pF=2.53362, A->COUT.fall_transition@1.5ns_0.33pF_bench=2.533579, A->COUT.rise_power@0.12ns_0.058pF=0.112415, A->COUT.rise_power@0.12ns_0.058pF_bench=0.112473, A->COUT.rise_power@1.5ns_0.33pF=0.549976, A->COUT.rise_power@1.5ns_0.33pF_bench=0.553566, A->COUT.rise_transition@0.12ns_0.058pF=0.634169, A->COUT.rise_transition@0.12ns_0.058pF_bench=0.634117, A->COUT.rise_transition@1.5ns_0.33pF=3.49989, A->COUT.rise_transition@1.5ns_0.33pF_bench=3.499868, A->COUT.timing_sense@0.12ns_0.058pF=positive_unate, A->COUT.timing_sense@0.12ns_0.058pF_bench=positive_unate, A->COUT.timing_sense@1.5ns_0.33pF=positive_unate, A->COUT.timing_sense@1.5ns_0.33pF_bench=positive_unate, A->SUM.cell_fall@0.12ns_0.058pF=0.841194, A->SUM.cell_fall@0.12ns_0.058pF_bench=0.841732, A->SUM.cell_fall@1.5ns_0.33pF=2.70641, A->SUM.cell_fall@1.5ns_0.33pF_bench=2.710093, A->SUM.cell_rise@0.12ns_0.058pF=0.926982, A->SUM.cell_rise@0.12ns_0.058pF_bench=0.927518, A->SUM.cell_rise@1.5ns_0.33pF=3.1402, A->SUM.cell_rise@1.5ns_0.33pF_bench=3.140207, A->SUM.fall_power@0.12ns_0.058pF=-0.073353, A->SUM.fall_power@0.12ns_0.058pF_bench=-0.073378, A->SUM.fall_power@1.5ns_0.33pF=-0.510957, A->SUM.fall_power@1.5ns_0.33pF_bench=-0.513025, A->SUM.fall_transition@0.12ns_0.058pF=0.493449, A->SUM.fall_transition@0.12ns_0.058pF_bench=0.493182, A->SUM.fall_transition@1.5ns_0.33pF=2.54078, A->SUM.fall_transition@1.5ns_0.33pF_bench=2.540733, A->SUM.rise_power@0.12ns_0.058pF=0.129067, A->SUM.rise_power@0.12ns_0.058pF_bench=0.129455, A->SUM.rise_power@1.5ns_0.33pF=0.567542, A->SUM.rise_power@1.5ns_0.33pF_bench=0.571941, A->SUM.rise_transition@0.12ns_0.058pF=0.635406, A->SUM.rise_transition@0.12ns_0.058pF_bench=0.635321, A->SUM.rise_transition@1.5ns_0.33pF=3.50486, A->SUM.rise_transition@1.5ns_0.33pF_bench=3.50484, A->SUM.timing_sense@0.12ns_0.058pF=non_unate, A->SUM.timing_sense@0.12ns_0.058pF_bench=non_unate, A->SUM.timing_sense@1.5ns_0.33pF=non_unate, A->SUM.timing_sense@1.5ns_0.33pF_bench=non_unate, A.capacitance=0.006051, A.capacitance_bench=0.006056, A.fall_capacitance=0.006002, A.fall_capacitance_bench=0.006005, A.rise_capacitance=0.006099, A.rise_capacitance_bench=0.006107, B->COUT.cell_fall@0.12ns_0.058pF=0.781165, B->COUT.cell_fall@0.12ns_0.058pF_bench=0.781339, B->COUT.cell_fall@1.5ns_0.33pF=2.72969, B->COUT.cell_fall@1.5ns_0.33pF_bench=2.733351, B->COUT.cell_rise@0.12ns_0.058pF=0.618601, B->COUT.cell_rise@0.12ns_0.058pF_bench=0.618372, B->COUT.cell_rise@1.5ns_0.33pF=2.80949, B->COUT.cell_rise@1.5ns_0.33pF_bench=2.809437, B->COUT.fall_power@0.12ns_0.058pF=-0.057081, B->COUT.fall_power@0.12ns_0.058pF_bench=-0.057046, B->COUT.fall_power@1.5ns_0.33pF=-0.494088, B->COUT.fall_power@1.5ns_0.33pF_bench=-0.496269, B->COUT.fall_transition@0.12ns_0.058pF=0.496929, B->COUT.fall_transition@0.12ns_0.058pF_bench=0.496704, B->COUT.fall_transition@1.5ns_0.33pF=2.5335, B->COUT.fall_transition@1.5ns_0.33pF_bench=2.533465, B->COUT.rise_power@0.12ns_0.058pF=0.108743, B->COUT.rise_power@0.12ns_0.058pF_bench=0.108777, B->COUT.rise_power@1.5ns_0.33pF=0.546946, B->COUT.rise_power@1.5ns_0.33pF_bench=0.55056, B->COUT.rise_transition@0.12ns_0.058pF=0.634242, B->COUT.rise_transition@0.12ns_0.058pF_bench=0.634236, B->COUT.rise_transition@1.5ns_0.33pF=3.49985, B->COUT.rise_transition@1.5ns_0.33pF_bench=3.499843, B->COUT.timing_sense@0.12ns_0.058pF=positive_unate, B->COUT.timing_sense@0.12ns_0.058pF_bench=positive_unate, B->COUT.timing_sense@1.5ns_0.33pF=positive_unate, B->COUT.timing_sense@1.5ns_0.33pF_bench=positive_unate, B->SUM.cell_fall@0.12ns_0.058pF=0.858451, B->SUM.cell_fall@0.12ns_0.058pF_bench=0.859347, B->SUM.cell_fall@1.5ns_0.33pF=2.63327, B->SUM.cell_fall@1.5ns_0.33pF_bench=2.637531, B->SUM.cell_rise@0.12ns_0.058pF=0.923636, B->SUM.cell_rise@0.12ns_0.058pF_bench=0.923654, B->SUM.cell_rise@1.5ns_0.33pF=3.24264, B->SUM.cell_rise@1.5ns_0.33pF_bench=3.242774, B->SUM.fall_power@0.12ns_0.058pF=-0.070019, B->SUM.fall_power@0.12ns_0.058pF_bench=-0.069998, B->SUM.fall_power@1.5ns_0.33pF=-0.507412, B->SUM.fall_power@1.5ns_0.33pF_bench=-0.509442, B->SUM.fall_transition@0.12ns_0.058pF=0.493567, B->SUM.fall_transition@0.12ns_0.058pF_bench=0.493285, B->SUM.fall_transition@1.5ns_0.33pF=2.54098, B->SUM.fall_transition@1.5ns_0.33pF_bench=2.540916, B->SUM.rise_power@0.12ns_0.058pF=0.13001, B->SUM.rise_power@0.12ns_0.058pF_bench=0.130369, B->SUM.rise_power@1.5ns_0.33pF=0.569075, B->SUM.rise_power@1.5ns_0.33pF_bench=0.573724, B->SUM.rise_transition@0.12ns_0.058pF=0.634595, B->SUM.rise_transition@0.12ns_0.058pF_bench=0.634566, B->SUM.rise_transition@1.5ns_0.33pF=3.50361, B->SUM.rise_transition@1.5ns_0.33pF_bench=3.503591, B->SUM.timing_sense@0.12ns_0.058pF=non_unate, B->SUM.timing_sense@0.12ns_0.058pF_bench=non_unate, B->SUM.timing_sense@1.5ns_0.33pF=non_unate, B->SUM.timing_sense@1.5ns_0.33pF_bench=non_unate, B.capacitance=0.006247, B.capacitance_bench=0.006253, B.fall_capacitance=0.006226, B.fall_capacitance_bench=0.006232, B.rise_capacitance=0.006268, B.rise_capacitance_bench=0.006274, CIN->COUT.cell_fall@0.12ns_0.058pF=0.752601, CIN->COUT.cell_fall@0.12ns_0.058pF_bench=0.753207, CIN->COUT.cell_fall@1.5ns_0.33pF=2.69112, CIN->COUT.cell_fall@1.5ns_0.33pF_bench=2.695927, CIN->COUT.cell_rise@0.12ns_0.058pF=0.60804, CIN->COUT.cell_rise@0.12ns_0.058pF_bench=0.608039, CIN->COUT.cell_rise@1.5ns_0.33pF=2.78628, CIN->COUT.cell_rise@1.5ns_0.33pF_bench=2.786238, CIN->COUT.fall_power@0.12ns_0.058pF=-0.059638, CIN->COUT.fall_power@0.12ns_0.058pF_bench=-0.059735, CIN->COUT.fall_power@1.5ns_0.33pF=-0.496147, CIN->COUT.fall_power@1.5ns_0.33pF_bench=-0.498301, CIN->COUT.fall_transition@0.12ns_0.058pF=0.496911, CIN->COUT.fall_transition@0.12ns_0.058pF_bench=0.49675, CIN->COUT.fall_transition@1.5ns_0.33pF=2.53254, CIN->COUT.fall_transition@1.5ns_0.33pF_bench=2.532482, CIN->COUT.rise_power@0.12ns_0.058pF=0.115231, CIN->COUT.rise_power@0.12ns_0.058pF_bench=0.115331, CIN->COUT.rise_power@1.5ns_0.33pF=0.553304, CIN->COUT.rise_power@1.5ns_0.33pF_bench=0.556857, CIN->COUT.rise_transition@0.12ns_0.058pF=0.634358, CIN->COUT.rise_transition@0.12ns_0.058pF_bench=0.634252, CIN->COUT.rise_transition@1.5ns_0.33pF=3.49934, CIN->COUT.rise_transition@1.5ns_0.33pF_bench=3.499319, CIN->COUT.timing_sense@0.12ns_0.058pF=positive_unate, CIN->COUT.timing_sense@0.12ns_0.058pF_bench=positive_unate, CIN->COUT.timing_sense@1.5ns_0.33pF=positive_unate, CIN->COUT.timing_sense@1.5ns_0.33pF_bench=positive_unate, CIN->SUM.cell_fall@0.12ns_0.058pF=0.831402, CIN->SUM.cell_fall@0.12ns_0.058pF_bench=0.831536, CIN->SUM.cell_fall@1.5ns_0.33pF=2.76545, CIN->SUM.cell_fall@1.5ns_0.33pF_bench=2.768933, CIN->SUM.cell_rise@0.12ns_0.058pF=0.889589, CIN->SUM.cell_rise@0.12ns_0.058pF_bench=0.889596, CIN->SUM.cell_rise@1.5ns_0.33pF=3.1978, CIN->SUM.cell_rise@1.5ns_0.33pF_bench=3.197752, CIN->SUM.fall_power@0.12ns_0.058pF=-0.071265, CIN->SUM.fall_power@0.12ns_0.058pF_bench=-0.071234, CIN->SUM.fall_power@1.5ns_0.33pF=-0.509526, CIN->SUM.fall_power@1.5ns_0.33pF_bench=-0.509423, CIN->SUM.fall_transition@0.12ns_0.058pF=0.493281, CIN->SUM.fall_transition@0.12ns_0.058pF_bench=0.493115, CIN->SUM.fall_transition@1.5ns_0.33pF=2.54072, CIN->SUM.fall_transition@1.5ns_0.33pF_bench=2.540678, CIN->SUM.rise_power@0.12ns_0.058pF=0.126432, CIN->SUM.rise_power@0.12ns_0.058pF_bench=0.126734, CIN->SUM.rise_power@1.5ns_0.33pF=0.566147, CIN->SUM.rise_power@1.5ns_0.33pF_bench=0.570702, CIN->SUM.rise_transition@0.12ns_0.058pF=0.634685, CIN->SUM.rise_transition@0.12ns_0.058pF_bench=0.634585, CIN->SUM.rise_transition@1.5ns_0.33pF=3.50357, CIN->SUM.rise_transition@1.5ns_0.33pF_bench=3.50356, CIN->SUM.timing_sense@0.12ns_0.058pF=non_unate, CIN->SUM.timing_sense@0.12ns_0.058pF_bench=non_unate, CIN->SUM.timing_sense@1.5ns_0.33pF=non_unate, CIN->SUM.timing_sense@1.5ns_0.33pF_bench=non_unate, CIN.capacitance=0.00454, CIN.capacitance_bench=0.004543, CIN.fall_capacitance=0.004557, CIN.fall_capacitance_bench=0.004561, CIN.rise_capacitance=0.004522, CIN.rise_capacitance_bench=0.004525, arcs_checked=6, cell_leakage_power=4.66826, cell_leakage_power_bench=4.668261, leak_floor_nW=3.24e-07, leakage[!A&!B&!CIN]=8.41912, leakage[!A&!B&!CIN]_bench=8.419119, leakage[!A&!B&CIN]=4.70977, leakage[!A&!B&CIN]_bench=4.709776, leakage[!A&B&!CIN]=4.66324, leakage[!A&B&!CIN]_bench=4.663235, leakage[!A&B&CIN]=4.70785, leakage[!A&B&CIN]_bench=4.707853, leakage[A&!B&!CIN]=4.66544, leakage[A&!B&!CIN]_bench=4.665443, leakage[A&!B&CIN]=4.66778, leakage[A&!B&CIN]_bench=4.66778, leakage[A&B&!CIN]=4.68596, leakage[A&B&!CIN]_bench=4.68596, leakage[A&B&CIN]=0.826922, leakage[A&B&CIN]_bench=0.826921, regen_diffs=0, worst_delay_ns=3.24264 |  |
| liberty | carecomp_sc__fa_1/tt | pass | A->COUT.cell_fall@0.12ns_0.058pF=0.646363, A->COUT.cell_fall@0.12ns_0.058pF_bench=0.646581, A->COUT.cell_fall@1.5ns_0.33pF=2.19609, A->COUT.cell_fall@1.5ns_0.33pF_bench=2.197411, A->COUT.cell_rise@0.12ns_0.058pF=0.548371, A->COUT.cell_rise@0.12ns_0.058pF_bench=0.548159, A->COUT.cell_rise@1.5ns_0.33pF=2.54222, A->COUT.cell_rise@1.5ns_0.33pF_bench=2.542182, A->COUT.fall_power@0.12ns_0.058pF=-0.058364, A->COUT.fall_power@0.12ns_0.058pF_bench=-0.058404, A->COUT.fall_power@1.5ns_0.33pF=-0.497233, A->COUT.fall_power@1.5ns_0.33pF_bench=-0.498234, A->COUT.fall_transition@0.12ns_0.058pF=0.375839, A->COUT.fall_transition@0.12ns_0.058pF_bench=0.375461, A->COUT.fall_transition@1.5ns_0.33pF=1.93346, A->COUT.fall_transition@1.5ns_0.33pF_bench=1.933411, A->COUT.rise_power@0.12ns_0.058pF=0.111362, A->COUT.rise_power@0.12ns_0.058pF_bench=0.111343, A->COUT.rise_power@1.5ns_0.33pF=0.550409, A->COUT.rise_power@1.5ns_0.33pF_bench=0.552204, A->COUT.rise_transition@0.12ns_0.058pF=0.593799, A->COUT.rise_transition@0.12ns_0.058pF_bench=0.593778, A->COUT.rise_transition@1.5ns_0.33pF=3.29071, A->COUT.rise_transition@1.5ns_0.33pF_bench=3.290683, A->COUT.timing_sense@0.12ns_0.058pF=positive_unate, A->COUT.timing_sense@0.12ns_0.058pF_bench=positive_unate, A->COUT.timing_sense@1.5ns_0.33pF=positive_unate, A->COUT.timing_sense@1.5ns_0.33pF_bench=positive_unate, A->SUM.cell_fall@0.12ns_0.058pF=0.692241, A->SUM.cell_fall@0.12ns_0.058pF_bench=0.692603, A->SUM.cell_fall@1.5ns_0.33pF=2.25614, A->SUM.cell_fall@1.5ns_0.33pF_bench=2.257402, A->SUM.cell_rise@0.12ns_0.058pF=0.813211, A->SUM.cell_rise@0.12ns_0.058pF_bench=0.813541, A->SUM.cell_rise@1.5ns_0.33pF=2.97359, A->SUM.cell_rise@1.5ns_0.33pF_bench=2.97349, A->SUM.fall_power@0.12ns_0.058pF=-0.073937, A->SUM.fall_power@0.12ns_0.058pF_bench=-0.073934, A->SUM.fall_power@1.5ns_0.33pF=-0.5126, A->SUM.fall_power@1.5ns_0.33pF_bench=-0.513755, A->SUM.fall_transition@0.12ns_0.058pF=0.381249, A->SUM.fall_transition@0.12ns_0.058pF_bench=0.38112, A->SUM.fall_transition@1.5ns_0.33pF=1.9399, A->SUM.fall_transition@1.5ns_0.33pF_bench=1.939835, A->SUM.rise_power@0.12ns_0.058pF=0.127867, A->SUM.rise_power@0.12ns_0.058pF_bench=0.128056, A->SUM.rise_power@1.5ns_0.33pF=0.567765, A->SUM.rise_power@1.5ns_0.33pF_bench=0.57015, A->SUM.rise_transition@0.12ns_0.058pF=0.59451, A->SUM.rise_transition@0.12ns_0.058pF_bench=0.594428, A->SUM.rise_transition@1.5ns_0.33pF=3.29512, A->SUM.rise_transition@1.5ns_0.33pF_bench=3.295122, A->SUM.timing_sense@0.12ns_0.058pF=non_unate, A->SUM.timing_sense@0.12ns_0.058pF_bench=non_unate, A->SUM.timing_sense@1.5ns_0.33pF=non_unate, A->SUM.timing_sense@1.5ns_0.33pF_bench=non_unate, A.capacitance=0.006082, A.capacitance_bench=0.006087, A.fall_capacitance=0.006041, A.fall_capacitance_bench=0.006044, A.rise_capacitance=0.006123, A.rise_capacitance_bench=0.00613, B->COUT.cell_fall@0.12ns_0.058pF=0.645612, B->COUT.cell_fall@0.12ns_0.058pF_bench=0.645722, B->COUT.cell_fall@1.5ns_0.33pF=2.27895, B->COUT.cell_fall@1.5ns_0.33pF_bench=2.280198, B->COUT.cell_rise@0.12ns_0.058pF=0.548758, B->COUT.cell_rise@0.12ns_0.058pF_bench=0.548669, B->COUT.cell_rise@1.5ns_0.33pF=2.55781, B->COUT.cell_rise@1.5ns_0.33pF_bench=2.557751, B->COUT.fall_power@0.12ns_0.058pF=-0.058184, B->COUT.fall_power@0.12ns_0.058pF_bench=-0.058177, B->COUT.fall_power@1.5ns_0.33pF=-0.496214, B->COUT.fall_power@1.5ns_0.33pF_bench=-0.497474, B->COUT.fall_transition@0.12ns_0.058pF=0.385073, B->COUT.fall_transition@0.12ns_0.058pF_bench=0.384881, B->COUT.fall_transition@1.5ns_0.33pF=1.93426, B->COUT.fall_transition@1.5ns_0.33pF_bench=1.934178, B->COUT.rise_power@0.12ns_0.058pF=0.10748, B->COUT.rise_power@0.12ns_0.058pF_bench=0.107369, B->COUT.rise_power@1.5ns_0.33pF=0.547031, B->COUT.rise_power@1.5ns_0.33pF_bench=0.548861, B->COUT.rise_transition@0.12ns_0.058pF=0.593767, B->COUT.rise_transition@0.12ns_0.058pF_bench=0.593784, B->COUT.rise_transition@1.5ns_0.33pF=3.29083, B->COUT.rise_transition@1.5ns_0.33pF_bench=3.290805, B->COUT.timing_sense@0.12ns_0.058pF=positive_unate, B->COUT.timing_sense@0.12ns_0.058pF_bench=positive_unate, B->COUT.timing_sense@1.5ns_0.33pF=positive_unate, B->COUT.timing_sense@1.5ns_0.33pF_bench=positive_unate, B->SUM.cell_fall@0.12ns_0.058pF=0.706402, B->SUM.cell_fall@0.12ns_0.058pF_bench=0.706983, B->SUM.cell_fall@1.5ns_0.33pF=2.18485, B->SUM.cell_fall@1.5ns_0.33pF_bench=2.186484, B->SUM.cell_rise@0.12ns_0.058pF=0.813321, B->SUM.cell_rise@0.12ns_0.058pF_bench=0.81331, B->SUM.cell_rise@1.5ns_0.33pF=3.05871, B->SUM.cell_rise@1.5ns_0.33pF_bench=3.058725, B->SUM.fall_power@0.12ns_0.058pF=-0.0706, B->SUM.fall_power@0.12ns_0.058pF_bench=-0.070552, B->SUM.fall_power@1.5ns_0.33pF=-0.509058, B->SUM.fall_power@1.5ns_0.33pF_bench=-0.510169, B->SUM.fall_transition@0.12ns_0.058pF=0.381566, B->SUM.fall_transition@0.12ns_0.058pF_bench=0.381211, B->SUM.fall_transition@1.5ns_0.33pF=1.94005, B->SUM.fall_transition@1.5ns_0.33pF_bench=1.940004, B->SUM.rise_power@0.12ns_0.058pF=0.128831, B->SUM.rise_power@0.12ns_0.058pF_bench=0.129019, B->SUM.rise_power@1.5ns_0.33pF=0.569606, B->SUM.rise_power@1.5ns_0.33pF_bench=0.572134, B->SUM.rise_transition@0.12ns_0.058pF=0.593979, B->SUM.rise_transition@0.12ns_0.058pF_bench=0.593873, B->SUM.rise_transition@1.5ns_0.33pF=3.29398, B->SUM.rise_transition@1.5ns_0.33pF_bench=3.293953, B->SUM.timing_sense@0.12ns_0.058pF=non_unate, B->SUM.timing_sense@0.12ns_0.058pF_bench=non_unate, B->SUM.timing_sense@1.5ns_0.33pF=non_unate, B->SUM.timing_sense@1.5ns_0.33pF_bench=non_unate, B.capacitance=0.006278, B.capacitance_bench=0.006283, B.fall_capacitance=0.006257, B.fall_capacitance_bench=0.006262, B.rise_capacitance=0.006299, B.rise_capacitance_bench=0.006304, CIN->COUT.cell_fall@0.12ns_0.058pF=0.621417, CIN->COUT.cell_fall@0.12ns_0.058pF_bench=0.621825, CIN->COUT.cell_fall@1.5ns_0.33pF=2.24566, CIN->COUT.cell_fall@1.5ns_0.33pF_bench=2.247628, CIN->COUT.cell_rise@0.12ns_0.058pF=0.543338, CIN->COUT.cell_rise@0.12ns_0.058pF_bench=0.54345, CIN->COUT.cell_rise@1.5ns_0.33pF=2.54615, CIN->COUT.cell_rise@1.5ns_0.33pF_bench=2.546096, CIN->COUT.fall_power@0.12ns_0.058pF=-0.060953, CIN->COUT.fall_power@0.12ns_0.058pF_bench=-0.060924, CIN->COUT.fall_power@1.5ns_0.33pF=-0.498367, CIN->COUT.fall_power@1.5ns_0.33pF_bench=-0.499561, CIN->COUT.fall_transition@0.12ns_0.058pF=0.385321, CIN->COUT.fall_transition@0.12ns_0.058pF_bench=0.384971, CIN->COUT.fall_transition@1.5ns_0.33pF=1.93319, CIN->COUT.fall_transition@1.5ns_0.33pF_bench=1.93313, CIN->COUT.rise_power@0.12ns_0.058pF=0.114147, CIN->COUT.rise_power@0.12ns_0.058pF_bench=0.114096, CIN->COUT.rise_power@1.5ns_0.33pF=0.553484, CIN->COUT.rise_power@1.5ns_0.33pF_bench=0.555333, CIN->COUT.rise_transition@0.12ns_0.058pF=0.593732, CIN->COUT.rise_transition@0.12ns_0.058pF_bench=0.593691, CIN->COUT.rise_transition@1.5ns_0.33pF=3.29052, CIN->COUT.rise_transition@1.5ns_0.33pF_bench=3.290499, CIN->COUT.timing_sense@0.12ns_0.058pF=positive_unate, CIN->COUT.timing_sense@0.12ns_0.058pF_bench=positive_unate, CIN->COUT.timing_sense@1.5ns_0.33pF=positive_unate, CIN->COUT.timing_sense@1.5ns_0.33pF_bench=positive_unate, CIN->SUM.cell_fall@0.12ns_0.058pF=0.683033, CIN->SUM.cell_fall@0.12ns_0.058pF_bench=0.683126, CIN->SUM.cell_fall@1.5ns_0.33pF=2.30321, CIN->SUM.cell_fall@1.5ns_0.33pF_bench=2.304409, CIN->SUM.cell_rise@0.12ns_0.058pF=0.78212, CIN->SUM.cell_rise@0.12ns_0.058pF_bench=0.782078, CIN->SUM.cell_rise@1.5ns_0.33pF=3.01516, CIN->SUM.cell_rise@1.5ns_0.33pF_bench=3.015051, CIN->SUM.fall_power@0.12ns_0.058pF=-0.072253, CIN->SUM.fall_power@0.12ns_0.058pF_bench=-0.072274, CIN->SUM.fall_power@1.5ns_0.33pF=-0.511212, CIN->SUM.fall_power@1.5ns_0.33pF_bench=-0.511163, CIN->SUM.fall_transition@0.12ns_0.058pF=0.381438, CIN->SUM.fall_transition@0.12ns_0.058pF_bench=0.381055, CIN->SUM.fall_transition@1.5ns_0.33pF=1.93986, CIN->SUM.fall_transition@1.5ns_0.33pF_bench=1.939808, CIN->SUM.rise_power@0.12ns_0.058pF=0.12521, CIN->SUM.rise_power@0.12ns_0.058pF_bench=0.125361, CIN->SUM.rise_power@1.5ns_0.33pF=0.566579, CIN->SUM.rise_power@1.5ns_0.33pF_bench=0.569054, CIN->SUM.rise_transition@0.12ns_0.058pF=0.5939, CIN->SUM.rise_transition@0.12ns_0.058pF_bench=0.593844, CIN->SUM.rise_transition@1.5ns_0.33pF=3.29422, CIN->SUM.rise_transition@1.5ns_0.33pF_bench=3.294214, CIN->SUM.timing_sense@0.12ns_0.058pF=non_unate, CIN->SUM.timing_sense@0.12ns_0.058pF_bench=non_unate, CIN->SUM.timing_sense@1.5ns_0.33pF=non_unate, CIN->SUM.timing_sense@1.5ns_0.33pF_bench=non_unate, CIN.capacitance=0.004556, CIN.capacitance_bench=0.004558, CIN.fall_capacitance=0.004575, CIN.fall_capacitance_bench=0.004579, CIN.rise_capacitance=0.004537, CIN.rise_capacitance_bench=0.004537, arcs_checked=6, cell_leakage_power=0.54255, cell_leakage_power_bench=0.542549, leak_floor_nW=3.24e-07, leakage[!A&!B&!CIN]=1.00899, leakage[!A&!B&!CIN]_bench=1.008989, leakage[!A&!B&CIN]=0.550109, leakage[!A&!B&CIN]_bench=0.550105, leakage[!A&B&!CIN]=0.542783, leakage[!A&B&!CIN]_bench=0.54278, leakage[!A&B&CIN]=0.550118, leakage[!A&B&CIN]_bench=0.550118, leakage[A&!B&!CIN]=0.543332, leakage[A&!B&!CIN]_bench=0.543331, leakage[A&!B&CIN]=0.543317, leakage[A&!B&CIN]_bench=0.543318, leakage[A&B&!CIN]=0.540463, leakage[A&B&!CIN]_bench=0.540463, leakage[A&B&CIN]=0.061289, leakage[A&B&CIN]_bench=0.061289, regen_diffs=0, worst_delay_ns=3.05871 |  |
| liberty | carecomp_sc__fill_1/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_1/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_2/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_2/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_4/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_4/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_8/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__fill_8/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__inv_2/ss | pass | A->Y.cell_fall@0.12ns_0.058pF=0.171244, A->Y.cell_fall@0.12ns_0.058pF_bench=0.171413, A->Y.cell_fall@1.5ns_0.33pF=1.23762, A->Y.cell_fall@1.5ns_0.33pF_bench=1.237645, A->Y.cell_rise@0.12ns_0.058pF=0.228239, A->Y.cell_rise@0.12ns_0.058pF_bench=0.228365, A->Y.cell_rise@1.5ns_0.33pF=1.53726, A->Y.cell_rise@1.5ns_0.33pF_bench=1.537261, A->Y.fall_power@0.12ns_0.058pF=-0.097021, A->Y.fall_power@0.12ns_0.058pF_bench=-0.097055, A->Y.fall_power@1.5ns_0.33pF=-0.534872, A->Y.fall_power@1.5ns_0.33pF_bench=-0.534784, A->Y.fall_transition@0.12ns_0.058pF=0.161132, A->Y.fall_transition@0.12ns_0.058pF_bench=0.160477, A->Y.fall_transition@1.5ns_0.33pF=0.986826, A->Y.fall_transition@1.5ns_0.33pF_bench=0.986721, A->Y.rise_power@0.12ns_0.058pF=0.10993, A->Y.rise_power@0.12ns_0.058pF_bench=0.110108, A->Y.rise_power@1.5ns_0.33pF=0.556049, A->Y.rise_power@1.5ns_0.33pF_bench=0.556059, A->Y.rise_transition@0.12ns_0.058pF=0.270534, A->Y.rise_transition@0.12ns_0.058pF_bench=0.270504, A->Y.rise_transition@1.5ns_0.33pF=1.54043, A->Y.rise_transition@1.5ns_0.33pF_bench=1.540358, A->Y.timing_sense@0.12ns_0.058pF=negative_unate, A->Y.timing_sense@0.12ns_0.058pF_bench=negative_unate, A->Y.timing_sense@1.5ns_0.33pF=negative_unate, A->Y.timing_sense@1.5ns_0.33pF_bench=negative_unate, A.capacitance=0.005465, A.capacitance_bench=0.005469, A.fall_capacitance=0.005465, A.fall_capacitance_bench=0.005468, A.rise_capacitance=0.005465, A.rise_capacitance_bench=0.005469, arcs_checked=1, cell_leakage_power=4.24277, cell_leakage_power_bench=4.242774, leak_floor_nW=3.24e-07, leakage[!A]=0.013248, leakage[!A]_bench=0.013247, leakage[A]=8.47229, leakage[A]_bench=8.472301, regen_diffs=0, worst_delay_ns=1.53726 |  |
| liberty | carecomp_sc__inv_2/tt | pass | A->Y.cell_fall@0.12ns_0.058pF=0.143935, A->Y.cell_fall@0.12ns_0.058pF_bench=0.144041, A->Y.cell_fall@1.5ns_0.33pF=1.0798, A->Y.cell_fall@1.5ns_0.33pF_bench=1.079816, A->Y.cell_rise@0.12ns_0.058pF=0.219576, A->Y.cell_rise@0.12ns_0.058pF_bench=0.219628, A->Y.cell_rise@1.5ns_0.33pF=1.50911, A->Y.cell_rise@1.5ns_0.33pF_bench=1.5091, A->Y.fall_power@0.12ns_0.058pF=-0.097239, A->Y.fall_power@0.12ns_0.058pF_bench=-0.097306, A->Y.fall_power@1.5ns_0.33pF=-0.536597, A->Y.fall_power@1.5ns_0.33pF_bench=-0.536589, A->Y.fall_transition@0.12ns_0.058pF=0.126987, A->Y.fall_transition@0.12ns_0.058pF_bench=0.126177, A->Y.fall_transition@1.5ns_0.33pF=0.838367, A->Y.fall_transition@1.5ns_0.33pF_bench=0.838212, A->Y.rise_power@0.12ns_0.058pF=0.109346, A->Y.rise_power@0.12ns_0.058pF_bench=0.109541, A->Y.rise_power@1.5ns_0.33pF=0.554643, A->Y.rise_power@1.5ns_0.33pF_bench=0.554654, A->Y.rise_transition@0.12ns_0.058pF=0.252824, A->Y.rise_transition@0.12ns_0.058pF_bench=0.252742, A->Y.rise_transition@1.5ns_0.33pF=1.4482, A->Y.rise_transition@1.5ns_0.33pF_bench=1.44812, A->Y.timing_sense@0.12ns_0.058pF=negative_unate, A->Y.timing_sense@0.12ns_0.058pF_bench=negative_unate, A->Y.timing_sense@1.5ns_0.33pF=negative_unate, A->Y.timing_sense@1.5ns_0.33pF_bench=negative_unate, A.capacitance=0.005449, A.capacitance_bench=0.005452, A.fall_capacitance=0.005448, A.fall_capacitance_bench=0.005452, A.rise_capacitance=0.005449, A.rise_capacitance_bench=0.005453, arcs_checked=1, cell_leakage_power=0.523841, cell_leakage_power_bench=0.523841, leak_floor_nW=3.24e-07, leakage[!A]=0.000515, leakage[!A]_bench=0.000515, leakage[A]=1.04717, leakage[A]_bench=1.047167, regen_diffs=0, worst_delay_ns=1.50911 |  |
| liberty | carecomp_sc__mux2tg_1/ss | pass | A0->X.cell_fall@0.12ns_0.058pF=0.240733, A0->X.cell_fall@0.12ns_0.058pF_bench=0.240816, A0->X.cell_fall@1.5ns_0.33pF=1.54549, A0->X.cell_fall@1.5ns_0.33pF_bench=1.547152, A0->X.cell_rise@0.12ns_0.058pF=0.279341, A0->X.cell_rise@0.12ns_0.058pF_bench=0.279285, A0->X.cell_rise@1.5ns_0.33pF=1.66082, A0->X.cell_rise@1.5ns_0.33pF_bench=1.66083, A0->X.fall_power@0.12ns_0.058pF=-0.088884, A0->X.fall_power@0.12ns_0.058pF_bench=-0.088852, A0->X.fall_power@1.5ns_0.33pF=-0.529514, A0->X.fall_power@1.5ns_0.33pF_bench=-0.52949, A0->X.fall_transition@0.12ns_0.058pF=0.351352, A0->X.fall_transition@0.12ns_0.058pF_bench=0.351164, A0->X.fall_transition@1.5ns_0.33pF=2.14235, A0->X.fall_transition@1.5ns_0.33pF_bench=2.140052, A0->X.rise_power@0.12ns_0.058pF=-0.099026, A0->X.rise_power@0.12ns_0.058pF_bench=-0.099031, A0->X.rise_power@1.5ns_0.33pF=-0.53967, A0->X.rise_power@1.5ns_0.33pF_bench=-0.539673, A0->X.rise_transition@0.12ns_0.058pF=0.591339, A0->X.rise_transition@0.12ns_0.058pF_bench=0.591281, A0->X.rise_transition@1.5ns_0.33pF=3.63945, A0->X.rise_transition@1.5ns_0.33pF_bench=3.639479, A0->X.timing_sense@0.12ns_0.058pF=positive_unate, A0->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A0->X.timing_sense@1.5ns_0.33pF=positive_unate, A0->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A0.capacitance=0.010129, A0.capacitance_bench=0.010121, A0.fall_capacitance=0.010127, A0.fall_capacitance_bench=0.010127, A0.rise_capacitance=0.01013, A0.rise_capacitance_bench=0.010114, A1->X.cell_fall@0.12ns_0.058pF=0.263401, A1->X.cell_fall@0.12ns_0.058pF_bench=0.263454, A1->X.cell_fall@1.5ns_0.33pF=1.64482, A1->X.cell_fall@1.5ns_0.33pF_bench=1.646053, A1->X.cell_rise@0.12ns_0.058pF=0.272299, A1->X.cell_rise@0.12ns_0.058pF_bench=0.272313, A1->X.cell_rise@1.5ns_0.33pF=1.64065, A1->X.cell_rise@1.5ns_0.33pF_bench=1.64066, A1->X.fall_power@0.12ns_0.058pF=-0.089622, A1->X.fall_power@0.12ns_0.058pF_bench=-0.089597, A1->X.fall_power@1.5ns_0.33pF=-0.530257, A1->X.fall_power@1.5ns_0.33pF_bench=-0.530239, A1->X.fall_transition@0.12ns_0.058pF=0.407882, A1->X.fall_transition@0.12ns_0.058pF_bench=0.40773, A1->X.fall_transition@1.5ns_0.33pF=2.44491, A1->X.fall_transition@1.5ns_0.33pF_bench=2.443346, A1->X.rise_power@0.12ns_0.058pF=-0.098289, A1->X.rise_power@0.12ns_0.058pF_bench=-0.098285, A1->X.rise_power@1.5ns_0.33pF=-0.538928, A1->X.rise_power@1.5ns_0.33pF_bench=-0.53893, A1->X.rise_transition@0.12ns_0.058pF=0.558458, A1->X.rise_transition@0.12ns_0.058pF_bench=0.558303, A1->X.rise_transition@1.5ns_0.33pF=3.43622, A1->X.rise_transition@1.5ns_0.33pF_bench=3.436247, A1->X.timing_sense@0.12ns_0.058pF=positive_unate, A1->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A1->X.timing_sense@1.5ns_0.33pF=positive_unate, A1->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A1.capacitance=0.010197, A1.capacitance_bench=0.010188, A1.fall_capacitance=0.010195, A1.fall_capacitance_bench=0.010195, A1.rise_capacitance=0.010198, A1.rise_capacitance_bench=0.010182, S->X.cell_fall@0.12ns_0.058pF=0.291655, S->X.cell_fall@0.12ns_0.058pF_bench=0.29184, S->X.cell_fall@1.5ns_0.33pF=1.94406, S->X.cell_fall@1.5ns_0.33pF_bench=1.944075, S->X.cell_rise@0.12ns_0.058pF=0.327539, S->X.cell_rise@0.12ns_0.058pF_bench=0.327732, S->X.cell_rise@1.5ns_0.33pF=2.16703, S->X.cell_rise@1.5ns_0.33pF_bench=2.167059, S->X.fall_power@0.12ns_0.058pF=-0.091276, S->X.fall_power@0.12ns_0.058pF_bench=-0.091267, S->X.fall_power@1.5ns_0.33pF=-0.531922, S->X.fall_power@1.5ns_0.33pF_bench=-0.531906, S->X.fall_transition@0.12ns_0.058pF=0.407574, S->X.fall_transition@0.12ns_0.058pF_bench=0.407603, S->X.fall_transition@1.5ns_0.33pF=2.27369, S->X.fall_transition@1.5ns_0.33pF_bench=2.27367, S->X.rise_power@0.12ns_0.058pF=-0.096629, S->X.rise_power@0.12ns_0.058pF_bench=-0.096617, S->X.rise_power@1.5ns_0.33pF=-0.53726, S->X.rise_power@1.5ns_0.33pF_bench=-0.537257, S->X.rise_transition@0.12ns_0.058pF=0.587531, S->X.rise_transition@0.12ns_0.058pF_bench=0.587749, S->X.rise_transition@1.5ns_0.33pF=3.27007, S->X.rise_transition@1.5ns_0.33pF_bench=3.270065, S->X.timing_sense@0.12ns_0.058pF=non_unate, S->X.timing_sense@0.12ns_0.058pF_bench=non_unate, S->X.timing_sense@1.5ns_0.33pF=non_unate, S->X.timing_sense@1.5ns_0.33pF_bench=non_unate, S.capacitance=0.002564, S.capacitance_bench=0.002552, S.fall_capacitance=0.002564, S.fall_capacitance_bench=0.002563, S.rise_capacitance=0.002563, S.rise_capacitance_bench=0.00254, SN->X.cell_fall@0.12ns_0.058pF=0.291575, SN->X.cell_fall@0.12ns_0.058pF_bench=0.291837, SN->X.cell_fall@1.5ns_0.33pF=1.94167, SN->X.cell_fall@1.5ns_0.33pF_bench=1.944069, SN->X.cell_rise@0.12ns_0.058pF=0.327539, SN->X.cell_rise@0.12ns_0.058pF_bench=0.327732, SN->X.cell_rise@1.5ns_0.33pF=2.16705, SN->X.cell_rise@1.5ns_0.33pF_bench=2.167059, SN->X.fall_power@0.12ns_0.058pF=-0.091277, SN->X.fall_power@0.12ns_0.058pF_bench=-0.091267, SN->X.fall_power@1.5ns_0.33pF=-0.531932, SN->X.fall_power@1.5ns_0.33pF_bench=-0.531906, SN->X.fall_transition@0.12ns_0.058pF=0.407571, SN->X.fall_transition@0.12ns_0.058pF_bench=0.407603, SN->X.fall_transition@1.5ns_0.33pF=2.27448, SN->X.fall_transition@1.5ns_0.33pF_bench=2.273672, SN->X.rise_power@0.12ns_0.058pF=-0.096628, SN->X.rise_power@0.12ns_0.058pF_bench=-0.096617, SN->X.rise_power@1.5ns_0.33pF=-0.53726, SN->X.rise_power@1.5ns_0.33pF_bench=-0.537257, SN->X.rise_transition@0.12ns_0.058pF=0.587531, SN->X.rise_transition@0.12ns_0.058pF_bench=0.587749, SN->X.rise_transition@1.5ns_0.33pF=3.27007, SN->X.rise_transition@1.5ns_0.33pF_bench=3.270065, SN->X.timing_sense@0.12ns_0.058pF=non_unate, SN->X.timing_sense@0.12ns_0.058pF_bench=non_unate, SN->X.timing_sense@1.5ns_0.33pF=non_unate, SN->X.timing_sense@1.5ns_0.33pF_bench=non_unate, SN.capacitance=0.002603, SN.capacitance_bench=0.002591, SN.fall_capacitance=0.002603, SN.fall_capacitance_bench=0.002602, SN.rise_capacitance=0.002602, SN.rise_capacitance_bench=0.002579, arcs_checked=4, cell_leakage_power=0.005034, cell_leakage_power_bench=0.005034, leak_floor_nW=3.24e-07, leakage[!A0&!A1&!S&SN]=0.010028, leakage[!A0&!A1&!S&SN]_bench=0.010028, leakage[!A0&!A1&S&!SN]=0.010028, leakage[!A0&!A1&S&!SN]_bench=0.010028, leakage[!A0&A1&!S&SN]=0.005564, leakage[!A0&A1&!S&SN]_bench=0.005564, leakage[!A0&A1&S&!SN]=0.004543, leakage[!A0&A1&S&!SN]_bench=0.004543, leakage[A0&!A1&!S&SN]=0.004543, leakage[A0&!A1&!S&SN]_bench=0.004543, leakage[A0&!A1&S&!SN]=0.005564, leakage[A0&!A1&S&!SN]_bench=0.005564, leakage[A0&A1&!S&SN]=0.0, leakage[A0&A1&!S&SN]_bench=6.245e-09, leakage[A0&A1&S&!SN]=0.0, leakage[A0&A1&S&!SN]_bench=-1.561e-08, regen_diffs=0, worst_delay_ns=2.16705 |  |
| liberty | carecomp_sc__mux2tg_1/tt | pass | A0->X.cell_fall@0.12ns_0.058pF=0.203808, A0->X.cell_fall@0.12ns_0.058pF_bench=0.203865, A0->X.cell_fall@1.5ns_0.33pF=1.37586, A0->X.cell_fall@1.5ns_0.33pF_bench=1.376506, A0->X.cell_rise@0.12ns_0.058pF=0.242911, A0->X.cell_rise@0.12ns_0.058pF_bench=0.242849, A0->X.cell_rise@1.5ns_0.33pF=1.48334, A0->X.cell_rise@1.5ns_0.33pF_bench=1.483346, A0->X.fall_power@0.12ns_0.058pF=-0.089152, A0->X.fall_power@0.12ns_0.058pF_bench=-0.089121, A0->X.fall_power@1.5ns_0.33pF=-0.529777, A0->X.fall_power@1.5ns_0.33pF_bench=-0.529767, A0->X.fall_transition@0.12ns_0.058pF=0.275678, A0->X.fall_transition@0.12ns_0.058pF_bench=0.275086, A0->X.fall_transition@1.5ns_0.33pF=1.76248, A0->X.fall_transition@1.5ns_0.33pF_bench=1.761267, A0->X.rise_power@0.12ns_0.058pF=-0.098767, A0->X.rise_power@0.12ns_0.058pF_bench=-0.098772, A0->X.rise_power@1.5ns_0.33pF=-0.539416, A0->X.rise_power@1.5ns_0.33pF_bench=-0.539417, A0->X.rise_transition@0.12ns_0.058pF=0.547973, A0->X.rise_transition@0.12ns_0.058pF_bench=0.547982, A0->X.rise_transition@1.5ns_0.33pF=3.51019, A0->X.rise_transition@1.5ns_0.33pF_bench=3.510264, A0->X.timing_sense@0.12ns_0.058pF=positive_unate, A0->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A0->X.timing_sense@1.5ns_0.33pF=positive_unate, A0->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A0.capacitance=0.009878, A0.capacitance_bench=0.009866, A0.fall_capacitance=0.009878, A0.fall_capacitance_bench=0.009863, A0.rise_capacitance=0.009879, A0.rise_capacitance_bench=0.009868, A1->X.cell_fall@0.12ns_0.058pF=0.227416, A1->X.cell_fall@0.12ns_0.058pF_bench=0.227479, A1->X.cell_fall@1.5ns_0.33pF=1.4785, A1->X.cell_fall@1.5ns_0.33pF_bench=1.478955, A1->X.cell_rise@0.12ns_0.058pF=0.238111, A1->X.cell_rise@0.12ns_0.058pF_bench=0.238057, A1->X.cell_rise@1.5ns_0.33pF=1.47422, A1->X.cell_rise@1.5ns_0.33pF_bench=1.474218, A1->X.fall_power@0.12ns_0.058pF=-0.08989, A1->X.fall_power@0.12ns_0.058pF_bench=-0.089865, A1->X.fall_power@1.5ns_0.33pF=-0.530521, A1->X.fall_power@1.5ns_0.33pF_bench=-0.530514, A1->X.fall_transition@0.12ns_0.058pF=0.331135, A1->X.fall_transition@0.12ns_0.058pF_bench=0.330817, A1->X.fall_transition@1.5ns_0.33pF=2.05994, A1->X.fall_transition@1.5ns_0.33pF_bench=2.059161, A1->X.rise_power@0.12ns_0.058pF=-0.098029, A1->X.rise_power@0.12ns_0.058pF_bench=-0.098025, A1->X.rise_power@1.5ns_0.33pF=-0.538672, A1->X.rise_power@1.5ns_0.33pF_bench=-0.538672, A1->X.rise_transition@0.12ns_0.058pF=0.514827, A1->X.rise_transition@0.12ns_0.058pF_bench=0.514761, A1->X.rise_transition@1.5ns_0.33pF=3.29652, A1->X.rise_transition@1.5ns_0.33pF_bench=3.296571, A1->X.timing_sense@0.12ns_0.058pF=positive_unate, A1->X.timing_sense@0.12ns_0.058pF_bench=positive_unate, A1->X.timing_sense@1.5ns_0.33pF=positive_unate, A1->X.timing_sense@1.5ns_0.33pF_bench=positive_unate, A1.capacitance=0.009946, A1.capacitance_bench=0.009933, A1.fall_capacitance=0.009945, A1.fall_capacitance_bench=0.009931, A1.rise_capacitance=0.009947, A1.rise_capacitance_bench=0.009936, S->X.cell_fall@0.12ns_0.058pF=0.252788, S->X.cell_fall@0.12ns_0.058pF_bench=0.252959, S->X.cell_fall@1.5ns_0.33pF=1.73702, S->X.cell_fall@1.5ns_0.33pF_bench=1.737029, S->X.cell_rise@0.12ns_0.058pF=0.294285, S->X.cell_rise@0.12ns_0.058pF_bench=0.294465, S->X.cell_rise@1.5ns_0.33pF=2.00284, S->X.cell_rise@1.5ns_0.33pF_bench=2.002857, S->X.fall_power@0.12ns_0.058pF=-0.091421, S->X.fall_power@0.12ns_0.058pF_bench=-0.091412, S->X.fall_power@1.5ns_0.33pF=-0.532068, S->X.fall_power@1.5ns_0.33pF_bench=-0.532063, S->X.fall_transition@0.12ns_0.058pF=0.330108, S->X.fall_transition@0.12ns_0.058pF_bench=0.329978, S->X.fall_transition@1.5ns_0.33pF=1.86981, S->X.fall_transition@1.5ns_0.33pF_bench=1.86975, S->X.rise_power@0.12ns_0.058pF=-0.096484, S->X.rise_power@0.12ns_0.058pF_bench=-0.09647, S->X.rise_power@1.5ns_0.33pF=-0.537118, S->X.rise_power@1.5ns_0.33pF_bench=-0.537118, S->X.rise_transition@0.12ns_0.058pF=0.538191, S->X.rise_transition@0.12ns_0.058pF_bench=0.538343, S->X.rise_transition@1.5ns_0.33pF=3.02568, S->X.rise_transition@1.5ns_0.33pF_bench=3.025667, S->X.timing_sense@0.12ns_0.058pF=non_unate, S->X.timing_sense@0.12ns_0.058pF_bench=non_unate, S->X.timing_sense@1.5ns_0.33pF=non_unate, S->X.timing_sense@1.5ns_0.33pF_bench=non_unate, S.capacitance=0.00256, S.capacitance_bench=0.002562, S.fall_capacitance=0.002559, S.fall_capacitance_bench=0.002551, S.rise_capacitance=0.00256, S.rise_capacitance_bench=0.002572, SN->X.cell_fall@0.12ns_0.058pF=0.25276, SN->X.cell_fall@0.12ns_0.058pF_bench=0.252958, SN->X.cell_fall@1.5ns_0.33pF=1.73596, SN->X.cell_fall@1.5ns_0.33pF_bench=1.737027, SN->X.cell_rise@0.12ns_0.058pF=0.294285, SN->X.cell_rise@0.12ns_0.058pF_bench=0.294465, SN->X.cell_rise@1.5ns_0.33pF=2.00284, SN->X.cell_rise@1.5ns_0.33pF_bench=2.002857, SN->X.fall_power@0.12ns_0.058pF=-0.091422, SN->X.fall_power@0.12ns_0.058pF_bench=-0.091412, SN->X.fall_power@1.5ns_0.33pF=-0.532074, SN->X.fall_power@1.5ns_0.33pF_bench=-0.532063, SN->X.fall_transition@0.12ns_0.058pF=0.33011, SN->X.fall_transition@0.12ns_0.058pF_bench=0.329978, SN->X.fall_transition@1.5ns_0.33pF=1.87029, SN->X.fall_transition@1.5ns_0.33pF_bench=1.869751, SN->X.rise_power@0.12ns_0.058pF=-0.096484, SN->X.rise_power@0.12ns_0.058pF_bench=-0.09647, SN->X.rise_power@1.5ns_0.33pF=-0.537118, SN->X.rise_power@1.5ns_0.33pF_bench=-0.537118, SN->X.rise_transition@0.12ns_0.058pF=0.538191, SN->X.rise_transition@0.12ns_0.058pF_bench=0.538343, SN->X.rise_transition@1.5ns_0.33pF=3.02568, SN->X.rise_transition@1.5ns_0.33pF_bench=3.025667, SN->X.timing_sense@0.12ns_0.058pF=non_unate, SN->X.timing_sense@0.12ns_0.058pF_bench=non_unate, SN->X.timing_sense@1.5ns_0.33pF=non_unate, SN->X.timing_sense@1.5ns_0.33pF_bench=non_unate, SN.capacitance=0.002599, SN.capacitance_bench=0.0026, SN.fall_capacitance=0.002598, SN.fall_capacitance_bench=0.00259, SN.rise_capacitance=0.002599, SN.rise_capacitance_bench=0.002611, arcs_checked=4, cell_leakage_power=0.002408, cell_leakage_power_bench=0.002408, leak_floor_nW=3.24e-07, leakage[!A0&!A1&!S&SN]=0.004809, leakage[!A0&!A1&!S&SN]_bench=0.004809, leakage[!A0&!A1&S&!SN]=0.004809, leakage[!A0&!A1&S&!SN]_bench=0.004809, leakage[!A0&A1&!S&SN]=0.002412, leakage[!A0&A1&!S&SN]_bench=0.002412, leakage[!A0&A1&S&!SN]=0.002411, leakage[!A0&A1&S&!SN]_bench=0.002411, leakage[A0&!A1&!S&SN]=0.002411, leakage[A0&!A1&!S&SN]_bench=0.002411, leakage[A0&!A1&S&!SN]=0.002412, leakage[A0&!A1&S&!SN]_bench=0.002412, leakage[A0&A1&!S&SN]=0.0, leakage[A0&A1&!S&SN]_bench=1.233e-07, leakage[A0&A1&S&!SN]=0.0, leakage[A0&A1&S&!SN]_bench=6.089e-08, regen_diffs=0, worst_delay_ns=2.00284 |  |
| liberty | carecomp_sc__tap_1/ss | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__tap_1/tt | pass | regen_diffs=0 |  |
| liberty | carecomp_sc__tie_1/ss | pass | arcs_checked=0, cell_leakage_power=0.0, cell_leakage_power_bench=0.0, leak_floor_nW=3.24e-07, regen_diffs=0 |  |
| liberty | carecomp_sc__tie_1/tt | pass | arcs_checked=0, cell_leakage_power=0.0, cell_leakage_power_bench=0.0, leak_floor_nW=3.24e-07, regen_diffs=0 |  |
| liberty | carecomp_sc__xnx2_1/ss | pass | A->X.cell_fall@0.12ns_0.058pF=0.533228, A->X.cell_fall@0.12ns_0.058pF_bench=0.534487, A->X.cell_fall@1.5ns_0.33pF=1.81545, A->X.cell_fall@1.5ns_0.33pF_bench=1.815716, A->X.cell_rise@0.12ns_0.058pF=0.217999, A->X.cell_rise@0.12ns_0.058pF_bench=0.218224, A->X.cell_rise@1.5ns_0.33pF=1.46367, A->X.cell_rise@1.5ns_0.33pF_bench=1.463662, A->X.fall_power@0.12ns_0.058pF=-0.024961, A->X.fall_power@0.12ns_0.058pF_bench=-0.024914, A->X.fall_power@1.5ns_0.33pF=-0.464757, A->X.fall_power@1.5ns_0.33pF_bench=-0.464743, A->X.fall_transition@0.12ns_0.058pF=0.53772, A->X.fall_transition@0.12ns_0.058pF_bench=0.538059, A->X.fall_transition@1.5ns_0.33pF=1.98166, A->X.fall_transition@1.5ns_0.33pF_bench=1.981679, A->X.rise_power@0.12ns_0.058pF=-0.042247, A->X.rise_power@0.12ns_0.058pF_bench=-0.042025, A->X.rise_power@1.5ns_0.33pF=-0.065052, A->X.rise_power@1.5ns_0.33pF_bench=-0.064919, A->X.rise_transition@0.12ns_0.058pF=0.225822, A->X.rise_transition@0.12ns_0.058pF_bench=0.22568, A->X.rise_transition@1.5ns_0.33pF=1.14409, A->X.rise_transition@1.5ns_0.33pF_bench=1.143979, A->X.timing_sense@0.12ns_0.058pF=non_unate, A->X.timing_sense@0.12ns_0.058pF_bench=non_unate, A->X.timing_sense@1.5ns_0.33pF=non_unate, A->X.timing_sense@1.5ns_0.33pF_bench=non_unate, A->XN.cell_fall@0.12ns_0.058pF=0.17081, A->XN.cell_fall@0.12ns_0.058pF_bench=0.17084, A->XN.cell_fall@1.5ns_0.33pF=1.25802, A->XN.cell_fall@1.5ns_0.33pF_bench=1.258042, A->XN.cell_rise@0.12ns_0.058pF=0.74621, A->XN.cell_rise@0.12ns_0.058pF_bench=0.747157, A->XN.cell_rise@1.5ns_0.33pF=2.66293, A->XN.cell_rise@1.5ns_0.33pF_bench=2.663107, A->XN.fall_power@0.12ns_0.058pF=-0.085242, A->XN.fall_power@0.12ns_0.058pF_bench=-0.085078, A->XN.fall_power@1.5ns_0.33pF=-0.414316, A->XN.fall_power@1.5ns_0.33pF_bench=-0.414192, A->XN.fall_transition@0.12ns_0.058pF=0.142218, A->XN.fall_transition@0.12ns_0.058pF_bench=0.141584, A->XN.fall_transition@1.5ns_0.33pF=0.802057, A->XN.fall_transition@1.5ns_0.33pF_bench=0.801899, A->XN.rise_power@0.12ns_0.058pF=0.163053, A->XN.rise_power@0.12ns_0.058pF_bench=0.163047, A->XN.rise_power@1.5ns_0.33pF=0.609966, A->XN.rise_power@1.5ns_0.33pF_bench=0.60998, A->XN.rise_transition@0.12ns_0.058pF=0.581411, A->XN.rise_transition@0.12ns_0.058pF_bench=0.582273, A->XN.rise_transition@1.5ns_0.33pF=2.4465, A->XN.rise_transition@1.5ns_0.33pF_bench=2.446555, A->XN.timing_sense@0.12ns_0.058pF=non_unate, A->XN.timing_sense@0.12ns_0.058pF_bench=non_unate, A->XN.timing_sense@1.5ns_0.33pF=non_unate, A->XN.timing_sense@1.5ns_0.33pF_bench=non_unate, A.capacitance=0.040521, A.capacitance_bench=0.040442, A.fall_capacitance=0.043068, A.fall_capacitance_bench=0.042985, A.rise_capacitance=0.037973, A.rise_capacitance_bench=0.037899, B->X.cell_fall@0.12ns_0.058pF=0.537808, B->X.cell_fall@0.12ns_0.058pF_bench=0.539208, B->X.cell_fall@1.5ns_0.33pF=1.821, B->X.cell_fall@1.5ns_0.33pF_bench=1.821224, B->X.cell_rise@0.12ns_0.058pF=0.213523, B->X.cell_rise@0.12ns_0.058pF_bench=0.213751, B->X.cell_rise@1.5ns_0.33pF=1.44718, B->X.cell_rise@1.5ns_0.33pF_bench=1.447168, B->X.fall_power@0.12ns_0.058pF=-0.024873, B->X.fall_power@0.12ns_0.058pF_bench=-0.024805, B->X.fall_power@1.5ns_0.33pF=-0.464825, B->X.fall_power@1.5ns_0.33pF_bench=-0.46481, B->X.fall_transition@0.12ns_0.058pF=0.540054, B->X.fall_transition@0.12ns_0.058pF_bench=0.540421, B->X.fall_transition@1.5ns_0.33pF=1.9942, B->X.fall_transition@1.5ns_0.33pF_bench=1.994205, B->X.rise_power@0.12ns_0.058pF=-0.044417, B->X.rise_power@0.12ns_0.058pF_bench=-0.044166, B->X.rise_power@1.5ns_0.33pF=-0.052607, B->X.rise_power@1.5ns_0.33pF_bench=-0.052471, B->X.rise_transition@0.12ns_0.058pF=0.225611, B->X.rise_transition@0.12ns_0.058pF_bench=0.225433, B->X.rise_transition@1.5ns_0.33pF=1.154, B->X.rise_transition@1.5ns_0.33pF_bench=1.153877, B->X.timing_sense@0.12ns_0.058pF=non_unate, B->X.timing_sense@0.12ns_0.058pF_bench=non_unate, B->X.timing_sense@1.5ns_0.33pF=non_unate, B->X.timing_sense@1.5ns_0.33pF_bench=non_unate, B->XN.cell_fall@0.12ns_0.058pF=0.166956, B->XN.cell_fall@0.12ns_0.058pF_bench=0.167059, B->XN.cell_fall@1.5ns_0.33pF=1.24557, B->XN.cell_fall@1.5ns_0.33pF_bench=1.245595, B->XN.cell_rise@0.12ns_0.058pF=0.747321, B->XN.cell_rise@0.12ns_0.058pF_bench=0.748228, B->XN.cell_rise@1.5ns_0.33pF=2.66974, B->XN.cell_rise@1.5ns_0.33pF_bench=2.669956, B->XN.fall_power@0.12ns_0.058pF=-0.085871, B->XN.fall_power@0.12ns_0.058pF_bench=-0.085648, B->XN.fall_power@1.5ns_0.33pF=-0.4093, B->XN.fall_power@1.5ns_0.33pF_bench=-0.409179, B->XN.fall_transition@0.12ns_0.058pF=0.142987, B->XN.fall_transition@0.12ns_0.058pF_bench=0.142066, B->XN.fall_transition@1.5ns_0.33pF=0.812837, B->XN.fall_transition@1.5ns_0.33pF_bench=0.812678, B->XN.rise_power@0.12ns_0.058pF=0.162972, B->XN.rise_power@0.12ns_0.058pF_bench=0.162994, B->XN.rise_power@1.5ns_0.33pF=0.610699, B->XN.rise_power@1.5ns_0.33pF_bench=0.610714, B->XN.rise_transition@0.12ns_0.058pF=0.584072, B->XN.rise_transition@0.12ns_0.058pF_bench=0.584912, B->XN.rise_transition@1.5ns_0.33pF=2.44872, B->XN.rise_transition@1.5ns_0.33pF_bench=2.448797, B->XN.timing_sense@0.12ns_0.058pF=non_unate, B->XN.timing_sense@0.12ns_0.058pF_bench=non_unate, B->XN.timing_sense@1.5ns_0.33pF=non_unate, B->XN.timing_sense@1.5ns_0.33pF_bench=non_unate, B.capacitance=0.040554, B.capacitance_bench=0.040475, B.fall_capacitance=0.043066, B.fall_capacitance_bench=0.042983, B.rise_capacitance=0.038042, B.rise_capacitance_bench=0.037968, arcs_checked=4, cell_leakage_power=5.58665, cell_leakage_power_bench=5.586653, leak_floor_nW=3.24e-07, leakage[!A&!B]=0.055132, leakage[!A&!B]_bench=0.055132, leakage[!A&B]=11.1344, leakage[!A&B]_bench=11.134421, leakage[A&!B]=11.1343, leakage[A&!B]_bench=11.134283, leakage[A&B]=0.022777, leakage[A&B]_bench=0.022777, regen_diffs=0, worst_delay_ns=2.66974 |  |
| liberty | carecomp_sc__xnx2_1/tt | pass | A->X.cell_fall@0.12ns_0.058pF=0.446233, A->X.cell_fall@0.12ns_0.058pF_bench=0.447418, A->X.cell_fall@1.5ns_0.33pF=1.62777, A->X.cell_fall@1.5ns_0.33pF_bench=1.628311, A->X.cell_rise@0.12ns_0.058pF=0.209233, A->X.cell_rise@0.12ns_0.058pF_bench=0.209268, A->X.cell_rise@1.5ns_0.33pF=1.43503, A->X.cell_rise@1.5ns_0.33pF_bench=1.435024, A->X.fall_power@0.12ns_0.058pF=-0.026403, A->X.fall_power@0.12ns_0.058pF_bench=-0.026369, A->X.fall_power@1.5ns_0.33pF=-0.467303, A->X.fall_power@1.5ns_0.33pF_bench=-0.467301, A->X.fall_transition@0.12ns_0.058pF=0.59028, A->X.fall_transition@0.12ns_0.058pF_bench=0.590789, A->X.fall_transition@1.5ns_0.33pF=2.16177, A->X.fall_transition@1.5ns_0.33pF_bench=2.161912, A->X.rise_power@0.12ns_0.058pF=-0.039436, A->X.rise_power@0.12ns_0.058pF_bench=-0.039259, A->X.rise_power@1.5ns_0.33pF=-0.019582, A->X.rise_power@1.5ns_0.33pF_bench=-0.019558, A->X.rise_transition@0.12ns_0.058pF=0.211645, A->X.rise_transition@0.12ns_0.058pF_bench=0.211437, A->X.rise_transition@1.5ns_0.33pF=1.08483, A->X.rise_transition@1.5ns_0.33pF_bench=1.084772, A->X.timing_sense@0.12ns_0.058pF=non_unate, A->X.timing_sense@0.12ns_0.058pF_bench=non_unate, A->X.timing_sense@1.5ns_0.33pF=non_unate, A->X.timing_sense@1.5ns_0.33pF_bench=non_unate, A->XN.cell_fall@0.12ns_0.058pF=0.147872, A->XN.cell_fall@0.12ns_0.058pF_bench=0.147908, A->XN.cell_fall@1.5ns_0.33pF=1.14768, A->XN.cell_fall@1.5ns_0.33pF_bench=1.147733, A->XN.cell_rise@0.12ns_0.058pF=0.895667, A->XN.cell_rise@0.12ns_0.058pF_bench=0.897127, A->XN.cell_rise@1.5ns_0.33pF=3.22247, A->XN.cell_rise@1.5ns_0.33pF_bench=3.222683, A->XN.fall_power@0.12ns_0.058pF=-0.082471, A->XN.fall_power@0.12ns_0.058pF_bench=-0.082439, A->XN.fall_power@1.5ns_0.33pF=-0.385248, A->XN.fall_power@1.5ns_0.33pF_bench=-0.385213, A->XN.fall_transition@0.12ns_0.058pF=0.115091, A->XN.fall_transition@0.12ns_0.058pF_bench=0.114264, A->XN.fall_transition@1.5ns_0.33pF=0.719162, A->XN.fall_transition@1.5ns_0.33pF_bench=0.718913, A->XN.rise_power@0.12ns_0.058pF=0.161248, A->XN.rise_power@0.12ns_0.058pF_bench=0.161314, A->XN.rise_power@1.5ns_0.33pF=0.606622, A->XN.rise_power@1.5ns_0.33pF_bench=0.606627, A->XN.rise_transition@0.12ns_0.058pF=0.633686, A->XN.rise_transition@0.12ns_0.058pF_bench=0.63381, A->XN.rise_transition@1.5ns_0.33pF=2.36042, A->XN.rise_transition@1.5ns_0.33pF_bench=2.360532, A->XN.timing_sense@0.12ns_0.058pF=non_unate, A->XN.timing_sense@0.12ns_0.058pF_bench=non_unate, A->XN.timing_sense@1.5ns_0.33pF=non_unate, A->XN.timing_sense@1.5ns_0.33pF_bench=non_unate, A.capacitance=0.037132, A.capacitance_bench=0.037073, A.fall_capacitance=0.040518, A.fall_capacitance_bench=0.040466, A.rise_capacitance=0.033745, A.rise_capacitance_bench=0.03368, B->X.cell_fall@0.12ns_0.058pF=0.450478, B->X.cell_fall@0.12ns_0.058pF_bench=0.451471, B->X.cell_fall@1.5ns_0.33pF=1.63192, B->X.cell_fall@1.5ns_0.33pF_bench=1.632478, B->X.cell_rise@0.12ns_0.058pF=0.204989, B->X.cell_rise@0.12ns_0.058pF_bench=0.205167, B->X.cell_rise@1.5ns_0.33pF=1.41861, B->X.cell_rise@1.5ns_0.33pF_bench=1.418614, B->X.fall_power@0.12ns_0.058pF=-0.02634, B->X.fall_power@0.12ns_0.058pF_bench=-0.026287, B->X.fall_power@1.5ns_0.33pF=-0.467349, B->X.fall_power@1.5ns_0.33pF_bench=-0.46734, B->X.fall_transition@0.12ns_0.058pF=0.592749, B->X.fall_transition@0.12ns_0.058pF_bench=0.593211, B->X.fall_transition@1.5ns_0.33pF=2.1717, B->X.fall_transition@1.5ns_0.33pF_bench=2.171868, B->X.rise_power@0.12ns_0.058pF=-0.041823, B->X.rise_power@0.12ns_0.058pF_bench=-0.041706, B->X.rise_power@1.5ns_0.33pF=-0.005357, B->X.rise_power@1.5ns_0.33pF_bench=-0.005332, B->X.rise_transition@0.12ns_0.058pF=0.211198, B->X.rise_transition@0.12ns_0.058pF_bench=0.211165, B->X.rise_transition@1.5ns_0.33pF=1.09626, B->X.rise_transition@1.5ns_0.33pF_bench=1.096168, B->X.timing_sense@0.12ns_0.058pF=non_unate, B->X.timing_sense@0.12ns_0.058pF_bench=non_unate, B->X.timing_sense@1.5ns_0.33pF=non_unate, B->X.timing_sense@1.5ns_0.33pF_bench=non_unate, B->XN.cell_fall@0.12ns_0.058pF=0.14394, B->XN.cell_fall@0.12ns_0.058pF_bench=0.144069, B->XN.cell_fall@1.5ns_0.33pF=1.13431, B->XN.cell_fall@1.5ns_0.33pF_bench=1.134372, B->XN.cell_rise@0.12ns_0.058pF=0.896759, B->XN.cell_rise@0.12ns_0.058pF_bench=0.898259, B->XN.cell_rise@1.5ns_0.33pF=3.23011, B->XN.cell_rise@1.5ns_0.33pF_bench=3.230361, B->XN.fall_power@0.12ns_0.058pF=-0.083194, B->XN.fall_power@0.12ns_0.058pF_bench=-0.083047, B->XN.fall_power@1.5ns_0.33pF=-0.380222, B->XN.fall_power@1.5ns_0.33pF_bench=-0.380189, B->XN.fall_transition@0.12ns_0.058pF=0.117315, B->XN.fall_transition@0.12ns_0.058pF_bench=0.115898, B->XN.fall_transition@1.5ns_0.33pF=0.726132, B->XN.fall_transition@1.5ns_0.33pF_bench=0.725974, B->XN.rise_power@0.12ns_0.058pF=0.16117, B->XN.rise_power@0.12ns_0.058pF_bench=0.161265, B->XN.rise_power@1.5ns_0.33pF=0.607259, B->XN.rise_power@1.5ns_0.33pF_bench=0.607268, B->XN.rise_transition@0.12ns_0.058pF=0.633655, B->XN.rise_transition@0.12ns_0.058pF_bench=0.633774, B->XN.rise_transition@1.5ns_0.33pF=2.36077, B->XN.rise_transition@1.5ns_0.33pF_bench=2.360903, B->XN.timing_sense@0.12ns_0.058pF=non_unate, B->XN.timing_sense@0.12ns_0.058pF_bench=non_unate, B->XN.timing_sense@1.5ns_0.33pF=non_unate, B->XN.timing_sense@1.5ns_0.33pF_bench=non_unate, B.capacitance=0.037165, B.capacitance_bench=0.037106, B.fall_capacitance=0.040519, B.fall_capacitance_bench=0.040467, B.rise_capacitance=0.033811, B.rise_capacitance_bench=0.033745, arcs_checked=4, cell_leakage_power=0.686142, cell_leakage_power_bench=0.686142, leak_floor_nW=3.24e-07, leakage[!A&!B]=0.001556, leakage[!A&!B]_bench=0.001556, leakage[!A&B]=1.36427, leakage[!A&B]_bench=1.364264, leakage[A&!B]=1.36426, leakage[A&!B]_bench=1.364262, leakage[A&B]=0.014485, leakage[A&B]_bench=0.014485, regen_diffs=0, worst_delay_ns=3.23011 |  |
| liberty | liberty_opensta | pass | files=4 |  |
| block | spine.drc_klayout | pass | categories=236, merged_layers=31, report=block/drc_klayout/spine.lyrdb, seconds=5.32, violations=0 |  |
| block | spine.drc_magic | pass | merged_layers=31, offgrid_snapped=0, report=block/drc_magic/spine.magic_drc.rpt, seconds=1.4, violations=0 |  |
| block | spine.lvs | pass | json_property_errors=0, merged_devices_layout=51, merged_devices_schematic=51, merged_layers=31, nets_layout=67, nets_schematic=67, property_errors=0, seconds=0.79 |  |
| block | spine.lvs_source | pass | json_property_errors=0, layout_instances=51, layout_n_buf_4=19, layout_n_fa_1=1, layout_n_inv_2=28, layout_n_mux2tg_1=1, layout_n_tie_1=1, layout_n_xnx2_1=1, layout_taps_fills=0, layout_transistors=394, merged_devices_layout=51, merged_devices_schematic=51, merged_layers=31, nets_layout=67, nets_schematic=67, property_errors=0, seconds=0.07, source_instances=51, source_n_buf_4=19, source_n_fa_1=1, source_n_inv_2=28, source_n_mux2tg_1=1, source_n_tie_1=1, source_n_xnx2_1=1, source_transistors=394, tap_fill_elements=0 |  |
| block | spine.pnr | pass | drvs=0, instances=145, n_buf_4=19, n_fa_1=1, n_fill_1=19, n_fill_2=22, n_fill_4=24, n_fill_8=18, n_inv_2=28, n_mux2tg_1=1, n_tap_1=11, n_tie_1=1, n_xnx2_1=1, rows=9, seconds=3.1, warnings=11 |  |
| block | spine.rcx | pass | seconds=0.41, ss_nets=65, ss_rules=rules.openrcx.sky130A.max.calibre, tt_nets=65, tt_rules=rules.openrcx.sky130A.nom.calibre |  |
| block | spine.sta | pass | max_cap_violations=0, max_slew_violations=0, seconds=0.16, worst_hold_corner=tt, worst_hold_slack_ns=0.6281, worst_setup_corner=ss, worst_setup_slack_ns=0.4744 |  |
| block | spine.sta_spice | pass | seconds=125.19, ss_data_a0_path=a8 -> y11 via m_i1/Y, m0/A0, m0/X, ss_data_a0_rel_fall=0.0401, ss_data_a0_rel_rise=-0.0047, ss_data_a0_s0_spice_fall_ns=0.3445, ss_data_a0_s0_spice_rise_ns=0.3806, ss_data_a0_s0_sta_fall_ns=0.3584, ss_data_a0_s0_sta_rise_ns=0.3788, ss_data_a0_s1_spice_fall_ns=0.3446, ss_data_a0_s1_spice_rise_ns=0.3806, ss_data_a0_s1_sta_fall_ns=0.3584, ss_data_a0_s1_sta_rise_ns=0.3788, ss_data_a0_slower_edge_spice=rise, ss_data_a0_slower_edge_sta=rise, ss_data_a0_spice_fall_ns=0.3446, ss_data_a0_spice_rise_ns=0.3806, ss_data_a0_sta_fall_ns=0.3584, ss_data_a0_sta_rise_ns=0.3788, ss_data_a0_states=2, ss_data_a1_path=a9 -> y11 via m_i2/Y, m0/A1, m0/X, ss_data_a1_rel_fall=0.0446, ss_data_a1_rel_rise=-0.0055, ss_data_a1_s0_spice_fall_ns=0.2958, ss_data_a1_s0_spice_rise_ns=0.3453, ss_data_a1_s0_sta_fall_ns=0.309, ss_data_a1_s0_sta_rise_ns=0.3434, ss_data_a1_s1_spice_fall_ns=0.2957, ss_data_a1_s1_spice_rise_ns=0.3453, ss_data_a1_s1_sta_fall_ns=0.309, ss_data_a1_s1_sta_rise_ns=0.3434, ss_data_a1_slower_edge_spice=rise, ss_data_a1_slower_edge_sta=rise, ss_data_a1_spice_fall_ns=0.2958, ss_data_a1_spice_rise_ns=0.3453, ss_data_a1_sta_fall_ns=0.309, ss_data_a1_sta_rise_ns=0.3434, ss_data_a1_states=2, ss_fa_cout_path=a10 -> y13 via f0/A, f0/COUT, ss_fa_cout_rel_fall=-0.0435, ss_fa_cout_rel_rise=-0.0667, ss_fa_cout_slower_edge_spice=fall, ss_fa_cout_slower_edge_sta=fall, ss_fa_cout_spice_fall_ns=0.9619, ss_fa_cout_spice_rise_ns=0.8075, ss_fa_cout_sta_fall_ns=0.9201, ss_fa_cout_sta_rise_ns=0.7536, ss_fa_sum_path=a10 -> y12 via f0/A, f0/SUM, ss_fa_sum_rel_fall=-0.0112, ss_fa_sum_rel_rise=-0.0256, ss_fa_sum_slower_edge_spice=rise, ss_fa_sum_slower_edge_sta=rise, ss_fa_sum_spice_fall_ns=0.9816, ss_fa_sum_spice_rise_ns=1.1002, ss_fa_sum_sta_fall_ns=0.9706, ss_fa_sum_sta_rise_ns=1.072, ss_fan_f2_i1_path=a2 -> y3 via f2_drv/A, f2_i1/A, f2_b1/A, ss_fan_f2_i1_rel_fall=-0.0211, ss_fan_f2_i1_rel_rise=-0.0262, ss_fan_f2_i1_slower_edge_spice=rise, ss_fan_f2_i1_slower_edge_sta=rise, ss_fan_f2_i1_spice_fall_ns=0.3535, ss_fan_f2_i1_spice_rise_ns=0.3814, ss_fan_f2_i1_sta_fall_ns=0.346, ss_fan_f2_i1_sta_rise_ns=0.3714, ss_path=a10 -> y12, ss_rel_fall=-0.0112, ss_rel_rise=-0.0256, ss_sel_a_path=a6 -> y11 via x0/A, x0/X|x0/XN, m0/S|m0/SN, m0/X, ss_sel_a_rel_fall=0.0614, ss_sel_a_rel_rise=-0.0954, ss_sel_a_s0_spice_fall_ns=0.6966, ss_sel_a_s0_spice_rise_ns=0.5752, ss_sel_a_s0_sta_fall_ns=0.7394, ss_sel_a_s0_sta_rise_ns=0.5272, ss_sel_a_s1_spice_fall_ns=0.6026, ss_sel_a_s1_spice_rise_ns=0.5828, ss_sel_a_s1_sta_fall_ns=0.7312, ss_sel_a_s1_sta_rise_ns=0.5226, ss_sel_a_slower_edge_spice=fall, ss_sel_a_slower_edge_sta=fall, ss_sel_a_spice_fall_ns=0.6966, ss_sel_a_spice_rise_ns=0.5828, ss_sel_a_sta_fall_ns=0.7394, ss_sel_a_sta_rise_ns=0.5272, ss_sel_a_states=2, ss_sel_b_path=a7 -> y11 via x0/B, x0/X|x0/XN, m0/S|m0/SN, m0/X, ss_sel_b_rel_fall=-0.0931, ss_sel_b_rel_rise=0.091, ss_sel_b_s0_spice_fall_ns=0.5541, ss_sel_b_s0_spice_rise_ns=0.7126, ss_sel_b_s0_sta_fall_ns=0.5059, ss_sel_b_s0_sta_rise_ns=0.7774, ss_sel_b_s1_spice_fall_ns=0.5578, ss_sel_b_s1_spice_rise_ns=0.6657, ss_sel_b_s1_sta_fall_ns=0.5009, ss_sel_b_s1_sta_rise_ns=0.7693, ss_sel_b_slower_edge_spice=rise, ss_sel_b_slower_edge_sta=rise, ss_sel_b_spice_fall_ns=0.5578, ss_sel_b_spice_rise_ns=0.7126, ss_sel_b_sta_fall_ns=0.5059, ss_sel_b_sta_rise_ns=0.7774, ss_sel_b_states=2, ss_slower_edge_spice=rise, ss_slower_edge_sta=rise, ss_spice_fall_ns=0.9816, ss_spice_rise_ns=1.1002, ss_sta_fall_ns=0.9706, ss_sta_rise_ns=1.072, tolerance_rel=0.1, tt_data_a0_path=a8 -> y11 via m_i1/Y, m0/A0, m0/X, tt_data_a0_rel_fall=0.0607, tt_data_a0_rel_rise=0.0013, tt_data_a0_s0_spice_fall_ns=0.2976, tt_data_a0_s0_spice_rise_ns=0.3365, tt_data_a0_s0_sta_fall_ns=0.3157, tt_data_a0_s0_sta_rise_ns=0.3369, tt_data_a0_s1_spice_fall_ns=0.2976, tt_data_a0_s1_spice_rise_ns=0.3365, tt_data_a0_s1_sta_fall_ns=0.3157, tt_data_a0_s1_sta_rise_ns=0.3369, tt_data_a0_slower_edge_spice=rise, tt_data_a0_slower_edge_sta=rise, tt_data_a0_spice_fall_ns=0.2976, tt_data_a0_spice_rise_ns=0.3365, tt_data_a0_sta_fall_ns=0.3157, tt_data_a0_sta_rise_ns=0.3369, tt_data_a0_states=2, tt_data_a1_path=a9 -> y11 via m_i2/Y, m0/A1, m0/X, tt_data_a1_rel_fall=0.0658, tt_data_a1_rel_rise=0.0031, tt_data_a1_s0_spice_fall_ns=0.2498, tt_data_a1_s0_spice_rise_ns=0.3142, tt_data_a1_s0_sta_fall_ns=0.2662, tt_data_a1_s0_sta_rise_ns=0.3152, tt_data_a1_s1_spice_fall_ns=0.2497, tt_data_a1_s1_spice_rise_ns=0.3142, tt_data_a1_s1_sta_fall_ns=0.2662, tt_data_a1_s1_sta_rise_ns=0.3152, tt_data_a1_slower_edge_spice=rise, tt_data_a1_slower_edge_sta=rise, tt_data_a1_spice_fall_ns=0.2498, tt_data_a1_spice_rise_ns=0.3142, tt_data_a1_sta_fall_ns=0.2662, tt_data_a1_sta_rise_ns=0.3152, tt_data_a1_states=2, tt_fa_cout_path=a10 -> y13 via f0/A, f0/COUT, tt_fa_cout_rel_fall=-0.0439, tt_fa_cout_rel_rise=-0.0758, tt_fa_cout_slower_edge_spice=fall, tt_fa_cout_slower_edge_sta=fall, tt_fa_cout_spice_fall_ns=0.7966, tt_fa_cout_spice_rise_ns=0.7172, tt_fa_cout_sta_fall_ns=0.7616, tt_fa_cout_sta_rise_ns=0.6629, tt_fa_sum_path=a10 -> y12 via f0/A, f0/SUM, tt_fa_sum_rel_fall=0.0131, tt_fa_sum_rel_rise=-0.0345, tt_fa_sum_slower_edge_spice=rise, tt_fa_sum_slower_edge_sta=rise, tt_fa_sum_spice_fall_ns=0.7829, tt_fa_sum_spice_rise_ns=0.9759, tt_fa_sum_sta_fall_ns=0.7932, tt_fa_sum_sta_rise_ns=0.9422, tt_fan_f2_i1_path=a2 -> y3 via f2_drv/A, f2_i1/A, f2_b1/A, tt_fan_f2_i1_rel_fall=-0.0215, tt_fan_f2_i1_rel_rise=-0.0318, tt_fan_f2_i1_slower_edge_spice=rise, tt_fan_f2_i1_slower_edge_sta=rise, tt_fan_f2_i1_spice_fall_ns=0.3038, tt_fan_f2_i1_spice_rise_ns=0.3456, tt_fan_f2_i1_sta_fall_ns=0.2973, tt_fan_f2_i1_sta_rise_ns=0.3346, tt_path=a10 -> y12, tt_rel_fall=0.0131, tt_rel_rise=-0.0345, tt_sel_a_path=a6 -> y11 via x0/A, x0/X|x0/XN, m0/S|m0/SN, m0/X, tt_sel_a_rel_fall=0.0305, tt_sel_a_rel_rise=-0.081, tt_sel_a_s0_spice_fall_ns=0.693, tt_sel_a_s0_spice_rise_ns=0.4916, tt_sel_a_s0_sta_fall_ns=0.7141, tt_sel_a_s0_sta_rise_ns=0.4636, tt_sel_a_s1_spice_fall_ns=0.5026, tt_sel_a_s1_spice_rise_ns=0.5044, tt_sel_a_s1_sta_fall_ns=0.7028, tt_sel_a_s1_sta_rise_ns=0.4619, tt_sel_a_slower_edge_spice=fall, tt_sel_a_slower_edge_sta=fall, tt_sel_a_spice_fall_ns=0.693, tt_sel_a_spice_rise_ns=0.5044, tt_sel_a_sta_fall_ns=0.7141, tt_sel_a_sta_rise_ns=0.4636, tt_sel_a_states=2, tt_sel_b_path=a7 -> y11 via x0/B, x0/X|x0/XN, m0/S|m0/SN, m0/X, tt_sel_b_rel_fall=-0.0768, tt_sel_b_rel_rise=0.0602, tt_sel_b_s0_spice_fall_ns=0.4656, tt_sel_b_s0_spice_rise_ns=0.7223, tt_sel_b_s0_sta_fall_ns=0.4375, tt_sel_b_s0_sta_rise_ns=0.7658, tt_sel_b_s1_spice_fall_ns=0.4739, tt_sel_b_s1_spice_rise_ns=0.5747, tt_sel_b_s1_sta_fall_ns=0.4356, tt_sel_b_s1_sta_rise_ns=0.7546, tt_sel_b_slower_edge_spice=rise, tt_sel_b_slower_edge_sta=rise, tt_sel_b_spice_fall_ns=0.4739, tt_sel_b_spice_rise_ns=0.7223, tt_sel_b_sta_fall_ns=0.4375, tt_sel_b_sta_rise_ns=0.7658, tt_sel_b_states=2, tt_slower_edge_spice=rise, tt_slower_edge_sta=rise, tt_spice_fall_ns=0.7829, tt_spice_rise_ns=0.9759, tt_sta_fall_ns=0.7932, tt_sta_rise_ns=0.9422 |  |
| block | spine.sta_ss | pass | endpoints=14, hold_slack_ns=0.6718, liberty=lib/carecomp_sc__ss_100C_1v80.lib, max_cap_violations=0, max_slew_violations=0, seconds=0.08, setup_slack_ns=0.4744 |  |
| block | spine.sta_tt | pass | endpoints=14, hold_slack_ns=0.6281, liberty=lib/carecomp_sc__tt_025C_1v80.lib, max_cap_violations=0, max_slew_violations=0, seconds=0.08, setup_slack_ns=0.6107 |  |
