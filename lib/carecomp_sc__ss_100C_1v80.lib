/*
 * carecomp_sc__ss_100C_1v80: the carecomp_sc standard cells characterised by carecomp (carecomp/char)
 * with ngspice and the kit's models (sky130.lib.spice section ss), 100 C,
 * VPWR = VPB = 1.8 V, VGND = VNB = 0 V, from each cell's Magic extraction:
 *   input capacitance from the C-only extraction (pex); delay, transition, internal_power and
 *   leakage from the R+C one (extresist, rc). Magic's extresist moves the coupling capacitors of a
 *   net it splits to the substrate while the net keeps them, so the R+C netlist counts a pin's
 *   coupling capacitance twice; its resistors are what the delays need.
 * Generated file: regenerate with `make liberty` and `make update-views`; do not edit it: the Liberty gate compares it with the regenerated one.
 * Delay: input 50 % to output 50 %. Transition: 20 % to 80 %. An input transition S of index_1
 *   is a linear ramp whose 0-100 % time is S / 0.6. index_2: load capacitance in pF.
 * Each timing and internal_power table holds, point by point, the greatest value over every
 *   side-input state that sensitises the arc (each state simulated on its own).
 * internal_power tables: energy per output transition in pJ (capacitive_load_unit x
 *   voltage_unit^2), in the kit's convention: the energy drawn from VPWR over the transition
 *   minus C_load * vdd^2 / 2 (the load's switching energy, which STA adds itself); a falling
 *   output's value is therefore about -C_load * vdd^2 / 2, and rise + fall is the cell's own
 *   energy per cycle.
 * leakage_power: nW, vdd x the VPWR current per static input state (.op at gmin 1e-16 S);
 *   cell_leakage_power is the mean over the states.
 * Input capacitance: charge into the pin over a ramp of the bench transition (0.12 ns)
 *   into the bench load (0.058 pF) on every output, divided by vdd, the greatest over the
 *   side-input states that sensitise an arc from the pin; rise and fall; capacitance is their mean.
 */
library ("carecomp_sc__ss_100C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.8;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions ("ss_100C_1v80") {
    process : 1;
    temperature : 100;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_1v80";
  lu_table_template ("delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
    index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
  }
  power_lut_template ("energy_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
    index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
  }
  cell ("carecomp_sc__buf_4") {
    area : 11.1888;
    cell_leakage_power : 12.7283;
    leakage_power () {
      when : "!A";
      value : 16.9579;
    }
    leakage_power () {
      when : "A";
      value : 8.49881;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0054857;
      rise_capacitance : 0.00549027;
      fall_capacitance : 0.00548112;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_transition : 1.5;
      max_capacitance : 0.33;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0573495, 0.0599488, 0.0678419, 0.0895991, 0.15071, 0.287736, 0.555102", \
            "0.0645124, 0.0670734, 0.0749753, 0.0966578, 0.157778, 0.294836, 0.5622", \
            "0.0760025, 0.0786426, 0.0862542, 0.107736, 0.168774, 0.305862, 0.573265", \
            "0.0956051, 0.0981638, 0.106059, 0.127817, 0.188761, 0.325939, 0.593369", \
            "0.130486, 0.133273, 0.143243, 0.166345, 0.227747, 0.364928, 0.6324", \
            "0.173276, 0.176788, 0.188466, 0.215082, 0.278467, 0.4158, 0.683602", \
            "0.219711, 0.224196, 0.237924, 0.27093, 0.340472, 0.479358, 0.747619" \
          );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0710743, 0.0735408, 0.0808638, 0.0993169, 0.143946, 0.236102, 0.413743", \
            "0.0777987, 0.0802174, 0.0875501, 0.10598, 0.150637, 0.242797, 0.420443", \
            "0.0887208, 0.0910742, 0.0984204, 0.116874, 0.161561, 0.253737, 0.431399", \
            "0.110022, 0.112525, 0.119905, 0.138516, 0.183352, 0.275529, 0.453174", \
            "0.151536, 0.154536, 0.163805, 0.184279, 0.231722, 0.324982, 0.502597", \
            "0.204535, 0.208227, 0.217547, 0.241757, 0.293599, 0.388959, 0.567797", \
            "0.267435, 0.27132, 0.28337, 0.311852, 0.370717, 0.470057, 0.648973" \
          );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.01899, 0.0214126, 0.0295999, 0.0567607, 0.145844, 0.353991, 0.761939", \
            "0.0194819, 0.0216548, 0.029738, 0.056843, 0.145865, 0.354, 0.76194", \
            "0.0204147, 0.0230946, 0.0304617, 0.057183, 0.14583, 0.35399, 0.761951", \
            "0.024844, 0.0265846, 0.0332907, 0.0591216, 0.146373, 0.354139, 0.762018", \
            "0.0327822, 0.0341089, 0.0402985, 0.0622138, 0.147908, 0.35453, 0.761994", \
            "0.0399419, 0.0430714, 0.0496966, 0.0717279, 0.151118, 0.355814, 0.762702", \
            "0.0491234, 0.0530336, 0.063107, 0.0875122, 0.161512, 0.35986, 0.764823" \
          );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0173411, 0.0191757, 0.0248435, 0.041549, 0.0922675, 0.212332, 0.452145", \
            "0.0177752, 0.0197024, 0.025243, 0.0416987, 0.0923308, 0.212351, 0.452153", \
            "0.0194756, 0.0212308, 0.0260822, 0.0423584, 0.0925987, 0.212438, 0.452197", \
            "0.0219942, 0.0234003, 0.0286214, 0.0450533, 0.0935208, 0.212575, 0.452366", \
            "0.0294645, 0.0307865, 0.0345231, 0.0505289, 0.0972615, 0.214046, 0.452474", \
            "0.0355579, 0.03648, 0.0451177, 0.0594997, 0.10467, 0.218249, 0.454895", \
            "0.0472241, 0.049155, 0.0568058, 0.073887, 0.118033, 0.225509, 0.457448" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0249584, 0.0268868, 0.0335401, 0.0550624, 0.12085, 0.270265, 0.562025", \
            "0.0245617, 0.0264973, 0.0331051, 0.0545767, 0.120418, 0.269869, 0.561636", \
            "0.0243326, 0.0262877, 0.032726, 0.0541136, 0.120004, 0.269581, 0.561407", \
            "0.0245884, 0.0262285, 0.0320324, 0.0526923, 0.118697, 0.268391, 0.560304", \
            "0.026068, 0.0276271, 0.0337725, 0.0549085, 0.120026, 0.269786, 0.561843", \
            "0.0328966, 0.0346284, 0.040721, 0.0601301, 0.125057, 0.274549, 0.566593", \
            "0.0488993, 0.0504266, 0.0559235, 0.0747509, 0.138377, 0.286956, 0.578666" \
          );
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0395716, 0.0379229, 0.0322756, 0.0129661, -0.0508592, -0.199472, -0.490845", \
            "0.039195, 0.0375057, 0.031846, 0.0124988, -0.0513031, -0.199897, -0.491261", \
            "0.0388939, 0.0372985, 0.0316165, 0.012074, -0.0516195, -0.200148, -0.491478", \
            "0.0386647, 0.0368586, 0.031041, 0.0119714, -0.0517063, -0.200059, -0.491311", \
            "0.0419094, 0.0401735, 0.0337298, 0.0137844, -0.0501244, -0.198303, -0.489414", \
            "0.0494118, 0.0472507, 0.0407556, 0.019994, -0.0442433, -0.192576, -0.483666", \
            "0.0664078, 0.0641651, 0.0567513, 0.0348098, -0.0303989, -0.179123, -0.470281" \
          );
        }
      }
    }
  }
  cell ("carecomp_sc__fill_1") {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
  cell ("carecomp_sc__inv_2") {
    area : 4.7952;
    cell_leakage_power : 4.24277;
    leakage_power () {
      when : "!A";
      value : 0.0132475;
    }
    leakage_power () {
      when : "A";
      value : 8.47229;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0054306;
      rise_capacitance : 0.00542829;
      fall_capacitance : 0.00543291;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_transition : 1.5;
      max_capacitance : 0.33;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0191243, 0.0229022, 0.0349543, 0.0723391, 0.188589, 0.455159, 0.9765", \
            "0.0261203, 0.0297212, 0.0414154, 0.079002, 0.195604, 0.462324, 0.983728", \
            "0.0328934, 0.0384611, 0.0523637, 0.0896868, 0.206338, 0.473203, 0.994669", \
            "0.0408753, 0.0485815, 0.0686604, 0.111915, 0.228239, 0.495142, 1.01666", \
            "0.05483, 0.0658463, 0.096354, 0.164844, 0.296098, 0.562226, 1.08357", \
            "0.073296, 0.0884507, 0.13071, 0.230652, 0.427748, 0.713666, 1.23344", \
            "0.0958956, 0.115998, 0.17272, 0.307621, 0.588401, 0.99364, 1.53726" \
          );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0158714, 0.0184017, 0.0264429, 0.0515219, 0.12985, 0.309601, 0.661192", \
            "0.0222693, 0.0252366, 0.0334023, 0.0587416, 0.137256, 0.317079, 0.668695", \
            "0.0281001, 0.0321521, 0.0436067, 0.0699096, 0.148521, 0.328405, 0.680048", \
            "0.0351192, 0.0402175, 0.0568231, 0.0920726, 0.171244, 0.351147, 0.702819", \
            "0.0454057, 0.0546615, 0.0802637, 0.135807, 0.240616, 0.420431, 0.771978", \
            "0.0555025, 0.0693308, 0.106692, 0.190024, 0.350997, 0.575703, 0.926255", \
            "0.0608697, 0.0797389, 0.131765, 0.250325, 0.482711, 0.814214, 1.23762" \
          );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0141342, 0.0190253, 0.03596, 0.0921428, 0.270482, 0.680638, 1.48312", \
            "0.0167653, 0.0205545, 0.0360273, 0.0921847, 0.270492, 0.680648, 1.48312", \
            "0.025641, 0.0287672, 0.0407955, 0.0921878, 0.270529, 0.680662, 1.48313", \
            "0.0399759, 0.0426617, 0.0582587, 0.0998373, 0.270534, 0.680741, 1.48317", \
            "0.0569267, 0.0664328, 0.0899289, 0.143466, 0.284505, 0.680731, 1.48316", \
            "0.0925351, 0.104216, 0.138313, 0.21858, 0.373638, 0.708221, 1.48313", \
            "0.153422, 0.168282, 0.212863, 0.322732, 0.547252, 0.874426, 1.54043" \
          );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.00831476, 0.0111848, 0.0212304, 0.0545459, 0.160335, 0.403623, 0.879617", \
            "0.0108389, 0.0130524, 0.021792, 0.0546312, 0.16037, 0.403631, 0.879625", \
            "0.0180042, 0.0210158, 0.0272989, 0.0557318, 0.160436, 0.403688, 0.879645", \
            "0.0291916, 0.0341334, 0.0432089, 0.0664566, 0.161132, 0.403774, 0.879718", \
            "0.0475498, 0.0526642, 0.0691276, 0.10467, 0.184199, 0.404327, 0.879724", \
            "0.0831869, 0.0921381, 0.115989, 0.16848, 0.273827, 0.454157, 0.882933", \
            "0.14617, 0.159027, 0.192823, 0.268605, 0.416033, 0.635652, 0.986826" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.016026, 0.0181114, 0.0248206, 0.0456914, 0.110695, 0.259798, 0.551417", \
            "0.0156313, 0.0175459, 0.0241531, 0.0452324, 0.110486, 0.259691, 0.551353", \
            "0.0159206, 0.0176562, 0.0238675, 0.0448463, 0.110234, 0.259558, 0.551266", \
            "0.0164997, 0.0184117, 0.0245266, 0.0446004, 0.10993, 0.259339, 0.551106", \
            "0.0193982, 0.0209588, 0.0266002, 0.0462443, 0.110439, 0.259513, 0.551236", \
            "0.0267874, 0.0280966, 0.033041, 0.051412, 0.11374, 0.261175, 0.552083", \
            "0.0424289, 0.0434209, 0.0475396, 0.0641138, 0.123552, 0.267741, 0.556049" \
          );
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "-0.00459274, -0.00611345, -0.0118464, -0.0319492, -0.0966146, -0.245595, -0.53714", \
            "-0.00524093, -0.00681296, -0.0124185, -0.0322437, -0.0967209, -0.245636, -0.537157", \
            "-0.00530276, -0.00698913, -0.0128488, -0.0325831, -0.0968664, -0.245693, -0.537181", \
            "-0.0052015, -0.00696258, -0.0127271, -0.0327622, -0.0970208, -0.245764, -0.537204", \
            "-0.00270497, -0.00487334, -0.0115869, -0.0324766, -0.0970979, -0.245837, -0.537242", \
            "0.00426672, 0.00179539, -0.00603014, -0.0289897, -0.0955886, -0.245163, -0.536879", \
            "0.0197163, 0.0168777, 0.00790695, -0.0180181, -0.0891757, -0.241668, -0.534872" \
          );
        }
      }
    }
  }
  cell ("carecomp_sc__tap_1") {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
  }
}
