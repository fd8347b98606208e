library (lutra_slow_1p08V_125C) {
  comment : "lutra kit digest 3f7dddb2f26eb7ea; transient 20e-12/1e-5; ngspice-45 : Circuit level simulation program";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0.0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  lu_table_template (lutra_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.1000, 0.4000, 1.2000, 2.5074");
    index_2 ("0.0186, 0.3000, 1.0000, 2.5074");
  }
  lu_table_template (lutra_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
    index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
  }
  lu_table_template (lutra_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.2788, 1.5756", \
            "0.7538, 2.0508" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.0296, 1.8660", \
            "0.0305, 1.8660" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.2512, 1.3561", \
            "0.6874, 1.7924" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.0244, 1.4894", \
            "0.0244, 1.4894" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00356;
      rise_capacitance : 0.00356;
      fall_capacitance : 0.00356;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00163;
      rise_capacitance : 0.00163;
      fall_capacitance : 0.00163;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0595, -0.3747", \
            "0.0785, -0.3890" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0265, -0.4102", \
            "0.2933, -0.2960" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.2115, 0.8358", \
            "-0.0122, 0.5073" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.1968, 0.8808", \
            "-0.2087, 0.4743" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00433;
      rise_capacitance : 0.00423;
      fall_capacitance : 0.00443;
    }
  }
}
