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
      capacitance : 0.00477375;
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
          values ("0.0731225, 0.0792155, 0.0968472, 0.148006, 0.297804", \
                  "0.0766309, 0.0827531, 0.100454, 0.151681, 0.301631", \
                  "0.0893171, 0.0955421, 0.113298, 0.164667, 0.314714", \
                  "0.132121, 0.138782, 0.15706, 0.208302, 0.358652", \
                  "0.209123, 0.220227, 0.250039, 0.322368, 0.488271");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0824982, 0.0921184, 0.12137, 0.211402, 0.481742", \
                  "0.0825061, 0.092126, 0.121403, 0.211396, 0.481736", \
                  "0.0828967, 0.0924181, 0.121381, 0.211325, 0.481707", \
                  "0.102189, 0.109913, 0.134697, 0.216486, 0.48194", \
                  "0.174223, 0.18315, 0.209085, 0.281613, 0.512804");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0494031, 0.0532854, 0.064612, 0.0978167, 0.194903", \
                  "0.0535335, 0.0574295, 0.0687774, 0.102025, 0.19915", \
                  "0.06704, 0.070951, 0.0822525, 0.115465, 0.212577", \
                  "0.106569, 0.111552, 0.124436, 0.158774, 0.256044", \
                  "0.17593, 0.183916, 0.205575, 0.258603, 0.377879");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0370379, 0.0416035, 0.0563884, 0.104262, 0.249551", \
                  "0.0371478, 0.0416788, 0.0564407, 0.104269, 0.249551", \
                  "0.0384357, 0.0430823, 0.0570449, 0.104411, 0.249567", \
                  "0.0559664, 0.0590167, 0.0699496, 0.109341, 0.249625", \
                  "0.107083, 0.111716, 0.12516, 0.16365, 0.277785");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0718355, 0.0780954, 0.0961436, 0.148159, 0.299988", \
                  "0.0752183, 0.0815208, 0.0996309, 0.151715, 0.30368", \
                  "0.0879563, 0.0942072, 0.112432, 0.164628, 0.316688", \
                  "0.131505, 0.138251, 0.156669, 0.208449, 0.360601", \
                  "0.20963, 0.220889, 0.251049, 0.323988, 0.491016");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0836772, 0.0932261, 0.122466, 0.213003, 0.486276", \
                  "0.0836899, 0.0932322, 0.122466, 0.213025, 0.486281", \
                  "0.0840206, 0.0934185, 0.122422, 0.212938, 0.48626", \
                  "0.103321, 0.110931, 0.135667, 0.217857, 0.486433", \
                  "0.176088, 0.185079, 0.210751, 0.283463, 0.516661");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0507791, 0.0546957, 0.0660407, 0.0988041, 0.193492", \
                  "0.0548414, 0.0587635, 0.070132, 0.10292, 0.197647", \
                  "0.0682206, 0.0721758, 0.0835418, 0.116342, 0.211063", \
                  "0.107376, 0.112316, 0.125194, 0.159295, 0.254454", \
                  "0.176665, 0.184483, 0.205812, 0.258034, 0.375625");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0385561, 0.0432229, 0.0580019, 0.105052, 0.247225", \
                  "0.0386182, 0.043311, 0.0580553, 0.105042, 0.247222", \
                  "0.0397549, 0.0446003, 0.0589087, 0.105263, 0.247271", \
                  "0.0566256, 0.0599063, 0.071126, 0.110292, 0.247454", \
                  "0.106691, 0.111404, 0.124978, 0.163488, 0.275981");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0636978, 0.0681407, 0.0820658, 0.133971, 0.289904", \
                  "0.0676309, 0.072117, 0.0861719, 0.136759, 0.293016", \
                  "0.0805577, 0.085154, 0.0995984, 0.147654, 0.30482", \
                  "0.122078, 0.126939, 0.14149, 0.188238, 0.344155", \
                  "0.19226, 0.198961, 0.218159, 0.290025, 0.444163");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0793512, 0.0889075, 0.118063, 0.207995, 0.480945", \
                  "0.079162, 0.0887366, 0.117904, 0.207904, 0.48095", \
                  "0.0769488, 0.0866849, 0.116009, 0.206731, 0.480806", \
                  "0.0704433, 0.0802033, 0.109728, 0.200277, 0.480001", \
                  "0.117772, 0.133345, 0.176951, 0.265132, 0.504045");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0731492, 0.0764381, 0.0859146, 0.113935, 0.201143", \
                  "0.0761569, 0.0794728, 0.0890565, 0.117241, 0.20462", \
                  "0.0887926, 0.0921542, 0.102023, 0.130571, 0.218129", \
                  "0.132902, 0.13663, 0.147143, 0.176352, 0.263569", \
                  "0.212327, 0.217763, 0.231528, 0.266896, 0.362295");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0616013, 0.0655434, 0.0773281, 0.114713, 0.249324", \
                  "0.0606414, 0.064665, 0.0766114, 0.114427, 0.249326", \
                  "0.0593936, 0.0633243, 0.0752003, 0.114039, 0.249338", \
                  "0.0534322, 0.0580178, 0.0708966, 0.112396, 0.24925", \
                  "0.0853051, 0.0946698, 0.120497, 0.173236, 0.296677");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0249891, 0.0249959, 0.0250031, 0.0249807, 0.0247018", \
                  "0.0247006, 0.0247194, 0.0247533, 0.0247627, 0.024564", \
                  "0.0242819, 0.0243159, 0.024399, 0.0245005, 0.024431", \
                  "0.0241602, 0.0241806, 0.0242385, 0.0243549, 0.0244857", \
                  "0.0252315, 0.0251977, 0.025127, 0.0250186, 0.0249826");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00494058, 0.00494193, 0.00494551, 0.00494991, 0.00495245", \
                  "0.00469406, 0.00470021, 0.00471211, 0.0047267, 0.00473651", \
                  "0.00434014, 0.00435027, 0.00439533, 0.00445251, 0.00449921", \
                  "0.00398739, 0.00400655, 0.00408248, 0.00424343, 0.0044151", \
                  "0.00428593, 0.00428295, 0.00429171, 0.00437285, 0.00457365");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0209667, 0.0209735, 0.0209818, 0.020958, 0.0206936", \
                  "0.020683, 0.0207021, 0.0207358, 0.0207474, 0.0205565", \
                  "0.0202873, 0.0203201, 0.0203959, 0.0204953, 0.0204354", \
                  "0.0201835, 0.0201978, 0.0202473, 0.020362, 0.0204961", \
                  "0.0212643, 0.0212304, 0.0211572, 0.0210446, 0.0209996");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00897503, 0.0089771, 0.00898095, 0.00898879, 0.00899051", \
                  "0.0087393, 0.00874517, 0.00875621, 0.00876947, 0.00877899", \
                  "0.0083666, 0.00838748, 0.00842723, 0.00848936, 0.00853644", \
                  "0.0080104, 0.00804087, 0.00813796, 0.0083042, 0.00846504", \
                  "0.00833177, 0.00833201, 0.00833794, 0.00841988, 0.00861961");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0129272, 0.0127437, 0.0122951, 0.0270231, 0.026901", \
                  "0.0127192, 0.0125347, 0.012084, 0.0265429, 0.0265568", \
                  "0.0123037, 0.0121416, 0.0117374, 0.025743, 0.0260402", \
                  "0.0123917, 0.0122772, 0.0119783, 0.0112957, 0.0257985", \
                  "0.0139549, 0.0138681, 0.0136166, 0.0270323, 0.0269937");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0316958, 0.0315354, 0.0311397, 0.0304217, 0.0296506", \
                  "0.0313129, 0.0311556, 0.0307683, 0.0300608, 0.029296", \
                  "0.031003, 0.0308545, 0.0304746, 0.0297628, 0.0289469", \
                  "0.0317317, 0.0316083, 0.031253, 0.0305318, 0.0295366", \
                  "0.0345211, 0.0344008, 0.0340905, 0.0333601, 0.0321005");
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
      capacitance : 0.00462772;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00452342;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.00985062;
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
          values ("0.0951403, 0.103539, 0.128207, 0.200542, 0.410664", \
                  "0.0984816, 0.106945, 0.131753, 0.204242, 0.414614", \
                  "0.110319, 0.118882, 0.143931, 0.216874, 0.42758", \
                  "0.145342, 0.15395, 0.179071, 0.252261, 0.463728", \
                  "0.214186, 0.227438, 0.263162, 0.353179, 0.570749");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.07559, 0.0869179, 0.120772, 0.22223, 0.520129", \
                  "0.0756128, 0.0869211, 0.120851, 0.222273, 0.520132", \
                  "0.075847, 0.0871179, 0.120977, 0.222332, 0.520157", \
                  "0.081242, 0.0916197, 0.12339, 0.222444, 0.520174", \
                  "0.126983, 0.138072, 0.169475, 0.255568, 0.527496");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0536187, 0.0584289, 0.0723127, 0.112121, 0.22581", \
                  "0.0576028, 0.0624342, 0.0763533, 0.116156, 0.229882", \
                  "0.0696159, 0.0744823, 0.0886123, 0.128605, 0.242465", \
                  "0.102988, 0.108503, 0.124121, 0.165077, 0.279451", \
                  "0.168392, 0.177414, 0.201585, 0.260082, 0.39161");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0405605, 0.0461906, 0.0631099, 0.114131, 0.265076", \
                  "0.0406019, 0.0462271, 0.0631225, 0.114115, 0.265062", \
                  "0.040862, 0.046431, 0.0631426, 0.114188, 0.265127", \
                  "0.0491583, 0.0536982, 0.0687258, 0.116355, 0.265141", \
                  "0.0840024, 0.0904214, 0.108016, 0.155375, 0.284836");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0955007, 0.104009, 0.129006, 0.202244, 0.41489", \
                  "0.0986745, 0.107252, 0.132386, 0.205778, 0.418682", \
                  "0.110603, 0.119266, 0.144626, 0.218455, 0.431681", \
                  "0.146176, 0.154844, 0.180197, 0.25425, 0.46819", \
                  "0.215685, 0.228994, 0.264972, 0.355678, 0.575419");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0777108, 0.088999, 0.122925, 0.225038, 0.525912", \
                  "0.0777092, 0.0890148, 0.122963, 0.225067, 0.52592", \
                  "0.0778834, 0.0891888, 0.123035, 0.225133, 0.52595", \
                  "0.0831195, 0.0936682, 0.125306, 0.225097, 0.525965", \
                  "0.129183, 0.140209, 0.171418, 0.258015, 0.533028");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.056304, 0.0611245, 0.0749734, 0.1144, 0.22646", \
                  "0.0602384, 0.0650725, 0.0789472, 0.118357, 0.230444", \
                  "0.0720032, 0.0768522, 0.0908945, 0.130516, 0.242727", \
                  "0.104015, 0.109633, 0.125102, 0.16579, 0.278623", \
                  "0.168884, 0.177845, 0.201669, 0.259567, 0.389832");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0415369, 0.0471888, 0.0640305, 0.114412, 0.263076", \
                  "0.0415972, 0.0472441, 0.064058, 0.114396, 0.263063", \
                  "0.0419821, 0.0475848, 0.0642958, 0.11454, 0.263129", \
                  "0.0494242, 0.0539914, 0.0691192, 0.116581, 0.263131", \
                  "0.0831541, 0.0896391, 0.107434, 0.154818, 0.282977");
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
                  "0.154914, 0.163383, 0.188178, 0.260235, 0.469228", \
                  "0.212361, 0.221062, 0.246428, 0.322644, 0.545198");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0754839, 0.0868371, 0.120741, 0.222245, 0.525767", \
                  "0.0755093, 0.0868441, 0.120813, 0.222298, 0.525774", \
                  "0.0755398, 0.0870125, 0.120892, 0.222343, 0.525793", \
                  "0.08433, 0.0938436, 0.123124, 0.222393, 0.525683", \
                  "0.138498, 0.157564, 0.19947, 0.286917, 0.542989");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0985633, 0.103255, 0.116657, 0.154826, 0.264738", \
                  "0.101642, 0.106353, 0.119786, 0.157984, 0.267991", \
                  "0.114182, 0.118936, 0.132498, 0.170864, 0.281072", \
                  "0.155618, 0.160718, 0.174793, 0.213819, 0.324515", \
                  "0.228729, 0.234599, 0.25079, 0.292737, 0.405725");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0448001, 0.0503624, 0.0667524, 0.115788, 0.264716", \
                  "0.0448314, 0.0503754, 0.0667707, 0.115779, 0.264712", \
                  "0.0454589, 0.0509733, 0.0670995, 0.11588, 0.264748", \
                  "0.0463259, 0.0543719, 0.0718002, 0.116316, 0.264673", \
                  "0.0908322, 0.104548, 0.132355, 0.185232, 0.307189");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0216825, 0.0216948, 0.0217162, 0.0217239, 0.0214193", \
                  "0.0215109, 0.021535, 0.0215817, 0.0216206, 0.0213961", \
                  "0.0212192, 0.021254, 0.0213321, 0.0214488, 0.0213727", \
                  "0.0210238, 0.021061, 0.0211345, 0.0212896, 0.0214521", \
                  "0.0210613, 0.021072, 0.0211011, 0.0211764, 0.0213448");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00362671, 0.00363727, 0.00366413, 0.0037317, 0.00382543", \
                  "0.00345085, 0.00346353, 0.0034929, 0.00355185, 0.00364926", \
                  "0.00310883, 0.0031458, 0.00322134, 0.00335218, 0.00349829", \
                  "0.00282074, 0.00284741, 0.00292768, 0.00311024, 0.00333136", \
                  "0.00275899, 0.00277545, 0.002819, 0.00294787, 0.00319213");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.018336, 0.0183462, 0.0183611, 0.0183526, 0.0180027", \
                  "0.0181568, 0.0181787, 0.0182195, 0.0182432, 0.0179798", \
                  "0.0178597, 0.0178894, 0.0179617, 0.0180672, 0.0179611", \
                  "0.0176585, 0.0176921, 0.0177588, 0.0179028, 0.0180444", \
                  "0.0176676, 0.0176762, 0.0177055, 0.0177783, 0.0179381");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.007234, 0.00724558, 0.00727314, 0.00734367, 0.00743963", \
                  "0.00705865, 0.00707133, 0.00710093, 0.007162, 0.00726181", \
                  "0.0067579, 0.00679616, 0.00687037, 0.00700016, 0.00714788", \
                  "0.00642269, 0.00644993, 0.0065419, 0.00672823, 0.0069526", \
                  "0.00637145, 0.00638601, 0.00643006, 0.00656048, 0.00680684");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0138068, 0.0137385, 0.013535, 0.0130967, 0.0123649", \
                  "0.0135772, 0.0135159, 0.013328, 0.012894, 0.0121741", \
                  "0.0129386, 0.0129042, 0.0127929, 0.0124818, 0.0118833", \
                  "0.0119131, 0.0119364, 0.0119606, 0.0119207, 0.0116569", \
                  "0.0120464, 0.0120649, 0.0121432, 0.0293908, 0.0293634");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0322178, 0.0321267, 0.0318954, 0.0314816, 0.0310978", \
                  "0.0318543, 0.0317689, 0.0315471, 0.0311421, 0.0307593", \
                  "0.0313952, 0.0313171, 0.0311167, 0.0307358, 0.0303506", \
                  "0.0310931, 0.0310555, 0.0309776, 0.0307499, 0.0304057", \
                  "0.0319657, 0.0319827, 0.0319946, 0.031973, 0.0317873");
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
