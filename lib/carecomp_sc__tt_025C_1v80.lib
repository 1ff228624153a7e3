/*
 * carecomp_sc__tt_025C_1v80: the carecomp_sc standard cells characterised by carecomp (carecomp/char) from each
 * cell's Magic extraction with parasitic capacitance, with ngspice and the kit's models
 * (sky130.lib.spice section tt), 25 C, VPWR = VPB = 1.8 V, VGND = VNB = 0 V.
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
library ("carecomp_sc__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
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
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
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
    cell_leakage_power : 1.24133;
    leakage_power () {
      when : "!A";
      value : 1.97579;
    }
    leakage_power () {
      when : "A";
      value : 0.506864;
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
      capacitance : 0.00263827;
      rise_capacitance : 0.00263121;
      fall_capacitance : 0.00264534;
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
            "0.0748254, 0.0899429, 0.160288, 0.289706", \
            "0.107666, 0.12318, 0.19307, 0.322461", \
            "0.168065, 0.188075, 0.261332, 0.390422", \
            "0.236645, 0.264395, 0.35071, 0.479646" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.100572, 0.115816, 0.168814, 0.246593", \
            "0.136312, 0.15134, 0.204202, 0.282034", \
            "0.223897, 0.242239, 0.301401, 0.3809", \
            "0.35279, 0.377198, 0.454721, 0.543378" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0206202, 0.0351434, 0.13078, 0.321569", \
            "0.0253606, 0.0383459, 0.131013, 0.321635", \
            "0.0379052, 0.0495602, 0.133913, 0.32224", \
            "0.0518201, 0.0708798, 0.146347, 0.325141" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0212824, 0.0318111, 0.0797436, 0.171156", \
            "0.024331, 0.0341724, 0.0813643, 0.171563", \
            "0.0344847, 0.044546, 0.0870586, 0.174526", \
            "0.0536957, 0.0659951, 0.113032, 0.191592" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0257411, 0.0392918, 0.11884, 0.268659", \
            "0.0247226, 0.0373579, 0.117119, 0.267077", \
            "0.0266157, 0.0397501, 0.117648, 0.267383", \
            "0.0328225, 0.0444582, 0.121262, 0.270338" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0269293, 0.0146387, -0.0613283, -0.209728", \
            "0.0262861, 0.0143114, -0.0619238, -0.210244", \
            "0.0284917, 0.015327, -0.0615852, -0.209701", \
            "0.0371939, 0.0215478, -0.0572342, -0.205676" \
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
    cell_leakage_power : 0.496531;
    leakage_power () {
      when : "!A";
      value : 0.00688826;
    }
    leakage_power () {
      when : "A";
      value : 0.986173;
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
      capacitance : 0.00482026;
      rise_capacitance : 0.00482213;
      fall_capacitance : 0.00481839;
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
            "0.026823, 0.0500416, 0.185636, 0.443473", \
            "0.047433, 0.0838957, 0.220505, 0.478433", \
            "0.0772918, 0.143506, 0.333687, 0.589932", \
            "0.12733, 0.230029, 0.56188, 0.911616" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0200243, 0.0343781, 0.111912, 0.259713", \
            "0.0321947, 0.0597886, 0.145975, 0.293737", \
            "0.0414099, 0.0935906, 0.241902, 0.401472", \
            "0.0333606, 0.121505, 0.38121, 0.654887" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0182605, 0.0495043, 0.249023, 0.631523", \
            "0.0415075, 0.0650843, 0.249274, 0.631632", \
            "0.0755941, 0.125794, 0.280505, 0.632025", \
            "0.148645, 0.229598, 0.47483, 0.752026" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.011395, 0.0253874, 0.126399, 0.320675", \
            "0.0301647, 0.0472847, 0.128586, 0.320921", \
            "0.0595115, 0.0900306, 0.183039, 0.334779", \
            "0.129185, 0.181268, 0.338583, 0.510381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0149661, 0.0286139, 0.107159, 0.256396", \
            "0.0156989, 0.0282568, 0.106511, 0.255987", \
            "0.0188883, 0.0309055, 0.107289, 0.256138", \
            "0.0305332, 0.0407833, 0.113693, 0.259889" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "-0.00705973, -0.0192101, -0.0963989, -0.245337", \
            "-0.00741503, -0.0197843, -0.096706, -0.245489", \
            "-0.0048966, -0.0191129, -0.0970408, -0.245747", \
            "0.00627138, -0.0111954, -0.094686, -0.244832" \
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
