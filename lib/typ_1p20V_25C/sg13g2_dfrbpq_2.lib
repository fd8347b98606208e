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
            "-0.0481, -0.0992, -0.1345, -0.1648, -0.1875, -0.2214, -0.2683, -0.2991", \
            "-0.0390, -0.0901, -0.1264, -0.1586, -0.1826, -0.2176, -0.2662, -0.2978", \
            "-0.0331, -0.0844, -0.1214, -0.1550, -0.1810, -0.2187, -0.2699, -0.3028", \
            "-0.0198, -0.0703, -0.1088, -0.1446, -0.1729, -0.2172, -0.2818, -0.3237", \
            "-0.0099, -0.0601, -0.0989, -0.1351, -0.1640, -0.2099, -0.2791, -0.3273", \
            "0.0099, -0.0398, -0.0789, -0.1149, -0.1443, -0.1912, -0.2643, -0.3171", \
            "0.0254, -0.0239, -0.0631, -0.0992, -0.1284, -0.1754, -0.2495, -0.3045", \
            "0.0460, -0.0029, -0.0422, -0.0785, -0.1076, -0.1545, -0.2290, -0.2851", \
            "0.0631, 0.0143, -0.0249, -0.0613, -0.0906, -0.1375, -0.2124, -0.2690" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0215, -0.0785, -0.1179, -0.1518, -0.1769, -0.2148, -0.2723, -0.3141", \
            "-0.0071, -0.0647, -0.1061, -0.1431, -0.1711, -0.2136, -0.2763, -0.3217", \
            "0.0052, -0.0523, -0.0952, -0.1343, -0.1648, -0.2114, -0.2808, -0.3309", \
            "0.0379, -0.0193, -0.0641, -0.1065, -0.1407, -0.1950, -0.2788, -0.3413", \
            "0.0612, 0.0042, -0.0415, -0.0852, -0.1206, -0.1778, -0.2678, -0.3359", \
            "0.0854, 0.0286, -0.0175, -0.0621, -0.0987, -0.1580, -0.2529, -0.3252", \
            "0.1055, 0.0490, 0.0026, -0.0425, -0.0796, -0.1405, -0.2387, -0.3140", \
            "0.1230, 0.0664, 0.0200, -0.0252, -0.0629, -0.1248, -0.2254, -0.3030", \
            "0.1386, 0.0822, 0.0359, -0.0096, -0.0476, -0.1101, -0.2125, -0.2920", \
            "0.1611, 0.1052, 0.0589, 0.0132, -0.0250, -0.0884, -0.1930, -0.2749", \
            "0.1812, 0.1256, 0.0794, 0.0335, -0.0048, -0.0688, -0.1749, -0.2585", \
            "0.1993, 0.1439, 0.0979, 0.0521, 0.0136, -0.0505, -0.1581, -0.2429", \
            "0.2161, 0.1609, 0.1151, 0.0693, 0.0308, -0.0338, -0.1421, -0.2279" \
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
            "0.1220, 0.1756, 0.2241, 0.3138, 0.3799, 0.5647", \
            "0.0925, 0.1461, 0.1941, 0.2820, 0.3465, 0.5272", \
            "0.0696, 0.1222, 0.1683, 0.2512, 0.3128, 0.4865", \
            "0.0557, 0.1075, 0.1521, 0.2322, 0.2916, 0.4608", \
            "0.0288, 0.0797, 0.1225, 0.1982, 0.2543, 0.4155", \
            "0.0083, 0.0588, 0.1008, 0.1744, 0.2287, 0.3849", \
            "-0.0174, 0.0327, 0.0737, 0.1455, 0.1975, 0.3485", \
            "-0.0374, 0.0123, 0.0529, 0.1235, 0.1746, 0.3224" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1165, 0.1465, 0.1759, 0.2288, 0.2832, 0.3283, 0.4015, 0.5217, 0.6165", \
            "0.0803, 0.1102, 0.1399, 0.1935, 0.2484, 0.2937, 0.3671, 0.4865, 0.5800", \
            "0.0378, 0.0679, 0.0977, 0.1513, 0.2068, 0.2525, 0.3265, 0.4460, 0.5383", \
            "0.0089, 0.0390, 0.0687, 0.1219, 0.1775, 0.2234, 0.2980, 0.4188, 0.5114", \
            "-0.0206, 0.0093, 0.0386, 0.0915, 0.1470, 0.1930, 0.2682, 0.3901, 0.4840", \
            "-0.0445, -0.0148, 0.0142, 0.0667, 0.1223, 0.1681, 0.2436, 0.3664, 0.4609", \
            "-0.0830, -0.0533, -0.0249, 0.0271, 0.0822, 0.1282, 0.2037, 0.3276, 0.4235", \
            "-0.1310, -0.1016, -0.0736, -0.0224, 0.0323, 0.0778, 0.1536, 0.2783, 0.3754", \
            "-0.1510, -0.1216, -0.0937, -0.0427, 0.0116, 0.0571, 0.1327, 0.2578, 0.3551", \
            "-0.1691, -0.1396, -0.1120, -0.0611, -0.0071, 0.0382, 0.1137, 0.2389, 0.3367" \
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
            "0.1313, 0.1816, 0.2269, 0.3146, 0.3831, 0.6032", \
            "0.1020, 0.1522, 0.1971, 0.2835, 0.3513, 0.5695", \
            "0.0791, 0.1286, 0.1723, 0.2555, 0.3208, 0.5344", \
            "0.0651, 0.1145, 0.1571, 0.2381, 0.3021, 0.5123", \
            "0.0383, 0.0873, 0.1292, 0.2075, 0.2694, 0.4747", \
            "0.0179, 0.0667, 0.1082, 0.1855, 0.2463, 0.4491", \
            "-0.0079, 0.0406, 0.0820, 0.1583, 0.2177, 0.4178", \
            "-0.0278, 0.0205, 0.0616, 0.1374, 0.1961, 0.3941" \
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
            "-0.1007, -0.1510, -0.1952, -0.2767, -0.3397, -0.5371", \
            "-0.0794, -0.1294, -0.1727, -0.2528, -0.3148, -0.5118", \
            "-0.0608, -0.1102, -0.1525, -0.2301, -0.2911, -0.4864", \
            "-0.0486, -0.0976, -0.1392, -0.2158, -0.2757, -0.4704", \
            "-0.0250, -0.0737, -0.1148, -0.1899, -0.2488, -0.4420", \
            "-0.0074, -0.0560, -0.0970, -0.1716, -0.2299, -0.4224", \
            "0.0152, -0.0332, -0.0742, -0.1487, -0.2064, -0.3983", \
            "0.0334, -0.0148, -0.0558, -0.1304, -0.1878, -0.3794" \
          );
        }
      }
    }
  }
}
