/* ------------------------------------------------------------------------------
   median_own.lib   Own view with the clear arc split by D
   ------------------------------------------------------------------------------ */

library (median_own) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);

  cell (made_dfr) {
    area : 10;
    pin (Q) {
      direction : "output";
      function : "IQ";

      /* Slews of 0.9 ns lie past the kit's range */
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          index_1 ("0.1, 0.3, 0.9");
          index_2 ("0.01, 0.05");
          values ( \
            "0.204, 0.26", \
            "0.318, 0.405", \
            "0.9, 1.1" \
          );
        }
        rise_transition (delay_3x2) {
          index_1 ("0.1, 0.3, 0.9");
          index_2 ("0.01, 0.05");
          values ( \
            "0.05, 0.15", \
            "0.07, 0.17", \
            "0.12, 0.22" \
          );
        }
      }

      /* Side state D high */
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "D";
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ( \
            "0.11, 0.168", \
            "0.228, 0.348" \
          );
        }
      }

      /* Side state D low, loads of 0.08 pF past the kit's range */
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!D";
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.03, 0.08");
          values ( \
            "0.12, 0.1525, 0.2", \
            "0.248, 0.315, 0.4" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "0.05, 0.06", \
            "0.07, 0.08" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}
