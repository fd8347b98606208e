library (lutra_typ_1p20V_25C) {
  comment : "lutra kit digest 3f7dddb2f26eb7ea; transient 20e-12/1e-5; ngspice-45 : Circuit level simulation program";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.2);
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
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
            "0.1789, 1.0069", \
            "0.5270, 1.3553" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.0193, 1.2071", \
            "0.0206, 1.2071" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.1589, 0.8207", \
            "0.4692, 1.1309" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.00100, 0.30000");
          values ( \
            "0.0152, 0.8981", \
            "0.0152, 0.8981" \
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
      capacitance : 0.00375;
      rise_capacitance : 0.00375;
      fall_capacitance : 0.00375;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00172;
      rise_capacitance : 0.00172;
      fall_capacitance : 0.00172;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0400, -0.2515", \
            "0.0660, -0.2617" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "-0.0192, -0.2980", \
            "0.2128, -0.2317" \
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
            "0.1228, 0.5703", \
            "-0.0360, 0.3225" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.1203, 0.6285", \
            "-0.1667, 0.3405" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00460;
      rise_capacitance : 0.00449;
      fall_capacitance : 0.00470;
    }
  }
}
