/* latch with a setup table, for the reader's tests */
library (latch) {
  time_unit : "1ns";
  lu_table_template (constraint_table) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 1.6");
    index_2 ("0.02, 0.2, 1.6");
  }
  cell (lat) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_table) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.9" \
          );
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
}
