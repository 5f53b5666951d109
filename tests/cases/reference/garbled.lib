library (garbled) {
  time_unit : "1ns";
  cell (sg13g2_inv_2) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966"
          values ( "0.1, 0.2" \
