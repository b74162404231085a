/* small library for the reader's tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (buf) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_table) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.03");
          values ( \
            "1, 3", \
            "2, 6" \
          );
        }
        cell_fall (disable_table) {
          index_1 ("0.1, 0.3");
          values ("1, 5");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_table) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.03");
          values ("7, 7", "7, 7");
        }
      }
    }
