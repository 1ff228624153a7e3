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
    cell_leakage_power : 12.7478;
    leakage_power () {
      when : "!A";
      value : 16.9773;
    }
    leakage_power () {
      when : "A";
      value : 8.51827;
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
      capacitance : 0.00556186;
      rise_capacitance : 0.00557222;
      fall_capacitance : 0.00555151;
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
            "0.0679906, 0.0833472, 0.157778, 0.294836", \
            "0.0990975, 0.114476, 0.188761, 0.325939", \
            "0.148202, 0.166764, 0.243025, 0.380393", \
            "0.211452, 0.23556, 0.320716, 0.458749" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0810665, 0.0949448, 0.150637, 0.242797", \
            "0.113414, 0.127255, 0.183352, 0.275529", \
            "0.171974, 0.188758, 0.250528, 0.344711", \
            "0.25233, 0.273278, 0.345416, 0.443151" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0225854, 0.039595, 0.145865, 0.354", \
            "0.0268884, 0.0432585, 0.146373, 0.354139", \
            "0.0380275, 0.0508157, 0.148498, 0.354886", \
            "0.0503201, 0.0672657, 0.156801, 0.357719" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.020276, 0.0314401, 0.0923308, 0.212351", \
            "0.0237353, 0.0350606, 0.0935208, 0.212575", \
            "0.0336648, 0.0447152, 0.0998413, 0.21557", \
            "0.0454752, 0.0594785, 0.113162, 0.222824" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0271958, 0.0410373, 0.120418, 0.269869", \
            "0.0268303, 0.0393228, 0.118697, 0.268391", \
            "0.0307224, 0.042716, 0.121279, 0.270904", \
            "0.0445021, 0.0567931, 0.133052, 0.281993" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0369049, 0.0248859, -0.0513031, -0.199897", \
            "0.0362169, 0.0242975, -0.0517063, -0.200059", \
            "0.0410351, 0.0282236, -0.0487591, -0.197031", \
            "0.0566626, 0.0424604, -0.0358432, -0.184341" \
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
    cell_leakage_power : 4.24925;
    leakage_power () {
      when : "!A";
      value : 0.0197273;
    }
    leakage_power () {
      when : "A";
      value : 8.47877;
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
      capacitance : 0.00575872;
      rise_capacitance : 0.00575639;
      fall_capacitance : 0.00576106;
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
            "0.0309618, 0.0553022, 0.195604, 0.462324", \
            "0.0513161, 0.0869782, 0.228239, 0.495142", \
            "0.076912, 0.139697, 0.334104, 0.599834", \
            "0.113301, 0.209927, 0.537295, 0.899199" \
          );
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0261529, 0.0427741, 0.137256, 0.317079", \
            "0.0421726, 0.0719999, 0.171244, 0.351147", \
            "0.0631331, 0.115606, 0.274148, 0.45911", \
            "0.0828947, 0.16943, 0.440679, 0.736974" \
          );
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0219963, 0.0565326, 0.270492, 0.680648", \
            "0.0449354, 0.0718733, 0.270534, 0.680741", \
            "0.0794022, 0.129605, 0.302634, 0.681107", \
            "0.149684, 0.227398, 0.488837, 0.803688" \
          );
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0139249, 0.0335135, 0.16037, 0.403631", \
            "0.0354616, 0.051714, 0.161132, 0.403774", \
            "0.0659223, 0.098392, 0.205796, 0.410502", \
            "0.138626, 0.194039, 0.366994, 0.566458" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "0.0182461, 0.0319522, 0.110486, 0.259691", \
            "0.0191185, 0.0316303, 0.10993, 0.259339", \
            "0.0231989, 0.0349871, 0.111038, 0.259767", \
            "0.0380144, 0.0479498, 0.119583, 0.264933" \
          );
        }
        fall_power ("energy_4x4") {
          index_1 ("0.03, 0.12, 0.4, 1.2");
          index_2 ("0.002, 0.01, 0.058, 0.15");
          values ( \
            "-0.00738855, -0.0195497, -0.0967209, -0.245636", \
            "-0.00754254, -0.0200478, -0.0970208, -0.245764", \
            "-0.00405422, -0.0184318, -0.096895, -0.24576", \
            "0.0101582, -0.0070747, -0.0919563, -0.243242" \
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
