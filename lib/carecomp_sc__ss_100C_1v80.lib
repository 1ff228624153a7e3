/*
 * carecomp_sc__ss_100C_1v80: the carecomp_sc standard cells characterised by carecomp (carecomp/char) from each
 * cell's Magic extraction with parasitic capacitance, with ngspice and the kit's models
 * (sky130.lib.spice section ss), 100 C, VPWR = VPB = 1.8 V, VGND = VNB = 0 V.
 * Generated file: regenerate with `make liberty` and `make update-views`; do not edit it: the Liberty gate compares it with the regenerated one.
 * Delay: input 50 % to output 50 %. Transition: 20 % to 80 %. An input transition S of index_1
 *   is a linear ramp whose 0-100 % time is S / 0.6. index_2: load capacitance in pF.
 * internal_power tables: energy per output transition in pJ (capacitive_load_unit x
 *   voltage_unit^2), in the kit's convention: the energy drawn from VPWR over the transition
 *   minus C_load * vdd^2 / 2 (the load's switching energy, which STA adds itself); a falling
 *   output's value is therefore about -C_load * vdd^2 / 2, and rise + fall is the cell's own
 *   energy per cycle.
 * leakage_power: nW, vdd x the VPWR current per static input state (.op); cell_leakage_power is
 *   the mean over the states.
 * Input capacitance: charge into the pin over a ramp of the bench transition (0.12 ns)
 *   into the bench load (0.058 pF), divided by vdd; rise and fall; capacitance is their mean.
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
  lu_table_template ("delay_4x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.12, 0.4, 1.2");
    index_2 ("0.002, 0.01, 0.058, 0.15");
  }
  power_lut_template ("energy_4x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.12, 0.4, 1.2");
    index_2 ("0.002, 0.01, 0.058, 0.15");
  }
  cell ("carecomp_sc__buf_4") {
    area : 11.1888;
    cell_leakage_power : 9.87358;
    leakage_power () {
      when : "!A";
      value : 15.7658;
    }
    leakage_power () {
      when : "A";
      value : 3.98133;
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
      capacitance : 0.00265279;
      rise_capacitance : 0.00265549;
      fall_capacitance : 0.00265009;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_transition : 1.5;
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0955178, 0.114968, 0.201555, 0.356771", \
            "0.129632, 0.149068, 0.235304, 0.390342", \
            "0.202491, 0.225117, 0.314218, 0.469376", \
            "0.300851, 0.330799, 0.431469, 0.587129" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.120217, 0.139111, 0.210346, 0.319325", \
            "0.153965, 0.172445, 0.243635, 0.35261", \
            "0.238711, 0.259471, 0.334981, 0.444943", \
            "0.356897, 0.38327, 0.473543, 0.590317" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0295528, 0.0486278, 0.165803, 0.399764", \
            "0.0325011, 0.0515728, 0.166067, 0.399856", \
            "0.0436173, 0.059177, 0.169258, 0.400276", \
            "0.0574973, 0.0796994, 0.180273, 0.403784" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0289712, 0.0432746, 0.113672, 0.249482", \
            "0.0319227, 0.0456468, 0.114726, 0.249714", \
            "0.0381743, 0.0543981, 0.119647, 0.251428", \
            "0.0584784, 0.0746045, 0.140058, 0.263815" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0273247, 0.0406314, 0.119592, 0.269073", \
            "0.0267678, 0.0406129, 0.119198, 0.268783", \
            "0.0296113, 0.041654, 0.119488, 0.269005", \
            "0.0368681, 0.0481842, 0.124326, 0.273019" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.027297, 0.0145955, -0.0619301, -0.21049", \
            "0.0273841, 0.0141685, -0.0623072, -0.210754", \
            "0.0295708, 0.016018, -0.0614952, -0.209917", \
            "0.0383405, 0.0233116, -0.0560732, -0.204958" \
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
    cell_leakage_power : 3.94864;
    leakage_power () {
      when : "!A";
      value : 0.0202756;
    }
    leakage_power () {
      when : "A";
      value : 7.877;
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
      capacitance : 0.00513239;
      rise_capacitance : 0.00512928;
      fall_capacitance : 0.00513551;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_transition : 1.5;
      max_capacitance : 0.15;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0319957, 0.0598292, 0.220357, 0.525953", \
            "0.0534035, 0.0922884, 0.253033, 0.558812", \
            "0.0798335, 0.148925, 0.358741, 0.663349", \
            "0.116656, 0.223319, 0.578935, 0.966948" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0270336, 0.0461152, 0.155189, 0.363058", \
            "0.0442547, 0.0764171, 0.189171, 0.39716", \
            "0.0669695, 0.124167, 0.295209, 0.505013", \
            "0.0906284, 0.185047, 0.478144, 0.796296" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0233909, 0.0632333, 0.307773, 0.776436", \
            "0.04695, 0.0765882, 0.307979, 0.776519", \
            "0.0818292, 0.137044, 0.333539, 0.776446", \
            "0.153958, 0.23996, 0.521837, 0.880003" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0150364, 0.0379248, 0.185074, 0.467164", \
            "0.0361249, 0.0537562, 0.185292, 0.467306", \
            "0.067428, 0.104359, 0.223481, 0.470423", \
            "0.141519, 0.202632, 0.391129, 0.610526" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0166777, 0.0303286, 0.108724, 0.257891", \
            "0.017401, 0.0299237, 0.108252, 0.2576", \
            "0.0208064, 0.0327278, 0.109069, 0.257909", \
            "0.0335761, 0.0437117, 0.115994, 0.261932" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "-0.00680981, -0.0190477, -0.0963195, -0.245257", \
            "-0.00695536, -0.0195158, -0.096565, -0.245355", \
            "-0.00408257, -0.018266, -0.0964988, -0.245366", \
            "0.00817025, -0.00871805, -0.0925296, -0.243364" \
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
