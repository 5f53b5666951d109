library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (inv_a) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.010, 0.020, 0.030", \
            "0.015, 0.025, 0.035" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.011, 0.021, 0.031", \
            "0.016, 0.026, 0.036" \
          );
        }
      }
    }
  }
  cell (flop_a) {
    pin (CLK) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.11, 0.85, 2.08, 4.13" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.112, -0.037", \
            "0.515, 0.307" \
          );
        }
      }
    }
  }
  cell (short_values) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.010, 0.020, 0.030" \
          );
        }
      }
    }
  }
}
