/* the arc has no cell_fall table */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (mcml_buf_1) {
    area : 1.0;
    pin (A) {
      direction : input;
      rise_capacitance : 0.02000;
      fall_capacitance : 0.02100;
    }
    pin (A_N) {
      direction : input;
      rise_capacitance : 0.02100;
      fall_capacitance : 0.02000;
    }
    pin (VN) {
      direction : input;
      capacitance : 0.11000;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.02000, 0.10000");
          index_2 ("0.00500, 0.02500");
          values ( \
            "0.18000, 0.35000", \
            "0.15000, 0.31000" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02000, 0.10000");
          index_2 ("0.00500, 0.02500");
          values ("0.28000, 0.60000", "0.27000, 0.59000");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02000, 0.10000");
          index_2 ("0.00500, 0.02500");
          values ("0.32000, 0.60000", "0.23000, 0.59000");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A)";
    }
  }
}
