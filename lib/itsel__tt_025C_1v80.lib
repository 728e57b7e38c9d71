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

  cell ("ha_2") {
    area : 29.2468;
    cell_leakage_power : 1.35287;
    leakage_power () {
      when : "!A&!B";
      value : 1.334;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.42791;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.22159;
    }
    leakage_power () {
      when : "A&B";
      value : 1.42798;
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
      capacitance : 0.00591456;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00559489;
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
          values ("0.201753, 0.206043, 0.216873, 0.24507, 0.325381", \
                  "0.2051, 0.209397, 0.220234, 0.248441, 0.328754", \
                  "0.217347, 0.221715, 0.232556, 0.26074, 0.341016", \
                  "0.260679, 0.264885, 0.275771, 0.303989, 0.384207", \
                  "0.379874, 0.383889, 0.394262, 0.421593, 0.501307");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0244768, 0.0288853, 0.0416017, 0.0794131, 0.196511", \
                  "0.0245321, 0.0289883, 0.0416623, 0.0794382, 0.196521", \
                  "0.0253394, 0.0296781, 0.0419491, 0.0796249, 0.19655", \
                  "0.0260443, 0.0302226, 0.0421997, 0.0795518, 0.196526", \
                  "0.0274151, 0.0308393, 0.0430853, 0.0802557, 0.196812");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.198385, 0.204292, 0.218705, 0.249868, 0.313185", \
                  "0.201256, 0.207144, 0.221549, 0.252714, 0.316027", \
                  "0.211486, 0.217327, 0.231754, 0.262945, 0.326255", \
                  "0.243974, 0.249932, 0.264246, 0.295345, 0.35862", \
                  "0.338536, 0.344609, 0.359768, 0.392078, 0.456761");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0333331, 0.0369846, 0.0464318, 0.0692335, 0.126349", \
                  "0.0333715, 0.0370446, 0.0464737, 0.0692761, 0.126368", \
                  "0.0339147, 0.0374866, 0.0468386, 0.0695653, 0.126504", \
                  "0.0342029, 0.0374526, 0.046979, 0.0695696, 0.126725", \
                  "0.0375756, 0.0416626, 0.0510733, 0.0733977, 0.129279");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.20522, 0.209797, 0.221264, 0.249925, 0.330405", \
                  "0.208482, 0.213061, 0.224534, 0.253204, 0.333688", \
                  "0.220186, 0.224769, 0.236241, 0.264919, 0.345326", \
                  "0.262684, 0.267265, 0.278776, 0.307404, 0.387792", \
                  "0.375635, 0.38012, 0.39098, 0.418586, 0.498457");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0256827, 0.030193, 0.0431223, 0.0810796, 0.197527", \
                  "0.0257954, 0.0302596, 0.0431628, 0.0810985, 0.197537", \
                  "0.0270359, 0.0313369, 0.0438318, 0.0812531, 0.197577", \
                  "0.0270302, 0.0318501, 0.0439019, 0.0814813, 0.197625", \
                  "0.0279504, 0.0323859, 0.0445515, 0.0819167, 0.197928");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.189206, 0.195089, 0.209431, 0.240445, 0.303525", \
                  "0.190398, 0.19627, 0.210615, 0.241649, 0.304737", \
                  "0.198642, 0.204568, 0.218868, 0.249899, 0.313026", \
                  "0.234941, 0.240846, 0.255158, 0.286157, 0.349246", \
                  "0.350112, 0.356325, 0.371416, 0.403662, 0.468217");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.033331, 0.0369795, 0.0464309, 0.0692307, 0.126349", \
                  "0.0333634, 0.0370408, 0.0464702, 0.069265, 0.126366", \
                  "0.03388, 0.0375059, 0.0470297, 0.0696097, 0.126613", \
                  "0.0342812, 0.0374547, 0.0469731, 0.069605, 0.126752", \
                  "0.0388345, 0.0428246, 0.0519654, 0.0740969, 0.129419");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0265507, 0.0265949, 0.0267428, 0.0270871, 0.0275052", \
                  "0.0264955, 0.0265313, 0.0266717, 0.0270146, 0.0274326", \
                  "0.0264548, 0.0264363, 0.0265691, 0.0268807, 0.0272993", \
                  "0.026394, 0.0263881, 0.0264835, 0.0267607, 0.0271877", \
                  "0.0271801, 0.0271242, 0.0270595, 0.0272334, 0.0276112");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0292467, 0.0293472, 0.0296419, 0.030179, 0.0309008", \
                  "0.0293833, 0.0293978, 0.0295486, 0.0300043, 0.0306965", \
                  "0.0295579, 0.0294368, 0.0294571, 0.0297644, 0.0304558", \
                  "0.0294896, 0.0294156, 0.0293066, 0.0295777, 0.0302134", \
                  "0.0302089, 0.0300052, 0.0297735, 0.0298037, 0.0302691");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0258369, 0.0258965, 0.0260925, 0.0265349, 0.0270581", \
                  "0.0257619, 0.0258132, 0.0260051, 0.0264438, 0.0269694", \
                  "0.0256236, 0.0255758, 0.025762, 0.0261997, 0.02673", \
                  "0.0254075, 0.0254758, 0.0255348, 0.0259211, 0.0264676", \
                  "0.026155, 0.0260702, 0.0260099, 0.0261961, 0.0266775");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.028981, 0.029052, 0.0292963, 0.0297861, 0.0304555", \
                  "0.0290331, 0.0290214, 0.0291394, 0.0295681, 0.030228", \
                  "0.0290006, 0.0288867, 0.0289293, 0.0292364, 0.0298871", \
                  "0.0291789, 0.0289238, 0.0288994, 0.0291442, 0.0296954", \
                  "0.0306256, 0.0304009, 0.0301513, 0.0301322, 0.0305256");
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
          values ("0.0895715, 0.0947713, 0.10799, 0.140377, 0.224837", \
                  "0.0933387, 0.0985399, 0.111761, 0.144157, 0.228644", \
                  "0.10377, 0.108962, 0.12221, 0.154552, 0.239084", \
                  "0.134225, 0.139511, 0.152933, 0.185478, 0.27022", \
                  "0.19163, 0.198061, 0.213454, 0.248601, 0.334984");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0262354, 0.0309531, 0.0443836, 0.083965, 0.204021", \
                  "0.0263622, 0.031049, 0.0444346, 0.0839767, 0.204031", \
                  "0.0274873, 0.0320177, 0.0447482, 0.0842175, 0.20408", \
                  "0.0281235, 0.0330619, 0.0457911, 0.0846929, 0.204093", \
                  "0.0358361, 0.040508, 0.0533251, 0.0902469, 0.206674");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.121203, 0.126186, 0.138363, 0.165124, 0.223405", \
                  "0.12454, 0.12953, 0.14171, 0.168491, 0.226786", \
                  "0.136713, 0.141626, 0.153899, 0.180688, 0.239005", \
                  "0.180126, 0.185022, 0.197244, 0.223996, 0.282403", \
                  "0.289924, 0.295936, 0.310549, 0.341283, 0.40372");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0251562, 0.0285226, 0.0372375, 0.0593016, 0.117185", \
                  "0.0252209, 0.0285664, 0.0372731, 0.0593287, 0.117204", \
                  "0.0261591, 0.0292422, 0.037779, 0.0598077, 0.117349", \
                  "0.0267305, 0.0289965, 0.0382263, 0.0601193, 0.117499", \
                  "0.0354801, 0.0393899, 0.0481154, 0.0691593, 0.123601");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0852993, 0.0904979, 0.103717, 0.136171, 0.220962", \
                  "0.0887417, 0.0939415, 0.107165, 0.139631, 0.22445", \
                  "0.10024, 0.105494, 0.11869, 0.151154, 0.235974", \
                  "0.137112, 0.142437, 0.155838, 0.188373, 0.273286", \
                  "0.197901, 0.204545, 0.220639, 0.256055, 0.342502");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0262341, 0.0309561, 0.0443756, 0.0839357, 0.203997", \
                  "0.0263212, 0.0310242, 0.0444291, 0.0839502, 0.203997", \
                  "0.0270447, 0.0316228, 0.0449792, 0.0841367, 0.203997", \
                  "0.0291594, 0.0334387, 0.0460031, 0.0848113, 0.20415", \
                  "0.039232, 0.0440992, 0.0559503, 0.0917532, 0.207387");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.113628, 0.118547, 0.130641, 0.157258, 0.215208", \
                  "0.116867, 0.121791, 0.133888, 0.16052, 0.218479", \
                  "0.128393, 0.133239, 0.145396, 0.17202, 0.229988", \
                  "0.171031, 0.175879, 0.187958, 0.214481, 0.272571", \
                  "0.272746, 0.27897, 0.29363, 0.324895, 0.38813");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0240684, 0.0274163, 0.0360798, 0.0579901, 0.116744", \
                  "0.0241648, 0.0274689, 0.036117, 0.0580209, 0.116764", \
                  "0.0251253, 0.0279855, 0.0365409, 0.0585372, 0.116913", \
                  "0.0254358, 0.0283413, 0.0370085, 0.0589554, 0.117151", \
                  "0.0355287, 0.0390033, 0.0482131, 0.0694813, 0.125057");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.016075, 0.0161271, 0.0162838, 0.0165447, 0.0166353", \
                  "0.0159903, 0.0160445, 0.0161979, 0.0164688, 0.0165686", \
                  "0.0160442, 0.0160467, 0.0160455, 0.0163969, 0.0164766", \
                  "0.0156866, 0.0157345, 0.0157871, 0.0161251, 0.0162806", \
                  "0.0158381, 0.0158668, 0.0159473, 0.0161178, 0.0163107");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0265507, 0.0265949, 0.0267428, 0.0270871, 0.0275052", \
                  "0.0264955, 0.0265313, 0.0266717, 0.0270146, 0.0274326", \
                  "0.0264548, 0.0264363, 0.0265691, 0.0268807, 0.0272993", \
                  "0.026394, 0.0263881, 0.0264835, 0.0267607, 0.0271877", \
                  "0.0271801, 0.0271242, 0.0270595, 0.0272334, 0.0276112");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0166825, 0.0167349, 0.0168954, 0.0171825, 0.0173782", \
                  "0.0166331, 0.0166762, 0.0168341, 0.0171535, 0.0173458", \
                  "0.0165492, 0.0166498, 0.0166519, 0.0169532, 0.0172376", \
                  "0.0163256, 0.0164563, 0.0164433, 0.0167674, 0.0169435", \
                  "0.016806, 0.0168367, 0.0168378, 0.0169772, 0.01715");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0258369, 0.0258965, 0.0260925, 0.0265349, 0.0270581", \
                  "0.0257619, 0.0258132, 0.0260051, 0.0264438, 0.0269694", \
                  "0.0256236, 0.0255758, 0.025762, 0.0261997, 0.02673", \
                  "0.0254075, 0.0254758, 0.0255348, 0.0259211, 0.0264676", \
                  "0.026155, 0.0260702, 0.0260099, 0.0261961, 0.0266775");
        }
      }
    }
  }

  cell ("mux2i_tg_2") {
    area : 23.9292;
    cell_leakage_power : 1.33604;
    leakage_power () {
      when : "!A&!B&!S";
      value : 0.00212475;
    }
    leakage_power () {
      when : "!A&!B&S";
      value : 0.66817;
    }
    leakage_power () {
      when : "!A&B&!S";
      value : 1.33559;
    }
    leakage_power () {
      when : "!A&B&S";
      value : 2.00163;
    }
    leakage_power () {
      when : "A&!B&!S";
      value : 1.33558;
    }
    leakage_power () {
      when : "A&!B&S";
      value : 2.00164;
    }
    leakage_power () {
      when : "A&B&!S";
      value : 1.33877;
    }
    leakage_power () {
      when : "A&B&S";
      value : 2.00481;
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
                  "0.103184, 0.110255, 0.129114, 0.175089, 0.273169");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.022809, 0.0258944, 0.0357209, 0.0670474, 0.16174", \
                  "0.0229951, 0.0260585, 0.0357892, 0.0670629, 0.161747", \
                  "0.0264684, 0.0289799, 0.0369765, 0.0673913, 0.161765", \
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
                  "0.0738556, 0.077745, 0.0886487, 0.11548, 0.180459", \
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
          values ("0.030459, 0.0304795, 0.0305104, 0.0305194, 0.0302018", \
                  "0.0299803, 0.0300254, 0.0301139, 0.0302062, 0.0299995", \
                  "0.029428, 0.0294806, 0.0296073, 0.0298301, 0.0298981", \
                  "0.029851, 0.0298318, 0.0298357, 0.0299196, 0.0301089", \
                  "0.0331744, 0.0330792, 0.0328431, 0.0324037, 0.0319305");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00524025, 0.00524453, 0.00524954, 0.00525325, 0.00525486", \
                  "0.0049283, 0.00494911, 0.00497271, 0.00499181, 0.00500381", \
                  "0.00437192, 0.00445815, 0.00457705, 0.00470252, 0.00478885", \
                  "0.00417647, 0.00419484, 0.00424698, 0.00446173, 0.00471078", \
                  "0.00562229, 0.0055479, 0.00541801, 0.00529584, 0.00538516");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0251589, 0.0251796, 0.0252122, 0.0252174, 0.0248661", \
                  "0.0246908, 0.0247353, 0.0248229, 0.0249122, 0.0246759", \
                  "0.0242014, 0.024241, 0.0243591, 0.0245553, 0.0245949", \
                  "0.0246305, 0.0246152, 0.0246144, 0.0246771, 0.0248454", \
                  "0.0279706, 0.0278713, 0.0276324, 0.0271849, 0.0266984");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0105434, 0.0105468, 0.0105513, 0.0105555, 0.0105599", \
                  "0.0102426, 0.0102552, 0.0102759, 0.0102994, 0.0103107", \
                  "0.0098174, 0.00980324, 0.00986293, 0.00998743, 0.010079", \
                  "0.00946318, 0.00950292, 0.00958468, 0.00979673, 0.0100358", \
                  "0.0109568, 0.0108798, 0.0107495, 0.0106241, 0.0107099");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0160455, 0.0157876, 0.0151638, 0.0333701, 0.0331883", \
                  "0.0157507, 0.0154947, 0.0148865, 0.0325289, 0.0326166", \
                  "0.0153642, 0.0151406, 0.0146079, 0.031474, 0.0320107", \
                  "0.0157118, 0.0155808, 0.0152139, 0.0317349, 0.0322167", \
                  "0.0193105, 0.0384305, 0.0380074, 0.0373191, 0.0366216");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0395168, 0.0393103, 0.0388019, 0.0378965, 0.0369542", \
                  "0.038889, 0.0386875, 0.0381961, 0.0373176, 0.0363903", \
                  "0.0386805, 0.038495, 0.0380113, 0.0371064, 0.036097", \
                  "0.0404777, 0.0402936, 0.0398568, 0.0389634, 0.0376599", \
                  "0.0468237, 0.0466805, 0.0462791, 0.0453177, 0.0435553");
        }
      }
    }
  }

  cell ("mux2i_ts_2") {
    area : 23.9292;
    cell_leakage_power : 0.636352;
    leakage_power () {
      when : "!A&!B&!S";
      value : 0.00131257;
    }
    leakage_power () {
      when : "!A&!B&S";
      value : 0.667357;
    }
    leakage_power () {
      when : "!A&B&!S";
      value : 0.934834;
    }
    leakage_power () {
      when : "!A&B&S";
      value : 0.667996;
    }
    leakage_power () {
      when : "A&!B&!S";
      value : 0.00195134;
    }
    leakage_power () {
      when : "A&!B&S";
      value : 1.60088;
    }
    leakage_power () {
      when : "A&B&!S";
      value : 0.275222;
    }
    leakage_power () {
      when : "A&B&S";
      value : 0.941266;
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
      capacitance : 0.00470144;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00459694;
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
          values ("0.06968, 0.0762135, 0.0953787, 0.15154, 0.314773", \
                  "0.0729758, 0.0795751, 0.0989039, 0.155288, 0.318667", \
                  "0.083874, 0.0905169, 0.10998, 0.166693, 0.330484", \
                  "0.115962, 0.123596, 0.144411, 0.201234, 0.365368", \
                  "0.178378, 0.189734, 0.220539, 0.296616, 0.473189");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0574123, 0.0662323, 0.0926504, 0.171874, 0.404705", \
                  "0.0574369, 0.066259, 0.0927006, 0.1719, 0.404715", \
                  "0.0577476, 0.0665451, 0.0928401, 0.171922, 0.404752", \
                  "0.0684346, 0.076059, 0.0994454, 0.173607, 0.404771", \
                  "0.112507, 0.121811, 0.147117, 0.216288, 0.419956");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0340526, 0.0372327, 0.0463214, 0.0720912, 0.145434", \
                  "0.0375792, 0.0407872, 0.0499154, 0.0757238, 0.149067", \
                  "0.0475719, 0.0506964, 0.0598932, 0.085907, 0.159389", \
                  "0.0697657, 0.0743877, 0.0864785, 0.1167, 0.191713", \
                  "0.0976756, 0.105521, 0.126724, 0.176606, 0.2799");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0255333, 0.0291471, 0.0400401, 0.0729679, 0.170736", \
                  "0.0255742, 0.0291777, 0.0400458, 0.0729845, 0.170727", \
                  "0.0268749, 0.0304691, 0.0405501, 0.0731839, 0.170825", \
                  "0.0394585, 0.0423439, 0.05234, 0.0807532, 0.172133", \
                  "0.0737686, 0.0788506, 0.0929379, 0.127563, 0.211984");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0701648, 0.0768368, 0.0963798, 0.153487, 0.319142", \
                  "0.0733177, 0.0800519, 0.0997481, 0.157071, 0.322863", \
                  "0.0844082, 0.0911438, 0.110931, 0.168538, 0.334725", \
                  "0.116917, 0.124604, 0.145702, 0.203339, 0.36982", \
                  "0.179826, 0.191337, 0.222467, 0.299323, 0.477872");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0593359, 0.0681594, 0.0946983, 0.174647, 0.410366", \
                  "0.0593339, 0.068176, 0.0947361, 0.174665, 0.410368", \
                  "0.0596586, 0.068288, 0.0947469, 0.174743, 0.410404", \
                  "0.0703545, 0.0779208, 0.101214, 0.176274, 0.410408", \
                  "0.114685, 0.12368, 0.149233, 0.218644, 0.425253");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0358485, 0.03905, 0.0481503, 0.0736726, 0.145677", \
                  "0.0392934, 0.0425091, 0.0516523, 0.0772013, 0.149202", \
                  "0.0487118, 0.0519014, 0.0611606, 0.0869295, 0.159059", \
                  "0.0703013, 0.0747427, 0.0867257, 0.116647, 0.190541", \
                  "0.0980684, 0.105735, 0.126576, 0.175651, 0.27752");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0265418, 0.0301556, 0.0409297, 0.0731923, 0.168805", \
                  "0.0265571, 0.0301502, 0.0409723, 0.0732118, 0.168801", \
                  "0.0274375, 0.031299, 0.0414792, 0.0734286, 0.168901", \
                  "0.0392505, 0.0422409, 0.0522887, 0.0806667, 0.170307", \
                  "0.0729334, 0.0780418, 0.0921725, 0.126484, 0.209913");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0780099, 0.0841724, 0.102259, 0.156106, 0.316652", \
                  "0.0815026, 0.0877119, 0.105918, 0.159867, 0.320318", \
                  "0.0906648, 0.0971101, 0.115843, 0.170741, 0.331706", \
                  "0.110068, 0.116744, 0.135799, 0.192126, 0.354619", \
                  "0.134225, 0.140971, 0.168582, 0.249805, 0.443764");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0572761, 0.0661275, 0.0925968, 0.171878, 0.404715", \
                  "0.0573062, 0.0661531, 0.0926477, 0.171903, 0.404722", \
                  "0.057311, 0.0663394, 0.0928137, 0.171995, 0.404761", \
                  "0.0529707, 0.0625531, 0.0893857, 0.170237, 0.404778", \
                  "0.0501045, 0.0581088, 0.15196, 0.232842, 0.452955");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0643801, 0.0675907, 0.0765742, 0.101448, 0.172074", \
                  "0.0672085, 0.0704511, 0.0794646, 0.104388, 0.175045", \
                  "0.079973, 0.0830571, 0.0922544, 0.117305, 0.187943", \
                  "0.116777, 0.120574, 0.13036, 0.156101, 0.226725", \
                  "0.178247, 0.182715, 0.194599, 0.223117, 0.295504");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0317054, 0.035211, 0.045389, 0.075751, 0.169246", \
                  "0.0317939, 0.0353059, 0.0454227, 0.075755, 0.169242", \
                  "0.032564, 0.0361135, 0.0459066, 0.0758968, 0.169274", \
                  "0.0319472, 0.0349162, 0.0463052, 0.0764459, 0.169571", \
                  "0.0349609, 0.0386332, 0.0482367, 0.0777961, 0.168767");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.026267, 0.026294, 0.0263431, 0.0264058, 0.0259748", \
                  "0.0259975, 0.0260453, 0.0261594, 0.0262675, 0.0259804", \
                  "0.0255889, 0.025654, 0.0257794, 0.0260043, 0.0260293", \
                  "0.0254025, 0.0254292, 0.0255065, 0.0256944, 0.0259958", \
                  "0.0262441, 0.0262019, 0.0261248, 0.0260226, 0.0260197");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00361823, 0.00363025, 0.00365792, 0.0037116, 0.0038107", \
                  "0.00334519, 0.00336542, 0.00341886, 0.00349309, 0.0036053", \
                  "0.00288435, 0.00293696, 0.00305073, 0.00319099, 0.0033486", \
                  "0.00244667, 0.00250231, 0.00262083, 0.00286967, 0.0031549", \
                  "0.00286763, 0.00282837, 0.00280924, 0.00283256, 0.00304505");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0218352, 0.0218595, 0.0218999, 0.0219279, 0.021419", \
                  "0.0215546, 0.0216024, 0.0216927, 0.0217937, 0.0214303", \
                  "0.0211631, 0.0212116, 0.0213279, 0.0215199, 0.0214774", \
                  "0.0209595, 0.0209783, 0.0210564, 0.0212361, 0.0214869", \
                  "0.0217685, 0.0217267, 0.0216456, 0.0215379, 0.021525");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00842781, 0.00844044, 0.00846917, 0.00852569, 0.00862791", \
                  "0.00815825, 0.00815211, 0.00821295, 0.00829809, 0.00839669", \
                  "0.00769553, 0.00777749, 0.00784265, 0.00798621, 0.00815263", \
                  "0.00727799, 0.00732507, 0.00746971, 0.00771286, 0.00800538", \
                  "0.00767542, 0.00763985, 0.00762655, 0.00764866, 0.00785038");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0163268, 0.0162528, 0.0160029, 0.015411, 0.0142636", \
                  "0.0159244, 0.0158623, 0.0156491, 0.0151017, 0.0140168", \
                  "0.0146553, 0.0146271, 0.014573, 0.0142958, 0.0135449", \
                  "0.0134879, 0.0135238, 0.0135949, 0.0136968, 0.0135408", \
                  "0.0148398, 0.0148794, 0.0382157, 0.0366048, 0.0358952");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0373893, 0.037209, 0.0367639, 0.0359892, 0.0352459", \
                  "0.0367707, 0.0365996, 0.0361756, 0.035437, 0.0347094", \
                  "0.03639, 0.0362461, 0.0358211, 0.0350597, 0.0342456", \
                  "0.0371668, 0.0370488, 0.0367585, 0.0361241, 0.0352578", \
                  "0.0412204, 0.0411699, 0.0410265, 0.0405807, 0.0396952");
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
