library ("itsel__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VDD", 1.8);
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

  cell ("mux2i_tg_2") {
    area : 23.9292;
    cell_leakage_power : 1.35869;
    leakage_power () {
      when : "!A&!B&!S";
      value : 0.0247823;
    }
    leakage_power () {
      when : "!A&!B&S";
      value : 0.690827;
    }
    leakage_power () {
      when : "!A&B&!S";
      value : 1.35825;
    }
    leakage_power () {
      when : "!A&B&S";
      value : 2.02428;
    }
    leakage_power () {
      when : "A&!B&!S";
      value : 1.35824;
    }
    leakage_power () {
      when : "A&!B&S";
      value : 2.02429;
    }
    leakage_power () {
      when : "A&B&!S";
      value : 1.36142;
    }
    leakage_power () {
      when : "A&B&S";
      value : 2.02747;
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
      capacitance : 0.00498753;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00485488;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.0100511;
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
          values ("0.0525109, 0.0571566, 0.0705219, 0.108807, 0.219635", \
                  "0.0557619, 0.0604568, 0.0739079, 0.112312, 0.223226", \
                  "0.0679422, 0.0727256, 0.0862554, 0.124738, 0.235795", \
                  "0.104969, 0.111311, 0.127078, 0.166957, 0.27799", \
                  "0.16767, 0.177424, 0.203358, 0.265828, 0.402192");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0614482, 0.0688005, 0.0911567, 0.159884, 0.366174", \
                  "0.061454, 0.0688051, 0.0911684, 0.159881, 0.366169", \
                  "0.0629154, 0.0698199, 0.0914819, 0.159854, 0.366155", \
                  "0.0872988, 0.0929241, 0.110516, 0.169732, 0.36675", \
                  "0.147554, 0.155524, 0.177936, 0.239003, 0.41091");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0326335, 0.0352784, 0.0428971, 0.0649315, 0.12892", \
                  "0.0363479, 0.0389974, 0.0466263, 0.0686851, 0.132696", \
                  "0.0483865, 0.05103, 0.0586891, 0.0806693, 0.144668", \
                  "0.0735604, 0.0774586, 0.0885128, 0.11578, 0.182334", \
                  "0.103184, 0.110254, 0.129114, 0.175089, 0.273169");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.022809, 0.0258944, 0.0357209, 0.0670474, 0.16174", \
                  "0.0229951, 0.0260585, 0.0357892, 0.0670629, 0.161747", \
                  "0.0264685, 0.0289799, 0.0369765, 0.0673913, 0.161765", \
                  "0.0456079, 0.0485062, 0.0552405, 0.0790383, 0.164354", \
                  "0.0914599, 0.0953311, 0.106295, 0.135533, 0.212735");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0509665, 0.0558911, 0.0698899, 0.109286, 0.222172", \
                  "0.0541234, 0.0590803, 0.0731648, 0.112674, 0.225647", \
                  "0.0665437, 0.071473, 0.0855027, 0.125051, 0.238139", \
                  "0.10444, 0.110828, 0.127062, 0.167533, 0.28036", \
                  "0.168115, 0.178108, 0.204555, 0.267987, 0.405616");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0627122, 0.0700249, 0.0923968, 0.16163, 0.370473", \
                  "0.0627203, 0.070018, 0.0923861, 0.161631, 0.370476", \
                  "0.0640119, 0.070857, 0.0927219, 0.161591, 0.370476", \
                  "0.0885868, 0.0941245, 0.111785, 0.17129, 0.370884", \
                  "0.149507, 0.157257, 0.179821, 0.241174, 0.414881");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.033296, 0.0359638, 0.0436037, 0.0653127, 0.12732", \
                  "0.0369447, 0.0396177, 0.0472689, 0.0689987, 0.131023", \
                  "0.0488139, 0.0515059, 0.0591941, 0.0809224, 0.142966", \
                  "0.0738556, 0.077745, 0.0886486, 0.11548, 0.180459", \
                  "0.103422, 0.110399, 0.128935, 0.174006, 0.270393");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0237954, 0.0269057, 0.0366982, 0.0673275, 0.159273", \
                  "0.0239484, 0.0270919, 0.0367802, 0.0673508, 0.159276", \
                  "0.0272282, 0.0300566, 0.0378962, 0.0677421, 0.159349", \
                  "0.0457932, 0.0488086, 0.0556436, 0.0791989, 0.162092", \
                  "0.0910687, 0.0949318, 0.105754, 0.13475, 0.210554");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0446904, 0.0479655, 0.0583625, 0.099509, 0.213119", \
                  "0.0482009, 0.0515233, 0.0620526, 0.102025, 0.216019", \
                  "0.0591811, 0.0625509, 0.0733155, 0.112706, 0.227457", \
                  "0.0904079, 0.0947254, 0.107207, 0.151029, 0.262783", \
                  "0.122059, 0.128138, 0.165517, 0.237414, 0.35482");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0584175, 0.0657011, 0.0881015, 0.149856, 0.366204", \
                  "0.0582285, 0.0654089, 0.0878576, 0.149806, 0.366226", \
                  "0.0552883, 0.0623945, 0.0849447, 0.149414, 0.365985", \
                  "0.0510324, 0.0584508, 0.0821477, 0.155985, 0.365212", \
                  "0.0530473, 0.111006, 0.149285, 0.222102, 0.400543");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0531599, 0.0555113, 0.0621756, 0.0813096, 0.13881", \
                  "0.0559926, 0.0583804, 0.0651516, 0.0844321, 0.142045", \
                  "0.0684973, 0.0711165, 0.0780327, 0.097553, 0.155114", \
                  "0.107687, 0.110921, 0.118685, 0.139143, 0.196376", \
                  "0.170494, 0.174672, 0.185683, 0.211418, 0.275631");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.043366, 0.0455102, 0.0524083, 0.0754757, 0.160979", \
                  "0.0421066, 0.04455, 0.0516339, 0.0752062, 0.160933", \
                  "0.0402783, 0.042387, 0.0504343, 0.0749535, 0.160887", \
                  "0.0373708, 0.0409249, 0.0484568, 0.0755583, 0.161269", \
                  "0.042916, 0.0468028, 0.0563945, 0.0836621, 0.168907");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.030459, 0.0304797, 0.0305104, 0.0305194, 0.0302018", \
                  "0.0299803, 0.0300254, 0.0301138, 0.0302062, 0.0299995", \
                  "0.029428, 0.0294807, 0.0296073, 0.0298301, 0.0298982", \
                  "0.029851, 0.0298318, 0.0298357, 0.0299197, 0.0301089", \
                  "0.0331745, 0.0330792, 0.032843, 0.0324038, 0.0319304");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00524024, 0.00524454, 0.00524955, 0.00525325, 0.00525486", \
                  "0.0049283, 0.00494911, 0.00497272, 0.00499181, 0.00500383", \
                  "0.00437192, 0.00445815, 0.00457705, 0.00470251, 0.00478884", \
                  "0.00417646, 0.00419483, 0.00424698, 0.00446173, 0.00471078", \
                  "0.00562229, 0.00554788, 0.00541802, 0.00529583, 0.00538516");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0251589, 0.0251798, 0.0252122, 0.0252173, 0.0248661", \
                  "0.0246908, 0.0247353, 0.0248229, 0.0249122, 0.0246759", \
                  "0.0242013, 0.024241, 0.0243591, 0.0245553, 0.0245951", \
                  "0.0246305, 0.0246154, 0.0246144, 0.0246772, 0.0248454", \
                  "0.0279706, 0.0278713, 0.0276323, 0.027185, 0.0266983");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0105434, 0.0105468, 0.0105513, 0.0105555, 0.0105599", \
                  "0.0102426, 0.0102552, 0.0102759, 0.0102994, 0.0103107", \
                  "0.0098174, 0.00980323, 0.00986293, 0.00998744, 0.010079", \
                  "0.00946317, 0.00950291, 0.00958468, 0.00979673, 0.0100358", \
                  "0.0109568, 0.0108798, 0.0107495, 0.0106241, 0.0107099");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0160455, 0.0157876, 0.0151639, 0.0333701, 0.0331882", \
                  "0.0157507, 0.0154947, 0.0148864, 0.0325288, 0.0326165", \
                  "0.0153642, 0.0151405, 0.0146081, 0.031474, 0.0320106", \
                  "0.0157118, 0.0155808, 0.0152139, 0.0317349, 0.0322166", \
                  "0.0193106, 0.0384304, 0.0380074, 0.037319, 0.0366215");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0395168, 0.0393103, 0.0388019, 0.0378965, 0.0369542", \
                  "0.038889, 0.0386875, 0.0381961, 0.0373176, 0.0363902", \
                  "0.0386804, 0.038495, 0.0380113, 0.0371064, 0.0360972", \
                  "0.0404777, 0.0402936, 0.0398568, 0.0389634, 0.0376598", \
                  "0.0468238, 0.0466804, 0.0462792, 0.0453178, 0.0435554");
        }
      }
    }
  }

  cell ("mux2i_ts_2") {
    area : 23.9292;
    cell_leakage_power : 0.65112;
    leakage_power () {
      when : "!A&!B&!S";
      value : 0.0162947;
    }
    leakage_power () {
      when : "!A&!B&S";
      value : 0.682339;
    }
    leakage_power () {
      when : "!A&B&!S";
      value : 0.94921;
    }
    leakage_power () {
      when : "!A&B&S";
      value : 0.682848;
    }
    leakage_power () {
      when : "A&!B&!S";
      value : 0.0168035;
    }
    leakage_power () {
      when : "A&!B&S";
      value : 1.61525;
    }
    leakage_power () {
      when : "A&B&!S";
      value : 0.290084;
    }
    leakage_power () {
      when : "A&B&S";
      value : 0.956127;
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
      capacitance : 0.00469545;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00459103;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.0100152;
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
          values ("0.06968, 0.0762131, 0.0953784, 0.15154, 0.314771", \
                  "0.0729753, 0.0795747, 0.0989041, 0.155288, 0.318667", \
                  "0.0838738, 0.0905168, 0.10998, 0.166693, 0.330484", \
                  "0.115963, 0.123596, 0.144411, 0.201233, 0.365368", \
                  "0.178378, 0.189734, 0.220539, 0.296616, 0.473189");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.057412, 0.0662321, 0.0926405, 0.171874, 0.404704", \
                  "0.0574367, 0.0662588, 0.0927006, 0.1719, 0.404714", \
                  "0.0577472, 0.0665449, 0.0928399, 0.171922, 0.404752", \
                  "0.0684329, 0.076059, 0.0994454, 0.173607, 0.404771", \
                  "0.112507, 0.121811, 0.147117, 0.216288, 0.419956");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0338488, 0.0370287, 0.0461186, 0.0718887, 0.145229", \
                  "0.0373654, 0.0405715, 0.0497055, 0.0755124, 0.148856", \
                  "0.0473216, 0.0504623, 0.0596502, 0.0856649, 0.159149", \
                  "0.0693946, 0.0740878, 0.0861923, 0.116451, 0.191483", \
                  "0.0971402, 0.105038, 0.126285, 0.176259, 0.279652");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0255309, 0.0291455, 0.0400381, 0.0729676, 0.170734", \
                  "0.0255679, 0.0291705, 0.040054, 0.0729796, 0.170729", \
                  "0.0269661, 0.03049, 0.0405394, 0.0731778, 0.170826", \
                  "0.0396633, 0.0425162, 0.0525299, 0.0808559, 0.172159", \
                  "0.0741313, 0.0791394, 0.0932695, 0.127813, 0.212134");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0701651, 0.0768371, 0.0963799, 0.153487, 0.31914", \
                  "0.0733179, 0.080052, 0.0997483, 0.157071, 0.322864", \
                  "0.0844084, 0.091144, 0.110931, 0.168538, 0.334725", \
                  "0.116917, 0.124604, 0.145702, 0.203339, 0.36982", \
                  "0.179826, 0.191337, 0.222467, 0.299323, 0.477872");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0593359, 0.0681594, 0.0946983, 0.174647, 0.41036", \
                  "0.0593339, 0.068176, 0.0947361, 0.174665, 0.410368", \
                  "0.0596586, 0.0682879, 0.0947469, 0.174743, 0.410404", \
                  "0.0703545, 0.0779207, 0.101214, 0.176274, 0.410408", \
                  "0.114685, 0.12368, 0.149233, 0.218644, 0.425253");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0356134, 0.0388152, 0.0479148, 0.0734353, 0.145437", \
                  "0.0390553, 0.0422663, 0.0514043, 0.0769562, 0.148958", \
                  "0.0484587, 0.0516293, 0.0608845, 0.0866559, 0.158793", \
                  "0.0699158, 0.0744378, 0.0864326, 0.116394, 0.190309", \
                  "0.0975202, 0.105243, 0.126134, 0.175306, 0.277266");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.026533, 0.0301416, 0.0409227, 0.0731868, 0.168803", \
                  "0.0265219, 0.0301535, 0.0409639, 0.0732098, 0.168799", \
                  "0.0275194, 0.0313378, 0.0414743, 0.0734255, 0.1689", \
                  "0.0394629, 0.0424032, 0.052478, 0.0807678, 0.170331", \
                  "0.0733464, 0.0783898, 0.0924985, 0.126726, 0.21008");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0780098, 0.0841724, 0.102259, 0.156106, 0.316652", \
                  "0.0815026, 0.0877119, 0.105918, 0.159867, 0.320318", \
                  "0.0906648, 0.0971101, 0.115843, 0.170741, 0.331706", \
                  "0.110068, 0.116744, 0.135799, 0.192126, 0.354619", \
                  "0.134225, 0.140971, 0.168588, 0.251018, 0.444469");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0572761, 0.0661275, 0.0925968, 0.171878, 0.404715", \
                  "0.0573062, 0.0661531, 0.0926477, 0.171903, 0.404722", \
                  "0.057311, 0.0663394, 0.0928137, 0.171995, 0.404761", \
                  "0.0529707, 0.0625531, 0.0893857, 0.170237, 0.404778", \
                  "0.0501044, 0.0581088, 0.15196, 0.233738, 0.452497");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0643828, 0.0675934, 0.0765769, 0.101451, 0.172077", \
                  "0.0672113, 0.0704538, 0.0794672, 0.10439, 0.175048", \
                  "0.0799753, 0.0830595, 0.0922568, 0.117308, 0.187945", \
                  "0.116779, 0.120576, 0.130362, 0.156103, 0.226727", \
                  "0.178248, 0.182716, 0.1946, 0.223118, 0.295505");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0317039, 0.0352096, 0.0453878, 0.0757505, 0.169246", \
                  "0.0317918, 0.0353043, 0.0454217, 0.0757545, 0.169242", \
                  "0.0325613, 0.0361127, 0.0459057, 0.0758965, 0.169274", \
                  "0.0319456, 0.0349146, 0.0463046, 0.0764453, 0.169571", \
                  "0.0349605, 0.0386328, 0.0482361, 0.0777956, 0.168767");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0262825, 0.0263097, 0.0263576, 0.0264058, 0.025989", \
                  "0.0260126, 0.0260606, 0.0261594, 0.0262825, 0.0259954", \
                  "0.0256041, 0.0256689, 0.0257944, 0.0260043, 0.0260292", \
                  "0.0254173, 0.0254292, 0.0255065, 0.025709, 0.0259957", \
                  "0.0262441, 0.026202, 0.026125, 0.0260226, 0.0260198");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00363171, 0.0036442, 0.00367239, 0.00372633, 0.00382404", \
                  "0.00335513, 0.00337818, 0.0034323, 0.00350862, 0.00360709", \
                  "0.00289481, 0.00294932, 0.00307026, 0.00321265, 0.00337135", \
                  "0.00246928, 0.0025238, 0.00263989, 0.00288462, 0.00316702", \
                  "0.00290703, 0.00286577, 0.00284323, 0.00286113, 0.00305334");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0218352, 0.0218596, 0.0219, 0.0219279, 0.0214241", \
                  "0.0215546, 0.0216024, 0.0216927, 0.0217937, 0.0214303", \
                  "0.0211632, 0.0212116, 0.0213279, 0.0215199, 0.0214773", \
                  "0.0209595, 0.0209783, 0.0210564, 0.0212361, 0.0214868", \
                  "0.0217685, 0.0217266, 0.0216456, 0.021538, 0.0215249");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00839347, 0.00840603, 0.00843483, 0.00849136, 0.00859051", \
                  "0.00812023, 0.00812145, 0.00817815, 0.00826764, 0.0083652", \
                  "0.00765267, 0.00773921, 0.0078131, 0.00795836, 0.00812007", \
                  "0.00725241, 0.00729661, 0.00743812, 0.00767204, 0.00796236", \
                  "0.00766579, 0.00762898, 0.0076058, 0.00762324, 0.0078191");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0163266, 0.0162526, 0.0160029, 0.015411, 0.0142636", \
                  "0.0159244, 0.0158623, 0.0156491, 0.0151017, 0.0140168", \
                  "0.0146553, 0.0146271, 0.014573, 0.0142958, 0.0135449", \
                  "0.0134879, 0.0135238, 0.0135947, 0.0136968, 0.0135408", \
                  "0.0148397, 0.0148792, 0.0382187, 0.0367629, 0.0360533");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0373904, 0.0372101, 0.036765, 0.0359904, 0.0352473", \
                  "0.036772, 0.0366009, 0.0361768, 0.0354382, 0.0347106", \
                  "0.0363911, 0.0362471, 0.0358222, 0.0350607, 0.0342468", \
                  "0.0371675, 0.0370495, 0.0367592, 0.036125, 0.0352588", \
                  "0.0412205, 0.04117, 0.0410269, 0.0405812, 0.039696");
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
