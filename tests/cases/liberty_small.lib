/* Small library exercising the lexer and grammar */
library (small_lib) {
  // line comment
  comment : "quoted \"inner\" text";
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.20;
  define (drive_strength, cell, integer);
  lu_table_template (tmpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  wire_load ("Zero") {
    fanout_length (1, 0.01);
    slope : 1.27008e+06;
  }
  cell (inv_small) {
    area : 3.6288; /* trailing comment */
    statetable ("A B", "int_Q") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (tmpl) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, \
0.002");
          values ( \
            "0.0100, 0.0200", \
            "0.0300, 0.0400" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
