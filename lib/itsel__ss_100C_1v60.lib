library ("itsel__ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VDD", 1.6);
  voltage_map ("VSS", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;

  /* TEMPLATES */
  /* The indices here are placeholders, because every table states its own slews and loads. */
  lu_table_template ("delay_5x5") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template ("energy_5x5") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }

  cell ("ha_2") {
    area : 29.2468;
    cell_leakage_power : 7.08184;
    leakage_power () {
      when : "!A&!B";
      value : 6.29995;
    }
    leakage_power () {
      when : "!A&B";
      value : 7.61152;
    }
    leakage_power () {
      when : "A&!B";
      value : 6.80519;
    }
    leakage_power () {
      when : "A&B";
      value : 7.61069;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00581476;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00548696;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("SUM") {
      direction : "output";
      function : "A ^ B";
      max_capacitance : 0.04;
      max_transition : 0.5;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.284339, 0.290247, 0.304988, 0.341745, 0.443176", \
                  "0.287888, 0.293775, 0.308503, 0.345264, 0.44672", \
                  "0.300596, 0.306511, 0.321242, 0.358029, 0.45946", \
                  "0.344654, 0.350601, 0.365306, 0.402095, 0.503507", \
                  "0.477891, 0.483711, 0.498141, 0.534578, 0.635772");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0345556, 0.0402041, 0.0562836, 0.103054, 0.247126", \
                  "0.0345907, 0.0402749, 0.0563214, 0.103074, 0.247136", \
                  "0.0355426, 0.040856, 0.0567963, 0.103231, 0.247168", \
                  "0.035908, 0.0413013, 0.056874, 0.103268, 0.247182", \
                  "0.0363734, 0.0416582, 0.0573179, 0.103464, 0.247288");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.279268, 0.287282, 0.306947, 0.349833, 0.438322", \
                  "0.282149, 0.290156, 0.309804, 0.35266, 0.441119", \
                  "0.29317, 0.301167, 0.320844, 0.363661, 0.452134", \
                  "0.326218, 0.334177, 0.353753, 0.396504, 0.484873", \
                  "0.425972, 0.434046, 0.45379, 0.496584, 0.585016");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.045221, 0.050393, 0.0636547, 0.0959299, 0.178035", \
                  "0.0452358, 0.0504136, 0.0636952, 0.0959604, 0.178047", \
                  "0.0457221, 0.0509233, 0.0640694, 0.0962023, 0.178171", \
                  "0.0457422, 0.0508323, 0.0642105, 0.0964248, 0.178302", \
                  "0.0475795, 0.052724, 0.0654969, 0.0973152, 0.17889");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.288222, 0.294462, 0.309975, 0.347445, 0.449225", \
                  "0.29205, 0.298266, 0.313765, 0.351242, 0.453038", \
                  "0.304422, 0.310604, 0.326114, 0.363595, 0.465369", \
                  "0.347812, 0.353999, 0.369547, 0.406996, 0.508713", \
                  "0.476036, 0.482144, 0.497267, 0.534255, 0.635692");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0361258, 0.0418542, 0.0581312, 0.105159, 0.248623", \
                  "0.0361928, 0.041922, 0.0581786, 0.105171, 0.248626", \
                  "0.0369196, 0.0426187, 0.058607, 0.105311, 0.248683", \
                  "0.0370865, 0.0429742, 0.0587314, 0.105434, 0.248704", \
                  "0.0379937, 0.0431365, 0.0592971, 0.10563, 0.248791");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.267251, 0.275203, 0.294718, 0.337293, 0.425314", \
                  "0.268427, 0.276384, 0.295902, 0.338482, 0.426509", \
                  "0.276513, 0.284469, 0.304035, 0.346606, 0.434645", \
                  "0.311493, 0.319487, 0.338988, 0.38149, 0.469511", \
                  "0.432458, 0.440421, 0.459942, 0.502506, 0.59064");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0452214, 0.0503924, 0.0636534, 0.0959305, 0.178037", \
                  "0.0452497, 0.0504296, 0.0636962, 0.0959586, 0.178051", \
                  "0.0457218, 0.0509217, 0.0640768, 0.0962026, 0.178174", \
                  "0.0459836, 0.0511707, 0.0640784, 0.0963145, 0.178186", \
                  "0.0472494, 0.0523153, 0.0651533, 0.0972237, 0.178805");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0209427, 0.0210757, 0.0213364, 0.0217, 0.0220583", \
                  "0.0210215, 0.0211117, 0.021318, 0.0216617, 0.0220202", \
                  "0.0210685, 0.0211004, 0.0212699, 0.021589, 0.021948", \
                  "0.0209825, 0.021078, 0.0211705, 0.0214616, 0.0218342", \
                  "0.0212216, 0.02119, 0.021261, 0.0214731, 0.021823");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0211405, 0.0217096, 0.0228763, 0.0240958, 0.024847", \
                  "0.0218475, 0.0222515, 0.0230837, 0.0240158, 0.0247176", \
                  "0.0229689, 0.0230888, 0.0234096, 0.0239285, 0.0245702", \
                  "0.0234698, 0.0234513, 0.023515, 0.0238228, 0.0243847", \
                  "0.0236347, 0.0235825, 0.0235928, 0.0237827, 0.0242308");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0203066, 0.0204641, 0.0207749, 0.0212107, 0.0216289", \
                  "0.0204229, 0.0205345, 0.02078, 0.0211906, 0.0216118", \
                  "0.0204385, 0.0205168, 0.0206902, 0.0210625, 0.0214864", \
                  "0.0203263, 0.0203534, 0.0205231, 0.0208652, 0.0212844", \
                  "0.0204495, 0.0204113, 0.0204945, 0.0207222, 0.021139");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0211352, 0.0216356, 0.0226633, 0.0237518, 0.024439", \
                  "0.021742, 0.022087, 0.0228103, 0.0236533, 0.0243095", \
                  "0.0226231, 0.0227346, 0.0230107, 0.0234863, 0.0240934", \
                  "0.0230225, 0.0229748, 0.0230368, 0.0233327, 0.0238704", \
                  "0.0234625, 0.0234249, 0.0234137, 0.023581, 0.0239991");
        }
      }
    }
    pin ("COUT") {
      direction : "output";
      function : "A & B";
      max_capacitance : 0.04;
      max_transition : 0.5;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.136692, 0.143852, 0.161932, 0.205119, 0.313568", \
                  "0.141067, 0.148238, 0.16632, 0.209508, 0.317972", \
                  "0.153614, 0.160776, 0.178877, 0.22207, 0.330568", \
                  "0.190234, 0.19736, 0.215398, 0.258538, 0.367186", \
                  "0.282135, 0.290211, 0.310019, 0.355532, 0.4659");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0378781, 0.0439342, 0.0609133, 0.109936, 0.257201", \
                  "0.0379611, 0.043993, 0.0609503, 0.109951, 0.25721", \
                  "0.0387011, 0.0446347, 0.0613646, 0.110127, 0.257241", \
                  "0.0387961, 0.0448358, 0.0615066, 0.110095, 0.25728", \
                  "0.0454313, 0.0515731, 0.0679925, 0.115084, 0.259311");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.168093, 0.174733, 0.191095, 0.227613, 0.30882", \
                  "0.171618, 0.178243, 0.194601, 0.231137, 0.312354", \
                  "0.184242, 0.190877, 0.207253, 0.24383, 0.325076", \
                  "0.228633, 0.235126, 0.251456, 0.288008, 0.369307", \
                  "0.357569, 0.364782, 0.382523, 0.421214, 0.504094");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0341287, 0.0386944, 0.0507035, 0.0818272, 0.165731", \
                  "0.0341807, 0.0387327, 0.0507572, 0.0818377, 0.165733", \
                  "0.0349338, 0.0393222, 0.0511783, 0.0821945, 0.165876", \
                  "0.0350529, 0.0398126, 0.0515342, 0.0822122, 0.16592", \
                  "0.0412204, 0.0456584, 0.0572156, 0.0870144, 0.168054");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.130273, 0.137433, 0.155509, 0.198756, 0.307513", \
                  "0.133961, 0.141129, 0.159213, 0.202467, 0.311238", \
                  "0.14642, 0.153582, 0.171677, 0.214938, 0.323737", \
                  "0.188939, 0.196031, 0.214084, 0.257245, 0.366083", \
                  "0.292776, 0.301134, 0.321299, 0.36701, 0.477615");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0378756, 0.0439252, 0.0609041, 0.109899, 0.25717", \
                  "0.0379462, 0.043987, 0.0609225, 0.109903, 0.257171", \
                  "0.038767, 0.0446645, 0.0612737, 0.110122, 0.257168", \
                  "0.0384696, 0.0445583, 0.0616345, 0.110117, 0.257246", \
                  "0.0487619, 0.0543884, 0.0700755, 0.116403, 0.25983");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.157556, 0.164149, 0.180448, 0.216763, 0.297358", \
                  "0.16129, 0.167865, 0.184158, 0.220493, 0.301094", \
                  "0.173357, 0.179965, 0.196254, 0.232578, 0.313202", \
                  "0.216526, 0.223039, 0.239293, 0.275527, 0.356233", \
                  "0.338551, 0.345913, 0.363998, 0.403266, 0.486633");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0331376, 0.0376365, 0.0494948, 0.0802913, 0.164966", \
                  "0.0332025, 0.0376681, 0.0495483, 0.0803182, 0.164971", \
                  "0.0337503, 0.0383353, 0.0498846, 0.0805764, 0.165102", \
                  "0.0341165, 0.0387437, 0.0505082, 0.080969, 0.165218", \
                  "0.041872, 0.0464099, 0.0583362, 0.0878425, 0.168734");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0130073, 0.013089, 0.0132711, 0.0135443, 0.0137098", \
                  "0.012999, 0.0130661, 0.0132425, 0.013494, 0.0136684", \
                  "0.0129352, 0.0129966, 0.013114, 0.0133961, 0.0135892", \
                  "0.0127483, 0.0128392, 0.0129649, 0.0132256, 0.0134551", \
                  "0.0126826, 0.0127132, 0.0128258, 0.0130511, 0.0132991");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0209427, 0.0210757, 0.0213364, 0.0217, 0.0220583", \
                  "0.0210215, 0.0211117, 0.021318, 0.0216617, 0.0220202", \
                  "0.0210685, 0.0211004, 0.0212699, 0.021589, 0.021948", \
                  "0.0209825, 0.021078, 0.0211705, 0.0214616, 0.0218342", \
                  "0.0212216, 0.02119, 0.021261, 0.0214731, 0.021823");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0134997, 0.0135808, 0.0137634, 0.0140557, 0.0142906", \
                  "0.0134963, 0.0135703, 0.0137411, 0.0140228, 0.0142617", \
                  "0.0134188, 0.0134835, 0.013667, 0.0139312, 0.0141921", \
                  "0.0132622, 0.0133579, 0.0134641, 0.0137458, 0.0140026", \
                  "0.0133055, 0.0133333, 0.0134372, 0.0136358, 0.0138734");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0203066, 0.0204641, 0.0207749, 0.0212107, 0.0216289", \
                  "0.0204229, 0.0205345, 0.02078, 0.0211906, 0.0216118", \
                  "0.0204385, 0.0205168, 0.0206902, 0.0210625, 0.0214864", \
                  "0.0203263, 0.0203534, 0.0205231, 0.0208652, 0.0212844", \
                  "0.0204495, 0.0204113, 0.0204945, 0.0207222, 0.021139");
        }
      }
    }
  }

  cell ("mux2i_tg_2") {
    area : 23.9292;
    cell_leakage_power : 6.30127;
    leakage_power () {
      when : "!A&!B&!S";
      value : 0.0380878;
    }
    leakage_power () {
      when : "!A&!B&S";
      value : 3.16801;
    }
    leakage_power () {
      when : "!A&B&!S";
      value : 6.30758;
    }
    leakage_power () {
      when : "!A&B&S";
      value : 9.43869;
    }
    leakage_power () {
      when : "A&!B&!S";
      value : 6.30883;
    }
    leakage_power () {
      when : "A&!B&S";
      value : 9.43743;
    }
    leakage_power () {
      when : "A&B&!S";
      value : 6.29082;
    }
    leakage_power () {
      when : "A&B&S";
      value : 9.42069;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.00490593;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00477376;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.00988725;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("Y") {
      direction : "output";
      function : "!((S & A) | (!S & B))";
      max_capacitance : 0.04;
      max_transition : 0.5;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0731227, 0.079216, 0.0968521, 0.148054, 0.298116", \
                  "0.0766311, 0.0827534, 0.100458, 0.151735, 0.301852", \
                  "0.0893171, 0.0955422, 0.1133, 0.164699, 0.314953", \
                  "0.132121, 0.138783, 0.15706, 0.208309, 0.358779", \
                  "0.209123, 0.220234, 0.250039, 0.322369, 0.48829");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0824982, 0.0921184, 0.12137, 0.211402, 0.481742", \
                  "0.0825061, 0.092126, 0.121403, 0.211396, 0.481737", \
                  "0.0828967, 0.0924181, 0.121381, 0.211324, 0.4817", \
                  "0.102189, 0.109914, 0.134697, 0.216483, 0.481937", \
                  "0.174223, 0.18315, 0.209085, 0.281612, 0.512793");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0494032, 0.0532855, 0.0646121, 0.097817, 0.194903", \
                  "0.0535336, 0.0574296, 0.0687775, 0.102025, 0.199151", \
                  "0.06704, 0.0709511, 0.0822526, 0.115465, 0.212578", \
                  "0.106572, 0.11154, 0.124438, 0.158774, 0.256045", \
                  "0.175923, 0.183915, 0.205572, 0.258605, 0.377879");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0370301, 0.0416018, 0.0563884, 0.104262, 0.249551", \
                  "0.0371372, 0.0416788, 0.0564407, 0.104269, 0.249551", \
                  "0.0384132, 0.043076, 0.0570449, 0.104411, 0.249567", \
                  "0.0559276, 0.0589788, 0.0699196, 0.109343, 0.249625", \
                  "0.107005, 0.111644, 0.125099, 0.163609, 0.27778");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0718363, 0.0780971, 0.0961526, 0.148209, 0.300234", \
                  "0.0752187, 0.0815219, 0.0996376, 0.151771, 0.303852", \
                  "0.0879564, 0.0942075, 0.112434, 0.164663, 0.316875", \
                  "0.131505, 0.138251, 0.15667, 0.208457, 0.360699", \
                  "0.20963, 0.220895, 0.251049, 0.323988, 0.49103");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0836773, 0.0932263, 0.122466, 0.213003, 0.486276", \
                  "0.08369, 0.0932323, 0.122466, 0.213025, 0.486281", \
                  "0.0840206, 0.0934185, 0.122422, 0.212939, 0.486257", \
                  "0.103321, 0.110931, 0.135667, 0.217855, 0.486433", \
                  "0.176088, 0.185077, 0.210751, 0.283463, 0.516653");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0507792, 0.0546958, 0.0660409, 0.0988045, 0.193492", \
                  "0.0548415, 0.0587636, 0.0701321, 0.10292, 0.197648", \
                  "0.0682207, 0.0721758, 0.0835419, 0.116342, 0.211064", \
                  "0.107376, 0.112322, 0.125195, 0.159296, 0.254455", \
                  "0.176654, 0.18448, 0.205808, 0.258032, 0.375625");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0385561, 0.0432229, 0.0580019, 0.105052, 0.247225", \
                  "0.0386182, 0.043311, 0.0580553, 0.105042, 0.247222", \
                  "0.0397536, 0.0446003, 0.0589087, 0.105263, 0.247271", \
                  "0.0566049, 0.0598805, 0.0710993, 0.110279, 0.247454", \
                  "0.10663, 0.111345, 0.124923, 0.163442, 0.275958");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0636978, 0.0681407, 0.0820658, 0.13397, 0.289903", \
                  "0.0676309, 0.072117, 0.0861719, 0.136758, 0.293014", \
                  "0.0805577, 0.085154, 0.0995984, 0.147653, 0.304819", \
                  "0.122076, 0.12694, 0.14149, 0.188238, 0.344154", \
                  "0.192262, 0.198958, 0.218161, 0.290025, 0.444163");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0793512, 0.0889075, 0.118063, 0.19774, 0.48092", \
                  "0.079162, 0.0887366, 0.117904, 0.197743, 0.480946", \
                  "0.0769488, 0.0866849, 0.116009, 0.197448, 0.480806", \
                  "0.0704456, 0.0802078, 0.109727, 0.200281, 0.480001", \
                  "0.0701274, 0.0801228, 0.109713, 0.265132, 0.504045");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0731507, 0.0764399, 0.0859165, 0.113926, 0.201042", \
                  "0.0761579, 0.0794743, 0.0890586, 0.117239, 0.204541", \
                  "0.0887931, 0.092155, 0.102025, 0.130573, 0.218096", \
                  "0.132902, 0.13663, 0.147144, 0.176353, 0.263569", \
                  "0.212327, 0.217752, 0.231528, 0.266895, 0.362296");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0615971, 0.0655394, 0.0773246, 0.11472, 0.248833", \
                  "0.0606397, 0.0646621, 0.0766082, 0.114429, 0.248785", \
                  "0.0593932, 0.0633235, 0.075199, 0.114038, 0.248734", \
                  "0.0534321, 0.0580047, 0.0708965, 0.112396, 0.248781", \
                  "0.0571523, 0.0623413, 0.0765629, 0.11962, 0.25636");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0249863, 0.0249909, 0.0249842, 0.0248114, 0.0232181", \
                  "0.0247114, 0.0247284, 0.0247539, 0.0246603, 0.0232797", \
                  "0.0242866, 0.0243213, 0.0244085, 0.0244683, 0.0236534", \
                  "0.024161, 0.0241782, 0.0242389, 0.0243624, 0.0243364", \
                  "0.0252302, 0.0251982, 0.0251262, 0.0250174, 0.0249835");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00494109, 0.00494247, 0.00494572, 0.00494989, 0.00495243", \
                  "0.00469524, 0.00469908, 0.00471122, 0.00472735, 0.00473679", \
                  "0.00433486, 0.00434968, 0.00438194, 0.00443846, 0.00448876", \
                  "0.00398765, 0.00400826, 0.00408224, 0.00424431, 0.00441599", \
                  "0.00428611, 0.00428328, 0.00429192, 0.00437312, 0.00457362");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0209642, 0.0209691, 0.0209638, 0.0207826, 0.0191088", \
                  "0.0206931, 0.0207096, 0.0207354, 0.0206379, 0.0191852", \
                  "0.020291, 0.0203246, 0.0204038, 0.0204607, 0.019588", \
                  "0.0201838, 0.0201953, 0.0202471, 0.0203645, 0.0203193", \
                  "0.0212641, 0.0212308, 0.0211565, 0.0210418, 0.020997");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0089759, 0.00897784, 0.00898138, 0.00898892, 0.00899049", \
                  "0.00875403, 0.00873158, 0.00874708, 0.00877637, 0.00878085", \
                  "0.00836353, 0.00838306, 0.00841396, 0.0084744, 0.00852722", \
                  "0.00801072, 0.0080416, 0.00813806, 0.00830523, 0.00846623", \
                  "0.00833184, 0.00833252, 0.00833795, 0.00842027, 0.00861952");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0129256, 0.0127403, 0.0122797, 0.0268584, 0.0253099", \
                  "0.0127335, 0.0125165, 0.0120621, 0.0264374, 0.0251962", \
                  "0.0122982, 0.0121357, 0.0117222, 0.0257033, 0.0251825", \
                  "0.0123929, 0.0122787, 0.0119794, 0.0112967, 0.0256085", \
                  "0.0139553, 0.0138686, 0.0136171, 0.0270332, 0.0269929");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0316961, 0.0315356, 0.0311399, 0.030422, 0.0296542", \
                  "0.0313241, 0.0311659, 0.0307781, 0.0300713, 0.0293123", \
                  "0.0310077, 0.0308643, 0.0304844, 0.0297794, 0.0289643", \
                  "0.0317318, 0.031605, 0.0312503, 0.0305219, 0.0295373", \
                  "0.0345178, 0.034402, 0.0340923, 0.0333589, 0.0320972");
        }
      }
    }
  }

  cell ("mux2i_ts_2") {
    area : 23.9292;
    cell_leakage_power : 3.34975;
    leakage_power () {
      when : "!A&!B&!S";
      value : 0.0274758;
    }
    leakage_power () {
      when : "!A&!B&S";
      value : 3.1574;
    }
    leakage_power () {
      when : "!A&B&!S";
      value : 5.00173;
    }
    leakage_power () {
      when : "!A&B&S";
      value : 3.16185;
    }
    leakage_power () {
      when : "A&!B&!S";
      value : 0.0319239;
    }
    leakage_power () {
      when : "A&!B&S";
      value : 8.13159;
    }
    leakage_power () {
      when : "A&B&!S";
      value : 2.07806;
    }
    leakage_power () {
      when : "A&B&S";
      value : 5.20796;
    }
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0046151;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00451082;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.00985097;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("Y") {
      direction : "output";
      function : "!((S & A) | (!S & B))";
      max_capacitance : 0.04;
      max_transition : 0.5;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0919762, 0.100413, 0.125198, 0.197878, 0.408961", \
                  "0.095492, 0.103986, 0.128889, 0.2017, 0.412833", \
                  "0.107215, 0.115792, 0.140914, 0.214106, 0.425596", \
                  "0.142284, 0.150992, 0.176133, 0.249498, 0.46147", \
                  "0.211151, 0.224411, 0.260502, 0.350942, 0.568883");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0755807, 0.086903, 0.120761, 0.222219, 0.520116", \
                  "0.0756009, 0.0869179, 0.120839, 0.222261, 0.520121", \
                  "0.0757566, 0.0869807, 0.120953, 0.22229, 0.52015", \
                  "0.0822132, 0.0923625, 0.123989, 0.222465, 0.520162", \
                  "0.129009, 0.139878, 0.171125, 0.256715, 0.527814");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0536187, 0.0584289, 0.0723127, 0.112121, 0.22581", \
                  "0.0576028, 0.0624342, 0.0763533, 0.116156, 0.229882", \
                  "0.0696159, 0.0744823, 0.0886123, 0.128605, 0.242464", \
                  "0.102995, 0.1085, 0.124124, 0.165077, 0.279452", \
                  "0.168399, 0.177405, 0.201588, 0.260084, 0.39161");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0405605, 0.0461906, 0.0631099, 0.114131, 0.265076", \
                  "0.0406019, 0.0462271, 0.0631225, 0.114115, 0.265062", \
                  "0.040862, 0.046431, 0.0631426, 0.114188, 0.265127", \
                  "0.0491518, 0.0537042, 0.0687285, 0.116357, 0.265141", \
                  "0.0839986, 0.0904293, 0.108021, 0.155374, 0.284835");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0923496, 0.100899, 0.126014, 0.199607, 0.413214", \
                  "0.0956934, 0.1043, 0.129531, 0.203253, 0.416915", \
                  "0.107503, 0.116187, 0.141627, 0.215717, 0.429725", \
                  "0.143062, 0.151844, 0.177267, 0.251471, 0.465926", \
                  "0.21257, 0.225973, 0.262263, 0.353409, 0.573526");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0776909, 0.0889832, 0.122904, 0.22503, 0.525899", \
                  "0.0776972, 0.0890003, 0.122948, 0.225057, 0.525909", \
                  "0.0778941, 0.0891052, 0.123081, 0.225116, 0.525938", \
                  "0.0842069, 0.0943693, 0.125994, 0.225166, 0.525937", \
                  "0.13133, 0.142136, 0.173165, 0.259096, 0.533344");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.056304, 0.0611245, 0.0749734, 0.1144, 0.22646", \
                  "0.0602384, 0.0650725, 0.0789472, 0.118357, 0.230444", \
                  "0.0720032, 0.0768522, 0.0908945, 0.130516, 0.242727", \
                  "0.104022, 0.109627, 0.125104, 0.16579, 0.278623", \
                  "0.168892, 0.177835, 0.201671, 0.259569, 0.389832");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0415369, 0.0471888, 0.0640305, 0.114412, 0.263076", \
                  "0.0415972, 0.0472441, 0.064058, 0.114396, 0.263063", \
                  "0.0419821, 0.0475848, 0.0642958, 0.11454, 0.263129", \
                  "0.0494247, 0.0539992, 0.0691223, 0.116583, 0.263131", \
                  "0.0831504, 0.0896473, 0.107439, 0.154815, 0.282978");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.105579, 0.113495, 0.13685, 0.206581, 0.414201", \
                  "0.109719, 0.117677, 0.141096, 0.210812, 0.418261", \
                  "0.12217, 0.130312, 0.154194, 0.224551, 0.432137", \
                  "0.154914, 0.163382, 0.188177, 0.260234, 0.469228", \
                  "0.212362, 0.221061, 0.24643, 0.320544, 0.532228");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0754839, 0.0868371, 0.120741, 0.222245, 0.520155", \
                  "0.0755093, 0.0868441, 0.120813, 0.222298, 0.520156", \
                  "0.0755398, 0.0870125, 0.120892, 0.222343, 0.520186", \
                  "0.0744955, 0.0859558, 0.120728, 0.222393, 0.520191", \
                  "0.0674233, 0.0782744, 0.11214, 0.215931, 0.516321");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0899289, 0.0945931, 0.107877, 0.14562, 0.25458", \
                  "0.0930226, 0.0977076, 0.111018, 0.148808, 0.257921", \
                  "0.105966, 0.110677, 0.124074, 0.161981, 0.271323", \
                  "0.149504, 0.154261, 0.168199, 0.206291, 0.315719", \
                  "0.22474, 0.230701, 0.246501, 0.28749, 0.398686");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0478413, 0.0532317, 0.0690515, 0.116876, 0.263376", \
                  "0.0478073, 0.0531788, 0.0690472, 0.116867, 0.263358", \
                  "0.0481834, 0.0536788, 0.0691932, 0.116865, 0.263372", \
                  "0.0482672, 0.0533779, 0.0694716, 0.117232, 0.263447", \
                  "0.0470685, 0.0529511, 0.068624, 0.116298, 0.262498");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0211275, 0.021137, 0.0211419, 0.0209342, 0.0185651", \
                  "0.0209921, 0.0210143, 0.0210499, 0.0209371, 0.0188741", \
                  "0.0207519, 0.0207892, 0.0208665, 0.0209185, 0.0196584", \
                  "0.0206209, 0.0206508, 0.0207276, 0.0208723, 0.0207883", \
                  "0.0207923, 0.0207956, 0.020814, 0.0208705, 0.0210165");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00342866, 0.00343905, 0.00346669, 0.00353458, 0.00362871", \
                  "0.0032507, 0.00326235, 0.00329078, 0.0033556, 0.00345126", \
                  "0.00292336, 0.00296037, 0.00302686, 0.00314278, 0.00328956", \
                  "0.00262083, 0.0026488, 0.00272831, 0.00291286, 0.00313533", \
                  "0.002559, 0.00257607, 0.00262011, 0.00275036, 0.00299647");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0178725, 0.0178791, 0.0178752, 0.0176365, 0.015091", \
                  "0.0177243, 0.0177431, 0.01777, 0.0176318, 0.0154138", \
                  "0.0174737, 0.0175045, 0.0175753, 0.0176117, 0.0162323", \
                  "0.0173237, 0.0173522, 0.0174199, 0.0175514, 0.0174177", \
                  "0.0174565, 0.0174599, 0.0174769, 0.0175291, 0.0176644");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00702822, 0.00704109, 0.00707071, 0.00714403, 0.0072429", \
                  "0.00684741, 0.00686101, 0.00687178, 0.00697492, 0.00706139", \
                  "0.00661341, 0.00660946, 0.00669304, 0.00678724, 0.00693731", \
                  "0.00621938, 0.00624763, 0.00633982, 0.00652841, 0.0067562", \
                  "0.00616865, 0.00618383, 0.00622818, 0.00636073, 0.00660959");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0135559, 0.0134811, 0.013247, 0.0125366, 0.00956997", \
                  "0.0133472, 0.0132533, 0.0130475, 0.012432, 0.0097276", \
                  "0.012703, 0.0126665, 0.0125374, 0.012142, 0.0102304", \
                  "0.0117069, 0.0117296, 0.0117486, 0.0116954, 0.0111223", \
                  "0.0118528, 0.0118718, 0.0119506, 0.0120805, 0.012114");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0299404, 0.0298026, 0.0294627, 0.0288668, 0.0283009", \
                  "0.0295916, 0.0294575, 0.0291259, 0.0285395, 0.0279823", \
                  "0.029233, 0.0290958, 0.0287883, 0.0281919, 0.0276147", \
                  "0.0294566, 0.0293545, 0.0291142, 0.028564, 0.0278834", \
                  "0.0311557, 0.0310874, 0.0309215, 0.0305143, 0.029764");
        }
      }
    }
  }

  cell ("tap") {
    area : 2.6588;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin ("VDD") {
      pg_type : "primary_power";
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : "primary_ground";
      voltage_name : "VSS";
    }
  }
}
