library ("two_cells") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  /* one arc of a made-up inverter, round numbers for hand interpolation */
  cell ("small_inv") {
    area : 1.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("delay_2x3") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.020, 0.040, 0.080", \
                  "0.030, 0.050, 0.090");
        }
        rise_transition ("delay_2x3") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.010, 0.030, 0.070", "0.015, 0.035, 0.075");
        }
        cell_fall ("delay_2x3") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.010, 0.020, 0.040", "0.016, 0.026, 0.046");
        }
        fall_transition ("delay_2x3") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011, 0.031");
          values ("0.005, 0.015, 0.035", "0.008, 0.018, 0.038");
        }
      }
    }
  }
  cell ("small_tie") {
    area : 1.0;
    pin ("HI") {
      direction : "output";
      function : "1";
    }
  }
}
