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
    cell_leakage_power : 1.24131;
    leakage_power () {
      when : "!A";
      value : 1.97577;
    }
    leakage_power () {
      when : "A";
      value : 0.506853;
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
      capacitance : 0.00264023;
      rise_capacitance : 0.00263478;
      fall_capacitance : 0.00264568;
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
            "0.0805495, 0.0976352, 0.177708, 0.324202", \
            "0.113525, 0.130956, 0.21052, 0.357074", \
            "0.175436, 0.196112, 0.278189, 0.424586", \
            "0.245529, 0.273689, 0.366486, 0.51258" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.108049, 0.124063, 0.182048, 0.268361", \
            "0.142497, 0.158827, 0.217066, 0.303391", \
            "0.231249, 0.24988, 0.313296, 0.401038", \
            "0.36155, 0.386343, 0.466662, 0.562464" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0247091, 0.0424358, 0.153286, 0.373129", \
            "0.0274312, 0.0453436, 0.153861, 0.373269", \
            "0.0379437, 0.0553956, 0.15633, 0.373565", \
            "0.0546488, 0.0741356, 0.166113, 0.375939" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0249686, 0.0363753, 0.0910648, 0.195233", \
            "0.0293018, 0.0405571, 0.0923284, 0.195526", \
            "0.0378567, 0.0481944, 0.0977873, 0.19801", \
            "0.0545316, 0.0694134, 0.121352, 0.212614" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0261833, 0.0395933, 0.118602, 0.26807", \
            "0.0252212, 0.0384136, 0.11752, 0.267131", \
            "0.0272408, 0.0403897, 0.117956, 0.267493", \
            "0.0331785, 0.0447332, 0.121352, 0.270243" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0262175, 0.0137248, -0.0626848, -0.21129", \
            "0.0261306, 0.013304, -0.0631606, -0.211632", \
            "0.0278208, 0.0146531, -0.0625412, -0.210936", \
            "0.0354827, 0.0205465, -0.0582278, -0.206877" \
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
    cell_leakage_power : 0.496529;
    leakage_power () {
      when : "!A";
      value : 0.00688862;
    }
    leakage_power () {
      when : "A";
      value : 0.98617;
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
      capacitance : 0.00513377;
      rise_capacitance : 0.00513789;
      fall_capacitance : 0.00512965;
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
            "0.0307262, 0.0568527, 0.208574, 0.497107", \
            "0.0535699, 0.0909228, 0.242667, 0.531325", \
            "0.0854217, 0.153194, 0.353343, 0.640499", \
            "0.139227, 0.243618, 0.5888, 0.95835" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0231646, 0.0383137, 0.123402, 0.285639", \
            "0.0365688, 0.0651945, 0.157246, 0.319447", \
            "0.0486094, 0.101544, 0.255581, 0.426393", \
            "0.0441807, 0.133367, 0.402192, 0.688017" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0215152, 0.058501, 0.287266, 0.725758", \
            "0.0450107, 0.072548, 0.287349, 0.725858", \
            "0.0821012, 0.133342, 0.31378, 0.725826", \
            "0.156038, 0.239714, 0.503246, 0.831122" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0126447, 0.0293455, 0.142679, 0.360279", \
            "0.0311007, 0.0496595, 0.143945, 0.360515", \
            "0.0619549, 0.0953195, 0.194519, 0.371013", \
            "0.13532, 0.188648, 0.353989, 0.539403" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0162009, 0.0298438, 0.108353, 0.25756", \
            "0.016958, 0.0293969, 0.107759, 0.257184", \
            "0.0197987, 0.0318904, 0.108403, 0.257339", \
            "0.0309269, 0.0413125, 0.114397, 0.260782" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "-0.00697664, -0.0192324, -0.0965249, -0.245482", \
            "-0.00742653, -0.0197681, -0.0967621, -0.245577", \
            "-0.00513349, -0.0192061, -0.0970274, -0.24576", \
            "0.00537255, -0.0118222, -0.0948539, -0.244867" \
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
