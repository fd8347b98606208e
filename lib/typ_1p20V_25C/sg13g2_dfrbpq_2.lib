library (lutra_typ_1p20V_25C) {
  comment : "lutra kit digest 3f7dddb2f26eb7ea; ngspice-45 : Circuit level simulation program";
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
  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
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
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1547, 0.1637, 0.1751, 0.1923, 0.2296, 0.2988, 0.4090, 0.5741", \
            "0.1682, 0.1772, 0.1886, 0.2058, 0.2431, 0.3123, 0.4225, 0.5876", \
            "0.1889, 0.1979, 0.2092, 0.2265, 0.2638, 0.3329, 0.4431, 0.6083", \
            "0.2218, 0.2309, 0.2422, 0.2594, 0.2968, 0.3659, 0.4761, 0.6413", \
            "0.2689, 0.2780, 0.2893, 0.3065, 0.3438, 0.4130, 0.5231, 0.6883", \
            "0.3343, 0.3434, 0.3547, 0.3719, 0.4092, 0.4784, 0.5886, 0.7537", \
            "0.4131, 0.4224, 0.4338, 0.4510, 0.4883, 0.5575, 0.6677, 0.8329", \
            "0.4942, 0.5037, 0.5152, 0.5325, 0.5698, 0.6389, 0.7491, 0.9143" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0173, 0.0240, 0.0354, 0.0570, 0.1091, 0.2084, 0.3679, 0.6076", \
            "0.0173, 0.0240, 0.0354, 0.0570, 0.1091, 0.2084, 0.3679, 0.6076", \
            "0.0174, 0.0240, 0.0354, 0.0570, 0.1091, 0.2084, 0.3679, 0.6076", \
            "0.0174, 0.0240, 0.0354, 0.0571, 0.1091, 0.2084, 0.3679, 0.6076", \
            "0.0174, 0.0241, 0.0355, 0.0570, 0.1089, 0.2084, 0.3679, 0.6076", \
            "0.0176, 0.0242, 0.0356, 0.0571, 0.1091, 0.2084, 0.3679, 0.6075", \
            "0.0182, 0.0248, 0.0359, 0.0573, 0.1092, 0.2084, 0.3679, 0.6076", \
            "0.0191, 0.0256, 0.0366, 0.0576, 0.1093, 0.2084, 0.3679, 0.6076" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1504, 0.1587, 0.1691, 0.1841, 0.2146, 0.2699, 0.3578, 0.4893", \
            "0.1641, 0.1725, 0.1828, 0.1978, 0.2283, 0.2836, 0.3715, 0.5031", \
            "0.1851, 0.1934, 0.2038, 0.2188, 0.2493, 0.3046, 0.3925, 0.5241", \
            "0.2174, 0.2257, 0.2361, 0.2510, 0.2816, 0.3369, 0.4248, 0.5563", \
            "0.2619, 0.2703, 0.2806, 0.2956, 0.3261, 0.3815, 0.4693, 0.6009", \
            "0.3210, 0.3293, 0.3397, 0.3546, 0.3852, 0.4405, 0.5284, 0.6599", \
            "0.3893, 0.3976, 0.4080, 0.4229, 0.4535, 0.5088, 0.5967, 0.7282", \
            "0.4579, 0.4661, 0.4765, 0.4914, 0.5220, 0.5773, 0.6652, 0.7967" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0154, 0.0213, 0.0306, 0.0467, 0.0847, 0.1581, 0.2764, 0.4543", \
            "0.0154, 0.0213, 0.0306, 0.0467, 0.0848, 0.1581, 0.2764, 0.4543", \
            "0.0154, 0.0213, 0.0306, 0.0467, 0.0847, 0.1581, 0.2764, 0.4543", \
            "0.0154, 0.0213, 0.0306, 0.0467, 0.0848, 0.1581, 0.2764, 0.4543", \
            "0.0154, 0.0213, 0.0306, 0.0467, 0.0845, 0.1581, 0.2764, 0.4543", \
            "0.0154, 0.0213, 0.0306, 0.0467, 0.0847, 0.1581, 0.2764, 0.4543", \
            "0.0154, 0.0212, 0.0305, 0.0467, 0.0847, 0.1581, 0.2764, 0.4543", \
            "0.0153, 0.0212, 0.0305, 0.0466, 0.0847, 0.1581, 0.2764, 0.4543" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2160, 0.2243, 0.2346, 0.2495, 0.2800, 0.3354, 0.4234, 0.5551", \
            "0.2294, 0.2377, 0.2480, 0.2629, 0.2934, 0.3488, 0.4368, 0.5684", \
            "0.2511, 0.2594, 0.2697, 0.2846, 0.3151, 0.3705, 0.4585, 0.5901", \
            "0.2941, 0.3024, 0.3127, 0.3276, 0.3581, 0.4136, 0.5015, 0.6331", \
            "0.3676, 0.3759, 0.3862, 0.4011, 0.4316, 0.4871, 0.5751, 0.7067", \
            "0.4719, 0.4801, 0.4905, 0.5054, 0.5360, 0.5915, 0.6795, 0.8112", \
            "0.5967, 0.6050, 0.6153, 0.6303, 0.6609, 0.7164, 0.8045, 0.9363", \
            "0.7242, 0.7325, 0.7429, 0.7579, 0.7885, 0.8441, 0.9323, 1.0641" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0165, 0.0224, 0.0315, 0.0473, 0.0852, 0.1583, 0.2765, 0.4543", \
            "0.0165, 0.0224, 0.0315, 0.0473, 0.0852, 0.1583, 0.2765, 0.4543", \
            "0.0165, 0.0224, 0.0314, 0.0473, 0.0852, 0.1583, 0.2765, 0.4543", \
            "0.0165, 0.0223, 0.0314, 0.0473, 0.0852, 0.1583, 0.2765, 0.4543", \
            "0.0165, 0.0223, 0.0314, 0.0473, 0.0852, 0.1583, 0.2764, 0.4543", \
            "0.0166, 0.0224, 0.0315, 0.0474, 0.0851, 0.1583, 0.2764, 0.4543", \
            "0.0166, 0.0225, 0.0315, 0.0474, 0.0851, 0.1583, 0.2765, 0.4543", \
            "0.0167, 0.0226, 0.0316, 0.0474, 0.0852, 0.1583, 0.2765, 0.4543" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00375;
      rise_capacitance : 0.00375;
      fall_capacitance : 0.00375;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.0850, 0.0955, 0.1268, 0.1790, 0.2195, 0.2530, 0.3073, 0.3515, 0.4145, 0.4665, 0.5295, 0.5833" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1463, 0.1448, 0.1478, 0.1830, 0.2123, 0.2358, 0.2728, 0.3020, 0.3428, 0.3750, 0.4120, 0.4418" \
          );
        }
      }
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
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0480, -0.0992, -0.1345, -0.1647, -0.1875, -0.2212, -0.2685, -0.2992", \
            "-0.0390, -0.0900, -0.1262, -0.1585, -0.1825, -0.2175, -0.2662, -0.2977", \
            "-0.0330, -0.0845, -0.1212, -0.1550, -0.1810, -0.2187, -0.2697, -0.3027", \
            "-0.0197, -0.0702, -0.1087, -0.1445, -0.1730, -0.2170, -0.2817, -0.3235", \
            "-0.0100, -0.0600, -0.0987, -0.1350, -0.1640, -0.2100, -0.2790, -0.3272", \
            "0.0100, -0.0397, -0.0787, -0.1147, -0.1442, -0.1912, -0.2642, -0.3172", \
            "0.0255, -0.0240, -0.0630, -0.0992, -0.1282, -0.1752, -0.2495, -0.3042", \
            "0.0463, -0.0030, -0.0420, -0.0785, -0.1075, -0.1545, -0.2290, -0.2850", \
            "0.0630, 0.0143, -0.0247, -0.0612, -0.0905, -0.1375, -0.2122, -0.2690" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0215, -0.0785, -0.1180, -0.1517, -0.1770, -0.2147, -0.2722, -0.3142", \
            "-0.0072, -0.0647, -0.1060, -0.1430, -0.1712, -0.2135, -0.2762, -0.3217", \
            "0.0053, -0.0522, -0.0950, -0.1342, -0.1647, -0.2112, -0.2810, -0.3307", \
            "0.0380, -0.0192, -0.0640, -0.1065, -0.1407, -0.1947, -0.2787, -0.3412", \
            "0.0613, 0.0043, -0.0415, -0.0850, -0.1207, -0.1777, -0.2680, -0.3357", \
            "0.0855, 0.0288, -0.0175, -0.0620, -0.0985, -0.1580, -0.2530, -0.3252", \
            "0.1055, 0.0490, 0.0025, -0.0425, -0.0797, -0.1405, -0.2387, -0.3140", \
            "0.1230, 0.0665, 0.0200, -0.0252, -0.0627, -0.1247, -0.2255, -0.3030", \
            "0.1385, 0.0823, 0.0358, -0.0095, -0.0475, -0.1100, -0.2125, -0.2920", \
            "0.1613, 0.1053, 0.0590, 0.0133, -0.0250, -0.0882, -0.1930, -0.2747", \
            "0.1813, 0.1255, 0.0795, 0.0335, -0.0047, -0.0687, -0.1750, -0.2585", \
            "0.1995, 0.1440, 0.0980, 0.0523, 0.0138, -0.0505, -0.1580, -0.2430", \
            "0.2160, 0.1610, 0.1153, 0.0695, 0.0308, -0.0337, -0.1422, -0.2280" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "0.1220, 0.1755, 0.2240, 0.3140, 0.3800, 0.5648", \
            "0.0925, 0.1460, 0.1943, 0.2820, 0.3465, 0.5273", \
            "0.0695, 0.1223, 0.1683, 0.2513, 0.3128, 0.4868", \
            "0.0558, 0.1075, 0.1520, 0.2323, 0.2918, 0.4608", \
            "0.0288, 0.0798, 0.1225, 0.1983, 0.2545, 0.4155", \
            "0.0083, 0.0590, 0.1008, 0.1743, 0.2288, 0.3850", \
            "-0.0175, 0.0328, 0.0738, 0.1453, 0.1975, 0.3485", \
            "-0.0375, 0.0123, 0.0530, 0.1235, 0.1748, 0.3225" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1165, 0.1463, 0.1760, 0.2288, 0.2833, 0.3283, 0.4015, 0.5218, 0.6165", \
            "0.0803, 0.1103, 0.1400, 0.1935, 0.2485, 0.2938, 0.3670, 0.4865, 0.5800", \
            "0.0378, 0.0680, 0.0978, 0.1515, 0.2070, 0.2525, 0.3265, 0.4460, 0.5383", \
            "0.0090, 0.0390, 0.0688, 0.1220, 0.1778, 0.2235, 0.2980, 0.4188, 0.5115", \
            "-0.0205, 0.0093, 0.0385, 0.0915, 0.1473, 0.1930, 0.2683, 0.3900, 0.4838", \
            "-0.0445, -0.0147, 0.0143, 0.0668, 0.1223, 0.1683, 0.2438, 0.3665, 0.4610", \
            "-0.0830, -0.0532, -0.0247, 0.0270, 0.0823, 0.1283, 0.2038, 0.3278, 0.4235", \
            "-0.1310, -0.1015, -0.0735, -0.0222, 0.0323, 0.0780, 0.1538, 0.2783, 0.3755", \
            "-0.1510, -0.1217, -0.0935, -0.0425, 0.0118, 0.0573, 0.1328, 0.2578, 0.3553", \
            "-0.1690, -0.1397, -0.1117, -0.0610, -0.0070, 0.0383, 0.1138, 0.2390, 0.3368" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00458;
      rise_capacitance : 0.00448;
      fall_capacitance : 0.00469;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "0.1313, 0.1818, 0.2270, 0.3145, 0.3833, 0.6033", \
            "0.1020, 0.1523, 0.1973, 0.2835, 0.3513, 0.5695", \
            "0.0790, 0.1288, 0.1725, 0.2555, 0.3210, 0.5345", \
            "0.0653, 0.1145, 0.1573, 0.2383, 0.3023, 0.5125", \
            "0.0385, 0.0873, 0.1293, 0.2075, 0.2695, 0.4748", \
            "0.0180, 0.0668, 0.1083, 0.1855, 0.2463, 0.4490", \
            "-0.0077, 0.0408, 0.0820, 0.1583, 0.2178, 0.4180", \
            "-0.0277, 0.0205, 0.0618, 0.1373, 0.1960, 0.3943" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "-0.1007, -0.1510, -0.1950, -0.2767, -0.3397, -0.5370", \
            "-0.0792, -0.1292, -0.1727, -0.2527, -0.3147, -0.5117", \
            "-0.0607, -0.1102, -0.1525, -0.2302, -0.2910, -0.4865", \
            "-0.0485, -0.0975, -0.1392, -0.2157, -0.2757, -0.4702", \
            "-0.0250, -0.0737, -0.1147, -0.1900, -0.2487, -0.4420", \
            "-0.0072, -0.0560, -0.0970, -0.1717, -0.2297, -0.4225", \
            "0.0153, -0.0332, -0.0742, -0.1487, -0.2062, -0.3982", \
            "0.0333, -0.0147, -0.0557, -0.1302, -0.1877, -0.3792" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1100, 0.1373, 0.1828, 0.2293, 0.2693, 0.3333, 0.3845, 0.4280, 0.4660, 0.5303, 0.5775, 0.6193, 0.6913, 0.7788, 0.8555" \
          );
        }
      }
    }
  }
}
