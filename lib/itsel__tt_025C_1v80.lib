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
          values ("0.0525109, 0.0571566, 0.0705215, 0.108794, 0.219431", \
                  "0.0557618, 0.0604568, 0.0739077, 0.112298, 0.223088", \
                  "0.0679422, 0.0727256, 0.0862554, 0.124732, 0.235665", \
                  "0.104969, 0.111329, 0.127078, 0.166956, 0.277944", \
                  "0.16767, 0.177437, 0.203358, 0.26583, 0.402189");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0614482, 0.0688005, 0.0911567, 0.159884, 0.366174", \
                  "0.061454, 0.0688051, 0.0911684, 0.159881, 0.36617", \
                  "0.0629154, 0.0698199, 0.0914819, 0.159854, 0.366154", \
                  "0.0872988, 0.0929177, 0.110516, 0.169732, 0.366753", \
                  "0.147554, 0.155521, 0.177936, 0.239001, 0.410912");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0326335, 0.0352784, 0.0428971, 0.0649315, 0.12892", \
                  "0.0363479, 0.0389974, 0.0466263, 0.0686851, 0.132696", \
                  "0.0483865, 0.05103, 0.0586891, 0.0806693, 0.144668", \
                  "0.0735506, 0.0774582, 0.088515, 0.115781, 0.182334", \
                  "0.103181, 0.11025, 0.12911, 0.17509, 0.273169");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0228126, 0.0258944, 0.0357209, 0.0670474, 0.16174", \
                  "0.0229999, 0.0260585, 0.0357892, 0.0670629, 0.161747", \
                  "0.0264827, 0.0289853, 0.0369823, 0.0673913, 0.161765", \
                  "0.0456103, 0.0485207, 0.055268, 0.0790442, 0.164352", \
                  "0.0914832, 0.0953554, 0.106323, 0.135551, 0.212741");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0509664, 0.0558909, 0.0698887, 0.109268, 0.222016", \
                  "0.0541234, 0.0590802, 0.073164, 0.112657, 0.225542", \
                  "0.0665437, 0.071473, 0.0855026, 0.125043, 0.238039", \
                  "0.10444, 0.110837, 0.127062, 0.167532, 0.280326", \
                  "0.168115, 0.178118, 0.204555, 0.26799, 0.405614");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.062713, 0.0700249, 0.0923968, 0.16163, 0.370473", \
                  "0.0627207, 0.070018, 0.0923861, 0.161631, 0.370477", \
                  "0.064014, 0.0708602, 0.0927219, 0.16159, 0.370477", \
                  "0.0885924, 0.0941224, 0.111786, 0.17129, 0.370885", \
                  "0.149507, 0.157257, 0.179821, 0.241177, 0.414882");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0332961, 0.0359638, 0.0436037, 0.0653128, 0.12732", \
                  "0.0369447, 0.0396177, 0.0472689, 0.0689987, 0.131023", \
                  "0.0488139, 0.0515059, 0.0591941, 0.0809225, 0.142966", \
                  "0.0738439, 0.077747, 0.0886513, 0.115479, 0.180459", \
                  "0.10342, 0.110393, 0.12893, 0.174007, 0.270392");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0237954, 0.0269057, 0.0366982, 0.0673372, 0.15929", \
                  "0.0239484, 0.0270919, 0.0367804, 0.0673605, 0.159294", \
                  "0.0272377, 0.0300628, 0.0379065, 0.0677537, 0.159367", \
                  "0.045792, 0.0488183, 0.0556733, 0.0792179, 0.162109", \
                  "0.0910852, 0.0949495, 0.105776, 0.134773, 0.210578");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0446904, 0.0479655, 0.0583625, 0.0995091, 0.213119", \
                  "0.0482009, 0.0515233, 0.0620526, 0.102025, 0.216019", \
                  "0.0591811, 0.0625509, 0.0733155, 0.112706, 0.227457", \
                  "0.0904128, 0.0947239, 0.107206, 0.151029, 0.262783", \
                  "0.122056, 0.12814, 0.165517, 0.237412, 0.35482");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0584175, 0.0657011, 0.0881015, 0.157757, 0.366204", \
                  "0.0582285, 0.0654089, 0.0878576, 0.157625, 0.366226", \
                  "0.0552883, 0.0623945, 0.0849447, 0.155367, 0.365985", \
                  "0.0564608, 0.0661483, 0.0911241, 0.155985, 0.365212", \
                  "0.0975811, 0.111019, 0.149285, 0.222099, 0.400543");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0531592, 0.0555105, 0.062174, 0.081308, 0.138817", \
                  "0.0559923, 0.0583798, 0.0651504, 0.0844298, 0.14205", \
                  "0.0684972, 0.0711163, 0.0780322, 0.0975517, 0.155114", \
                  "0.107687, 0.110936, 0.118685, 0.139143, 0.196375", \
                  "0.170494, 0.174675, 0.185683, 0.211417, 0.275631");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.043368, 0.0455126, 0.0524116, 0.0754772, 0.161587", \
                  "0.0421071, 0.0445513, 0.051636, 0.075208, 0.161586", \
                  "0.0402784, 0.0423872, 0.0504346, 0.0749548, 0.16163", \
                  "0.0373734, 0.0409201, 0.0540866, 0.0828082, 0.166308", \
                  "0.072806, 0.080444, 0.101106, 0.143479, 0.237191");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0304591, 0.0304797, 0.0305114, 0.0305342, 0.0304169", \
                  "0.0299657, 0.030011, 0.0301007, 0.0301993, 0.0301783", \
                  "0.0294204, 0.0294687, 0.0295924, 0.029828, 0.029963", \
                  "0.0298496, 0.0298341, 0.0298346, 0.0299225, 0.0301072", \
                  "0.0331705, 0.0330759, 0.0328419, 0.0324009, 0.0319333");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00524124, 0.00524544, 0.00525016, 0.00525347, 0.00525486", \
                  "0.00493018, 0.00494803, 0.00497161, 0.00499265, 0.00500394", \
                  "0.00445321, 0.00449859, 0.00459609, 0.0047148, 0.00480178", \
                  "0.00417614, 0.00419193, 0.00424586, 0.00446026, 0.00470931", \
                  "0.00562164, 0.00554751, 0.00541758, 0.00529547, 0.00538488");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.025159, 0.02518, 0.0252133, 0.0252342, 0.0251448", \
                  "0.0246774, 0.0247225, 0.0248111, 0.024908, 0.0249051", \
                  "0.0241942, 0.0242338, 0.0243454, 0.0245521, 0.0246986", \
                  "0.0246293, 0.0246181, 0.0246142, 0.0246745, 0.0248563", \
                  "0.0279674, 0.0278706, 0.0276285, 0.0271855, 0.0267033");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0105437, 0.0105471, 0.0105516, 0.0105556, 0.0105599", \
                  "0.0102409, 0.0102561, 0.010277, 0.0102981, 0.0103099", \
                  "0.00977883, 0.0098147, 0.00987842, 0.010004, 0.0100906", \
                  "0.00946129, 0.00950162, 0.00958329, 0.00979515, 0.0100335", \
                  "0.0109563, 0.0108792, 0.0107491, 0.0106236, 0.0107098");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0160459, 0.0157881, 0.0151651, 0.0333916, 0.0335279", \
                  "0.0157485, 0.0154969, 0.0148882, 0.0325294, 0.0328827", \
                  "0.0153804, 0.0151571, 0.0146211, 0.0314679, 0.0321501", \
                  "0.0157115, 0.0155795, 0.0152131, 0.0317269, 0.0322375", \
                  "0.0193099, 0.0384277, 0.0380091, 0.0373206, 0.036621");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0395167, 0.0393102, 0.0388019, 0.0378967, 0.0369537", \
                  "0.0388751, 0.0386741, 0.0381835, 0.0373057, 0.0363769", \
                  "0.0386934, 0.0385123, 0.0380001, 0.0371211, 0.036086", \
                  "0.0404781, 0.040298, 0.0398593, 0.038965, 0.0376629", \
                  "0.0468421, 0.0466984, 0.0462686, 0.0453096, 0.0435602");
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
      capacitance : 0.00471488;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.00461035;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("S") {
      direction : "input";
      capacitance : 0.0100151;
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
          values ("0.0718166, 0.0783305, 0.0974381, 0.153436, 0.316085", \
                  "0.0749734, 0.0815676, 0.10085, 0.157093, 0.320019", \
                  "0.0860446, 0.09263, 0.112066, 0.168662, 0.332035", \
                  "0.118192, 0.125668, 0.146298, 0.202993, 0.366897", \
                  "0.179537, 0.190921, 0.221743, 0.297794, 0.474245");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0574169, 0.0662363, 0.0926473, 0.171879, 0.404711", \
                  "0.0574195, 0.0662623, 0.092701, 0.171902, 0.404721", \
                  "0.0578039, 0.0664008, 0.0927302, 0.171961, 0.404756", \
                  "0.0676545, 0.0752865, 0.0987654, 0.173338, 0.404774", \
                  "0.111571, 0.120839, 0.146298, 0.215546, 0.41967");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0340526, 0.0372328, 0.0463214, 0.0720912, 0.145434", \
                  "0.0375792, 0.0407872, 0.0499154, 0.0757238, 0.149067", \
                  "0.0475719, 0.0506964, 0.0598933, 0.085907, 0.159389", \
                  "0.0697787, 0.0743794, 0.0864765, 0.116699, 0.191713", \
                  "0.0976868, 0.105525, 0.126729, 0.176609, 0.2799");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0255345, 0.0291476, 0.0400401, 0.0729679, 0.170736", \
                  "0.0255752, 0.029178, 0.0400458, 0.0729845, 0.170729", \
                  "0.0268762, 0.0304692, 0.0405501, 0.0731839, 0.170825", \
                  "0.0394461, 0.0423519, 0.0523203, 0.0807545, 0.172134", \
                  "0.0737798, 0.0788705, 0.0929326, 0.127564, 0.211991");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0723125, 0.0789652, 0.0984509, 0.155387, 0.320449", \
                  "0.0753257, 0.08205, 0.101704, 0.158879, 0.324216", \
                  "0.0865502, 0.0932661, 0.113007, 0.170509, 0.336274", \
                  "0.119186, 0.126742, 0.14761, 0.205119, 0.371374", \
                  "0.181033, 0.192569, 0.223706, 0.300507, 0.47895");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0593497, 0.0681719, 0.0947235, 0.174654, 0.410365", \
                  "0.0593617, 0.0681719, 0.0947327, 0.174674, 0.410377", \
                  "0.0595958, 0.0682813, 0.0948713, 0.174753, 0.410412", \
                  "0.0695009, 0.0770362, 0.100631, 0.176097, 0.410425", \
                  "0.113725, 0.122656, 0.148346, 0.217929, 0.424959");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0358485, 0.0390501, 0.0481503, 0.0736726, 0.145677", \
                  "0.0392934, 0.0425091, 0.0516523, 0.0772013, 0.149202", \
                  "0.0487118, 0.0519014, 0.0611607, 0.0869295, 0.159059", \
                  "0.0703179, 0.0747345, 0.0867247, 0.116647, 0.190541", \
                  "0.0980816, 0.10574, 0.126582, 0.175654, 0.277521");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0265418, 0.0301556, 0.0409297, 0.0731923, 0.168805", \
                  "0.0265571, 0.0301502, 0.0409723, 0.0732118, 0.168801", \
                  "0.0274375, 0.031299, 0.0414792, 0.0734286, 0.168902", \
                  "0.0392332, 0.0422604, 0.0522677, 0.0806692, 0.170306", \
                  "0.0729225, 0.0780387, 0.0921694, 0.12649, 0.209908");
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
                  "0.110069, 0.116743, 0.135799, 0.192125, 0.354618", \
                  "0.134221, 0.140973, 0.180101, 0.273037, 0.457928");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0572761, 0.0661275, 0.0925968, 0.171878, 0.410199", \
                  "0.0573062, 0.0661531, 0.0926477, 0.171903, 0.410211", \
                  "0.057311, 0.0663394, 0.0928137, 0.171995, 0.410217", \
                  "0.0698784, 0.0805193, 0.102676, 0.173846, 0.410022", \
                  "0.11552, 0.131256, 0.16763, 0.247763, 0.443992");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0694638, 0.0726748, 0.08168, 0.106698, 0.177698", \
                  "0.0722841, 0.0755255, 0.0845706, 0.109635, 0.180661", \
                  "0.0844499, 0.0879712, 0.0971044, 0.122309, 0.193392", \
                  "0.120375, 0.124069, 0.134047, 0.160169, 0.231565", \
                  "0.180333, 0.184889, 0.196899, 0.225795, 0.299201");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0295707, 0.0331764, 0.0436883, 0.0748458, 0.170349", \
                  "0.0296861, 0.0332565, 0.0437177, 0.0748489, 0.170352", \
                  "0.0308808, 0.0337499, 0.0443661, 0.0750817, 0.170461", \
                  "0.0379621, 0.044077, 0.0581678, 0.0871576, 0.174079", \
                  "0.0771136, 0.0877625, 0.110266, 0.152958, 0.245114");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0268333, 0.0268596, 0.0269051, 0.0269637, 0.0269043", \
                  "0.0265249, 0.0265746, 0.0266761, 0.0268044, 0.0268298", \
                  "0.0260741, 0.0261227, 0.026247, 0.0264679, 0.0266335", \
                  "0.0258455, 0.0258651, 0.0259441, 0.0261392, 0.0264418", \
                  "0.0264018, 0.0263811, 0.0263234, 0.0262738, 0.026324");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00378144, 0.0037932, 0.00382011, 0.00387269, 0.00397099", \
                  "0.00350627, 0.00353287, 0.00358217, 0.00365545, 0.00376534", \
                  "0.00305341, 0.00311165, 0.00323027, 0.00336896, 0.00352278", \
                  "0.00261517, 0.00266911, 0.00278728, 0.00303422, 0.00331674", \
                  "0.0030394, 0.00299957, 0.00297967, 0.00300051, 0.0031956");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0223072, 0.0223319, 0.0223717, 0.0224168, 0.022329", \
                  "0.0219937, 0.0220414, 0.0221348, 0.0222484, 0.0222475", \
                  "0.0215618, 0.0215996, 0.0217102, 0.0219107, 0.0220471", \
                  "0.0213259, 0.0213498, 0.0214276, 0.0216038, 0.0218804", \
                  "0.0218731, 0.0218457, 0.0217877, 0.0217355, 0.0217798");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.00859419, 0.00860635, 0.00863359, 0.00868771, 0.00878758", \
                  "0.00831423, 0.00833754, 0.00838606, 0.00845852, 0.00855522", \
                  "0.0078801, 0.00794352, 0.00802155, 0.00816522, 0.0083242", \
                  "0.00744867, 0.0074928, 0.00763812, 0.00787215, 0.00816558", \
                  "0.0078491, 0.00781291, 0.00779298, 0.00781191, 0.00800983");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.016519, 0.0164471, 0.0162039, 0.0156547, 0.0150065", \
                  "0.0161119, 0.0160543, 0.0158467, 0.0153278, 0.0146625", \
                  "0.0148522, 0.0148277, 0.0147716, 0.0145097, 0.0140002", \
                  "0.0136555, 0.0136901, 0.0137647, 0.0138725, 0.0137593", \
                  "0.0150043, 0.0150433, 0.0406404, 0.0399542, 0.039267");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.005, 0.016, 0.05, 0.16, 0.5");
          index_2 ("0.0005, 0.0015, 0.0045, 0.0135, 0.04");
          values ("0.0398236, 0.0397044, 0.0393976, 0.0388464, 0.0383256", \
                  "0.0391892, 0.0390778, 0.0387913, 0.0382705, 0.0377611", \
                  "0.0386455, 0.0385288, 0.0382886, 0.0377924, 0.0372701", \
                  "0.0386637, 0.0386267, 0.0385431, 0.0383182, 0.0379334", \
                  "0.0419026, 0.0419244, 0.0418949, 0.0418832, 0.0416864");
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
