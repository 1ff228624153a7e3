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
      capacitance : 0.00265507;
      rise_capacitance : 0.0026584;
      fall_capacitance : 0.00265175;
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
            "0.090321, 0.108086, 0.185365, 0.323941", \
            "0.124242, 0.142382, 0.219184, 0.357608", \
            "0.196521, 0.218533, 0.298963, 0.437356", \
            "0.293679, 0.323117, 0.41798, 0.55713" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.112792, 0.130869, 0.197066, 0.297398", \
            "0.146097, 0.16428, 0.23071, 0.331039", \
            "0.23119, 0.251853, 0.323251, 0.424786", \
            "0.348981, 0.375288, 0.462483, 0.571641" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0249644, 0.0415589, 0.143155, 0.348036", \
            "0.0297849, 0.0446623, 0.143786, 0.348241", \
            "0.0380223, 0.0558278, 0.146757, 0.348675", \
            "0.0563164, 0.0769951, 0.161341, 0.353014" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0249915, 0.0382521, 0.101444, 0.223815", \
            "0.0298147, 0.0418883, 0.102919, 0.223978", \
            "0.0380573, 0.049564, 0.108617, 0.225973", \
            "0.0555778, 0.070523, 0.130489, 0.240119" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0269246, 0.0403313, 0.119731, 0.269474", \
            "0.026098, 0.0398909, 0.119025, 0.268855", \
            "0.0290608, 0.0412054, 0.119155, 0.2689", \
            "0.0365398, 0.047957, 0.124286, 0.273141" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0279986, 0.0154454, -0.0605723, -0.208925", \
            "0.0279355, 0.0149054, -0.0612538, -0.209413", \
            "0.0301592, 0.0167702, -0.0605054, -0.208698", \
            "0.0399994, 0.0243515, -0.0550415, -0.203735" \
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
      capacitance : 0.00482076;
      rise_capacitance : 0.00481616;
      fall_capacitance : 0.00482536;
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
            "0.0280228, 0.0529933, 0.197955, 0.473833", \
            "0.0472269, 0.085418, 0.231363, 0.507389", \
            "0.0714986, 0.139681, 0.339544, 0.614288", \
            "0.104623, 0.210254, 0.553721, 0.922373" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0240599, 0.0418683, 0.14325, 0.336354", \
            "0.0394214, 0.071517, 0.177506, 0.370649", \
            "0.0599025, 0.116753, 0.282622, 0.479224", \
            "0.079666, 0.173842, 0.459078, 0.766374" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.019924, 0.0540465, 0.269157, 0.681552", \
            "0.043154, 0.0694873, 0.269233, 0.681631", \
            "0.0778165, 0.129377, 0.299429, 0.6818", \
            "0.145816, 0.230026, 0.492837, 0.799129" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0130089, 0.0334902, 0.167572, 0.424864", \
            "0.033988, 0.0517309, 0.167869, 0.425097", \
            "0.064376, 0.0993249, 0.210089, 0.429821", \
            "0.134966, 0.195416, 0.376318, 0.579008" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.015439, 0.0291272, 0.107548, 0.256736", \
            "0.0161476, 0.028782, 0.107041, 0.25643", \
            "0.0199348, 0.0317525, 0.10796, 0.256736", \
            "0.0331657, 0.0431793, 0.115285, 0.261029" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "-0.00687713, -0.0190081, -0.0961957, -0.245117", \
            "-0.0070668, -0.0195094, -0.0965074, -0.245274", \
            "-0.00380674, -0.0181317, -0.0964936, -0.245346", \
            "0.00902273, -0.00808574, -0.0922725, -0.243269" \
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
