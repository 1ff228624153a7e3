/*
 * carecomp_sc__tt_025C_1v80: the carecomp_sc standard cells characterised by carecomp (carecomp/char)
 * with ngspice and the kit's models (sky130.lib.spice section tt), 25 C,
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
    cell_leakage_power : 1.57155;
    leakage_power () {
      when : "!A";
      value : 2.09488;
    }
    leakage_power () {
      when : "A";
      value : 1.04823;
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
      capacitance : 0.00544133;
      rise_capacitance : 0.00541187;
      fall_capacitance : 0.00547078;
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
            "0.0484052, 0.0507387, 0.0578862, 0.0779785, 0.135558, 0.265278, 0.518484", \
            "0.0556393, 0.0579689, 0.0650896, 0.085084, 0.142668, 0.27244, 0.525661", \
            "0.0670609, 0.0693051, 0.0761364, 0.0958192, 0.153361, 0.283206, 0.536466", \
            "0.0834891, 0.086009, 0.0939563, 0.11357, 0.171095, 0.301032, 0.554306", \
            "0.111766, 0.114579, 0.124152, 0.145367, 0.202784, 0.33285, 0.586178", \
            "0.14095, 0.144902, 0.155385, 0.18022, 0.239461, 0.369228, 0.62296", \
            "0.161446, 0.165751, 0.179239, 0.210482, 0.275585, 0.406301, 0.659913" \
          );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0631516, 0.0652641, 0.0714299, 0.0866214, 0.122625, 0.195631, 0.335594", \
            "0.0702027, 0.0723395, 0.0784598, 0.0936461, 0.129668, 0.202676, 0.342643", \
            "0.081628, 0.0838298, 0.0899211, 0.105186, 0.141225, 0.214235, 0.354216", \
            "0.104067, 0.106227, 0.112364, 0.12775, 0.164148, 0.237195, 0.377142", \
            "0.148486, 0.150829, 0.159073, 0.176689, 0.215897, 0.290291, 0.430202", \
            "0.207924, 0.21081, 0.219661, 0.241679, 0.285978, 0.362694, 0.503576", \
            "0.283951, 0.287574, 0.299034, 0.325749, 0.378729, 0.460582, 0.602006" \
          );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.01603, 0.0183287, 0.0260188, 0.0517253, 0.135796, 0.331361, 0.714332", \
            "0.0165239, 0.018572, 0.0262448, 0.0518119, 0.135794, 0.331366, 0.714337", \
            "0.0174955, 0.020191, 0.027054, 0.0519121, 0.135861, 0.331405, 0.714331", \
            "0.0230474, 0.024432, 0.0312458, 0.053807, 0.136057, 0.331529, 0.714374", \
            "0.0293911, 0.0311349, 0.037135, 0.057346, 0.13746, 0.331958, 0.7144", \
            "0.0374656, 0.0377684, 0.0464596, 0.0657192, 0.140539, 0.332711, 0.715157", \
            "0.0466485, 0.0501267, 0.0601996, 0.0823375, 0.149693, 0.335815, 0.716518" \
          );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0147552, 0.0162069, 0.020735, 0.0339672, 0.0735446, 0.166622, 0.353314", \
            "0.0148034, 0.0166958, 0.0210334, 0.0342389, 0.0736133, 0.166632, 0.35333", \
            "0.0171273, 0.0175572, 0.0225559, 0.0348995, 0.0739438, 0.166682, 0.353352", \
            "0.0177263, 0.019194, 0.0246849, 0.0373276, 0.0752997, 0.167073, 0.353408", \
            "0.0251424, 0.0285783, 0.0323802, 0.0438887, 0.078928, 0.168889, 0.353741", \
            "0.0333561, 0.0346997, 0.0423095, 0.0535561, 0.0882688, 0.174153, 0.356535", \
            "0.0450771, 0.0476497, 0.0537187, 0.0689078, 0.103723, 0.183193, 0.35973" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0237766, 0.0257265, 0.0324247, 0.0539894, 0.119774, 0.26915, 0.560862", \
            "0.0233946, 0.0253159, 0.0320015, 0.0534667, 0.11932, 0.268765, 0.560497", \
            "0.0228496, 0.0248215, 0.0315128, 0.0527344, 0.118645, 0.268238, 0.560041", \
            "0.0238585, 0.0255274, 0.0314593, 0.051781, 0.117875, 0.267613, 0.559526", \
            "0.0250241, 0.026748, 0.032218, 0.0528705, 0.118427, 0.268202, 0.560277", \
            "0.0290945, 0.0305842, 0.0360355, 0.0567175, 0.12148, 0.271049, 0.563137", \
            "0.0420584, 0.0436628, 0.0492561, 0.0683248, 0.132217, 0.281, 0.572832" \
          );
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.038486, 0.036882, 0.0313121, 0.0120371, -0.0518607, -0.200557, -0.492027", \
            "0.0380401, 0.0364716, 0.0308335, 0.0115247, -0.0523323, -0.201008, -0.492467", \
            "0.0379165, 0.0361181, 0.030485, 0.01105, -0.0526766, -0.201265, -0.492686", \
            "0.0374044, 0.035719, 0.0300726, 0.0107498, -0.0528631, -0.201238, -0.492559", \
            "0.0398257, 0.0383125, 0.0322531, 0.0121813, -0.0515921, -0.199794, -0.490984", \
            "0.046352, 0.044246, 0.0378668, 0.0172931, -0.0467318, -0.195014, -0.486152", \
            "0.0608819, 0.0584852, 0.0513122, 0.0297432, -0.0351907, -0.183707, -0.474832" \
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
    cell_leakage_power : 0.523841;
    leakage_power () {
      when : "!A";
      value : 0.000515333;
    }
    leakage_power () {
      when : "A";
      value : 1.04717;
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
      capacitance : 0.00541774;
      rise_capacitance : 0.0054174;
      fall_capacitance : 0.00541809;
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
            "0.0177659, 0.0212975, 0.0327442, 0.0681961, 0.178158, 0.430152, 0.92294", \
            "0.0251744, 0.0285489, 0.0395961, 0.0751162, 0.185446, 0.437619, 0.930483", \
            "0.032294, 0.0377033, 0.0511302, 0.0862483, 0.196627, 0.448965, 0.941907", \
            "0.0413891, 0.0490831, 0.0684091, 0.109711, 0.219576, 0.471825, 0.964854", \
            "0.0590454, 0.0696942, 0.0999413, 0.165919, 0.290614, 0.541899, 1.03472", \
            "0.0856191, 0.10025, 0.142008, 0.240079, 0.429604, 0.700408, 1.19127", \
            "0.126597, 0.145738, 0.200735, 0.333135, 0.607024, 0.994989, 1.50911" \
          );
        }
        cell_fall ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0131738, 0.0151642, 0.0214847, 0.041196, 0.102764, 0.244063, 0.520444", \
            "0.0188936, 0.0215098, 0.028543, 0.0484266, 0.110125, 0.251469, 0.527864", \
            "0.0230938, 0.0272243, 0.0374074, 0.0595809, 0.121312, 0.262684, 0.539096", \
            "0.0272624, 0.0335732, 0.0479348, 0.0793543, 0.143935, 0.28523, 0.561629", \
            "0.0316388, 0.040871, 0.0641063, 0.115065, 0.209242, 0.353871, 0.630046", \
            "0.0281819, 0.0410425, 0.0762298, 0.153768, 0.30026, 0.50199, 0.782769", \
            "0.00609479, 0.0241832, 0.0739456, 0.185488, 0.399841, 0.700119, 1.0798" \
          );
        }
        rise_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0124755, 0.0170836, 0.0329889, 0.0856379, 0.252722, 0.636988, 1.38881", \
            "0.0152891, 0.0190361, 0.033173, 0.0856723, 0.25274, 0.636992, 1.38881", \
            "0.024179, 0.0272842, 0.0386485, 0.0858481, 0.25274, 0.637003, 1.38882", \
            "0.0386857, 0.0408479, 0.0557317, 0.0942596, 0.252824, 0.637068, 1.38887", \
            "0.0575811, 0.064561, 0.087716, 0.137535, 0.267219, 0.637067, 1.38887", \
            "0.0926889, 0.103824, 0.137219, 0.214471, 0.356989, 0.665613, 1.38885", \
            "0.15928, 0.173501, 0.215235, 0.322215, 0.533443, 0.832911, 1.4482" \
          );
        }
        fall_transition ("delay_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.00638404, 0.00860424, 0.0164098, 0.0423473, 0.124673, 0.314017, 0.684468", \
            "0.0100039, 0.0115449, 0.0176719, 0.0424286, 0.124691, 0.314027, 0.684478", \
            "0.016471, 0.0182373, 0.024326, 0.0450337, 0.124886, 0.314074, 0.68451", \
            "0.0286629, 0.0300744, 0.0385016, 0.0571982, 0.126987, 0.314312, 0.684574", \
            "0.0449422, 0.0495564, 0.0638501, 0.0945758, 0.157704, 0.318716, 0.684542", \
            "0.0785082, 0.0867049, 0.107577, 0.154209, 0.246225, 0.386575, 0.698838", \
            "0.144345, 0.153997, 0.183367, 0.249388, 0.37999, 0.570124, 0.838367" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "0.0154597, 0.0175437, 0.0242939, 0.0452491, 0.110306, 0.259427, 0.551056", \
            "0.0151168, 0.0170116, 0.0235881, 0.0447028, 0.110043, 0.259295, 0.550978", \
            "0.0154156, 0.0171373, 0.0233048, 0.0442663, 0.109732, 0.259126, 0.55087", \
            "0.0159141, 0.0178781, 0.0239434, 0.0439794, 0.109346, 0.258842, 0.550669", \
            "0.0183656, 0.019993, 0.0256324, 0.045436, 0.109719, 0.25889, 0.550712", \
            "0.024779, 0.0260764, 0.0311533, 0.0498082, 0.112529, 0.26023, 0.551331", \
            "0.0384192, 0.0394162, 0.0435962, 0.0605759, 0.120834, 0.265799, 0.554643" \
          );
        }
        fall_power ("energy_7x7") {
          index_1 ("0.01, 0.03, 0.06, 0.12, 0.3, 0.7, 1.5");
          index_2 ("0.0005, 0.0016, 0.0054, 0.018, 0.058, 0.15, 0.33");
          values ( \
            "-0.00475529, -0.00628508, -0.0120277, -0.0321483, -0.0968321, -0.245835, -0.537415", \
            "-0.00540961, -0.00698191, -0.0126231, -0.0324479, -0.0969451, -0.245883, -0.537441", \
            "-0.00560027, -0.00711436, -0.0129715, -0.0327511, -0.0970798, -0.245936, -0.537462", \
            "-0.00528093, -0.00736742, -0.0131139, -0.0330343, -0.097239, -0.246006, -0.537488", \
            "-0.00354215, -0.00570762, -0.0125177, -0.0331496, -0.0975592, -0.246199, -0.53759", \
            "0.0023263, -0.000211608, -0.00817698, -0.0309936, -0.0969308, -0.246039, -0.537525", \
            "0.0157583, 0.0128003, 0.00351067, -0.0226824, -0.0930573, -0.244252, -0.536597" \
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
