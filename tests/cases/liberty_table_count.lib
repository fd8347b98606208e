/* ---------------------------------------------------------------------------
   liberty_table_count.lib  Two cells with hand-counted tables
   --------------------------------------------------------------------------- */

/* 7 tables: cell_rise, rise_transition, rise_power and fall_power of flop_a Q,
   the scalar rise_constraint of flop_a D, the fall_constraint of flop_a CLK and
   the cell_fall of flop_b Q. The three templates and the leakage_power, timing
   and internal_power groups are not tables. */
library (table_count) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.4000");
    index_2 ("0.00100, 0.05000");
  }
  lu_table_template (pulse_1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.4000, 2.5074");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.4000");
    index_2 ("0.00100, 0.05000");
  }
  cell (flop_a) {
    area : 52.6176;
    leakage_power () {
      value : 12.5;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2) {
          values ("0.1800, 0.3200", "0.2900, 0.4300");
        }
        rise_transition (delay_2) {
          index_1 ("0.0500, 0.8000");
          index_2 ("0.00500, 0.10000");
          values ("0.0300, 0.4100", "0.0500, 0.4200");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2) {
          values ("0.0021, 0.0025", "0.0031, 0.0035");
        }
        fall_power (energy_2) {
          values ("0.0018, 0.0022", "0.0028, 0.0032");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00171;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1227");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00375;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_1) {
          values ("0.1498, 0.2363, 0.4423");
        }
      }
    }
  }
  cell (flop_b) {
    area : 48.9888;
    leakage_power () {
      value : 11.25;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_2) {
          values ("0.1700, 0.3100", "0.2800, 0.4200");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00171;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00375;
    }
  }
}
