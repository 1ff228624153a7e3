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
    area : 12.7872;
    cell_leakage_power : 9.87373;
    leakage_power () {
      when : "!A";
      value : 15.766;
    }
    leakage_power () {
      when : "A";
      value : 3.98142;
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
      capacitance : 0.00287919;
      rise_capacitance : 0.00288257;
      fall_capacitance : 0.00287582;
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
            "0.0900991, 0.107879, 0.185176, 0.323752", \
            "0.124072, 0.142228, 0.219042, 0.357465", \
            "0.196427, 0.218472, 0.298916, 0.437295", \
            "0.293732, 0.3232, 0.418121, 0.557268" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.112526, 0.130616, 0.196861, 0.297215", \
            "0.145866, 0.164092, 0.230571, 0.330922", \
            "0.23105, 0.251736, 0.323163, 0.424699", \
            "0.349013, 0.375343, 0.462602, 0.571785" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0249128, 0.041567, 0.143144, 0.34802", \
            "0.0297982, 0.0447044, 0.143784, 0.348224", \
            "0.0380223, 0.0558411, 0.146736, 0.348643", \
            "0.0562812, 0.0769908, 0.161338, 0.352963" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0249792, 0.0382598, 0.101468, 0.223817", \
            "0.0297994, 0.0419487, 0.102952, 0.223972", \
            "0.0380958, 0.0495757, 0.108606, 0.225944", \
            "0.0555386, 0.0705018, 0.130498, 0.240096" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0266483, 0.0400541, 0.119446, 0.26919", \
            "0.0258457, 0.0396245, 0.118759, 0.268587", \
            "0.0288293, 0.0409752, 0.118917, 0.268661", \
            "0.036315, 0.0477306, 0.124058, 0.272909" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0282103, 0.0156559, -0.0603704, -0.208721", \
            "0.0281639, 0.0151393, -0.0610229, -0.209181", \
            "0.0304061, 0.0170195, -0.0602577, -0.208452", \
            "0.040252, 0.0246058, -0.0547875, -0.203483" \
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
    area : 6.3936;
    cell_leakage_power : 3.94871;
    leakage_power () {
      when : "!A";
      value : 0.0202754;
    }
    leakage_power () {
      when : "A";
      value : 7.87714;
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
      capacitance : 0.00510662;
      rise_capacitance : 0.00510213;
      fall_capacitance : 0.00511112;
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
            "0.0279447, 0.0528941, 0.197839, 0.473714", \
            "0.0471049, 0.0853218, 0.231257, 0.507276", \
            "0.0713667, 0.139573, 0.339453, 0.614187", \
            "0.104464, 0.21013, 0.553618, 0.92228" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0239878, 0.0417924, 0.143163, 0.336266", \
            "0.0393405, 0.0714412, 0.177425, 0.370563", \
            "0.0597999, 0.116669, 0.282546, 0.479145", \
            "0.0795231, 0.173737, 0.458994, 0.766296" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.019908, 0.0540192, 0.269129, 0.681525", \
            "0.0431756, 0.0694631, 0.269212, 0.681605", \
            "0.0777672, 0.129321, 0.299417, 0.681775", \
            "0.145749, 0.229959, 0.492814, 0.79912" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.013021, 0.0334741, 0.167554, 0.424847", \
            "0.0339462, 0.0517453, 0.167859, 0.42508", \
            "0.0643578, 0.0992977, 0.210098, 0.429808", \
            "0.134917, 0.19539, 0.376318, 0.579014" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0157581, 0.0294399, 0.107847, 0.257031", \
            "0.0164659, 0.0291011, 0.107345, 0.256734", \
            "0.0202633, 0.0320773, 0.108277, 0.257045", \
            "0.0334975, 0.0435087, 0.115609, 0.261349" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "-0.0072364, -0.0193757, -0.0965699, -0.245493", \
            "-0.00742241, -0.0198675, -0.0968763, -0.245647", \
            "-0.00415393, -0.018484, -0.0968572, -0.245717", \
            "0.00867798, -0.0084341, -0.0926285, -0.243632" \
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
