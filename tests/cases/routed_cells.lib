library (routed_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  default_input_pin_cap : 0.006;
  cell (sg13g2_buf_1) {
    area : 5.4432;
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          values ( \
            "0.05, 0.06", \
            "0.07, 0.08" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00204;
      rise_capacitance : 0.00201;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0027;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0051;
    }
  }
}
