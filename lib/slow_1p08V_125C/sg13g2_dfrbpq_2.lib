library (lutra_slow_1p08V_125C) {
  comment : "lutra kit digest 3f7dddb2f26eb7ea; ngspice-45 : Circuit level simulation program";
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
            "0.2417, 0.2556, 0.2732, 0.3002, 0.3585, 0.4667, 0.6394, 0.8982", \
            "0.2554, 0.2694, 0.2869, 0.3139, 0.3722, 0.4804, 0.6530, 0.9118", \
            "0.2778, 0.2918, 0.3094, 0.3363, 0.3946, 0.5028, 0.6755, 0.9343", \
            "0.3195, 0.3335, 0.3511, 0.3780, 0.4364, 0.5446, 0.7172, 0.9760", \
            "0.3844, 0.3984, 0.4160, 0.4429, 0.5012, 0.6095, 0.7821, 1.0409", \
            "0.4772, 0.4912, 0.5088, 0.5357, 0.5940, 0.7022, 0.8749, 1.1337", \
            "0.5913, 0.6054, 0.6230, 0.6499, 0.7082, 0.8165, 0.9891, 1.2480", \
            "0.7093, 0.7236, 0.7414, 0.7683, 0.8266, 0.9348, 1.1075, 1.3663" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0269, 0.0371, 0.0548, 0.0883, 0.1685, 0.3220, 0.5688, 0.9392", \
            "0.0269, 0.0371, 0.0548, 0.0883, 0.1685, 0.3220, 0.5688, 0.9392", \
            "0.0269, 0.0371, 0.0548, 0.0884, 0.1685, 0.3221, 0.5688, 0.9392", \
            "0.0269, 0.0371, 0.0548, 0.0884, 0.1685, 0.3221, 0.5688, 0.9392", \
            "0.0270, 0.0371, 0.0548, 0.0883, 0.1685, 0.3221, 0.5688, 0.9392", \
            "0.0271, 0.0372, 0.0549, 0.0884, 0.1685, 0.3220, 0.5688, 0.9392", \
            "0.0276, 0.0376, 0.0552, 0.0886, 0.1686, 0.3221, 0.5688, 0.9392", \
            "0.0285, 0.0384, 0.0558, 0.0889, 0.1687, 0.3221, 0.5688, 0.9392" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2356, 0.2488, 0.2654, 0.2897, 0.3402, 0.4325, 0.5795, 0.7994", \
            "0.2494, 0.2625, 0.2791, 0.3035, 0.3540, 0.4463, 0.5932, 0.8132", \
            "0.2722, 0.2853, 0.3019, 0.3262, 0.3768, 0.4691, 0.6160, 0.8360", \
            "0.3145, 0.3276, 0.3441, 0.3685, 0.4190, 0.5114, 0.6583, 0.8783", \
            "0.3775, 0.3907, 0.4073, 0.4316, 0.4822, 0.5745, 0.7213, 0.9413", \
            "0.4646, 0.4778, 0.4943, 0.5187, 0.5691, 0.6615, 0.8084, 1.0283", \
            "0.5665, 0.5796, 0.5962, 0.6206, 0.6711, 0.7634, 0.9103, 1.1303", \
            "0.6684, 0.6815, 0.6980, 0.7224, 0.7729, 0.8652, 1.0121, 1.2321" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0241, 0.0336, 0.0489, 0.0757, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0241, 0.0336, 0.0489, 0.0757, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0241, 0.0336, 0.0489, 0.0757, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0241, 0.0336, 0.0489, 0.0757, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0241, 0.0336, 0.0489, 0.0757, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0241, 0.0336, 0.0489, 0.0758, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0241, 0.0336, 0.0489, 0.0758, 0.1391, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0336, 0.0488, 0.0758, 0.1391, 0.2609, 0.4574, 0.7526" \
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
            "0.3392, 0.3524, 0.3688, 0.3931, 0.4437, 0.5362, 0.6832, 0.9034", \
            "0.3531, 0.3662, 0.3827, 0.4070, 0.4576, 0.5501, 0.6970, 0.9173", \
            "0.3757, 0.3888, 0.4054, 0.4296, 0.4802, 0.5726, 0.7197, 0.9399", \
            "0.4217, 0.4347, 0.4512, 0.4755, 0.5261, 0.6185, 0.7656, 0.9858", \
            "0.5111, 0.5242, 0.5407, 0.5650, 0.6155, 0.7080, 0.8551, 1.0753", \
            "0.6573, 0.6703, 0.6868, 0.7111, 0.7617, 0.8543, 1.0014, 1.2217", \
            "0.8405, 0.8536, 0.8702, 0.8945, 0.9452, 1.0378, 1.1850, 1.4054", \
            "1.0308, 1.0440, 1.0606, 1.0849, 1.1357, 1.2283, 1.3757, 1.5962" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0260, 0.0354, 0.0504, 0.0768, 0.1396, 0.2611, 0.4574, 0.7526", \
            "0.0260, 0.0354, 0.0504, 0.0768, 0.1396, 0.2611, 0.4574, 0.7526", \
            "0.0260, 0.0354, 0.0504, 0.0768, 0.1396, 0.2611, 0.4574, 0.7526", \
            "0.0260, 0.0354, 0.0504, 0.0768, 0.1397, 0.2611, 0.4574, 0.7526", \
            "0.0260, 0.0354, 0.0504, 0.0768, 0.1396, 0.2611, 0.4574, 0.7526", \
            "0.0261, 0.0354, 0.0504, 0.0766, 0.1396, 0.2611, 0.4574, 0.7526", \
            "0.0261, 0.0355, 0.0504, 0.0768, 0.1397, 0.2611, 0.4574, 0.7526", \
            "0.0263, 0.0356, 0.0505, 0.0769, 0.1397, 0.2611, 0.4574, 0.7526" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00355;
      rise_capacitance : 0.00355;
      fall_capacitance : 0.00355;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1358, 0.1415, 0.1678, 0.2358, 0.2920, 0.3403, 0.3825, 0.4200, 0.4850, 0.5340, 0.5775, 0.6533, 0.7448, 0.8223" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.2353, 0.2343, 0.2323, 0.2560, 0.2978, 0.3338, 0.3918, 0.4378, 0.5013, 0.5525, 0.6125, 0.6620" \
          );
        }
      }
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
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0755, -0.1305, -0.1797, -0.2242, -0.2580, -0.3097, -0.3870, -0.4410", \
            "-0.0652, -0.1200, -0.1700, -0.2162, -0.2517, -0.3055, -0.3835, -0.4380", \
            "-0.0562, -0.1110, -0.1615, -0.2085, -0.2457, -0.3010, -0.3805, -0.4360", \
            "-0.0367, -0.0910, -0.1427, -0.1932, -0.2345, -0.2995, -0.3950, -0.4580", \
            "-0.0240, -0.0780, -0.1295, -0.1812, -0.2235, -0.2922, -0.3982, -0.4730", \
            "0.0023, -0.0515, -0.1027, -0.1552, -0.1980, -0.2685, -0.3812, -0.4652", \
            "0.0228, -0.0307, -0.0820, -0.1347, -0.1775, -0.2480, -0.3625, -0.4487", \
            "0.0503, -0.0030, -0.0540, -0.1070, -0.1500, -0.2205, -0.3352, -0.4230", \
            "0.0728, 0.0198, -0.0307, -0.0837, -0.1272, -0.1977, -0.3125, -0.4007" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.0171, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "-0.0295, -0.0612, -0.0922, -0.1467, -0.1967, -0.2340, -0.2642, -0.2895, -0.3350, -0.3722, -0.4320", \
            "-0.0142, -0.0457, -0.0772, -0.1322, -0.1842, -0.2237, -0.2560, -0.2830, -0.3307, -0.3697, -0.4320", \
            "0.0003, -0.0310, -0.0622, -0.1185, -0.1725, -0.2150, -0.2497, -0.2790, -0.3307, -0.3722, -0.4380", \
            "0.0243, -0.0067, -0.0377, -0.0947, -0.1512, -0.1967, -0.2350, -0.2680, -0.3265, -0.3737, -0.4477", \
            "0.0443, 0.0135, -0.0175, -0.0750, -0.1327, -0.1797, -0.2200, -0.2552, -0.3185, -0.3700, -0.4525", \
            "0.0773, 0.0463, 0.0153, -0.0425, -0.1012, -0.1502, -0.1927, -0.2300, -0.2982, -0.3552, -0.4472", \
            "0.1120, 0.0808, 0.0500, -0.0077, -0.0677, -0.1180, -0.1615, -0.2005, -0.2725, -0.3327, -0.4320", \
            "0.1405, 0.1093, 0.0785, 0.0208, -0.0400, -0.0907, -0.1352, -0.1750, -0.2492, -0.3120, -0.4155", \
            "0.1650, 0.1338, 0.1033, 0.0455, -0.0157, -0.0672, -0.1120, -0.1525, -0.2282, -0.2925, -0.3995", \
            "0.1870, 0.1560, 0.1250, 0.0675, 0.0063, -0.0455, -0.0910, -0.1320, -0.2087, -0.2742, -0.3840", \
            "0.2185, 0.1875, 0.1570, 0.0995, 0.0378, -0.0142, -0.0602, -0.1017, -0.1797, -0.2470, -0.3597", \
            "0.2465, 0.2155, 0.1850, 0.1280, 0.0663, 0.0138, -0.0325, -0.0745, -0.1535, -0.2217, -0.3365", \
            "0.2595, 0.2288, 0.1980, 0.1410, 0.0793, 0.0265, -0.0197, -0.0617, -0.1412, -0.2095, -0.3255", \
            "0.2718, 0.2410, 0.2105, 0.1535, 0.0920, 0.0393, -0.0075, -0.0495, -0.1290, -0.1980, -0.3145", \
            "0.2838, 0.2528, 0.2223, 0.1655, 0.1040, 0.0510, 0.0045, -0.0377, -0.1175, -0.1867, -0.3042", \
            "0.2950, 0.2643, 0.2338, 0.1770, 0.1155, 0.0625, 0.0160, -0.0262, -0.1065, -0.1760, -0.2937" \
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
            "0.2093, 0.2648, 0.3213, 0.4443, 0.5413, 0.8293", \
            "0.1723, 0.2278, 0.2845, 0.4070, 0.5035, 0.7880", \
            "0.1363, 0.1920, 0.2478, 0.3665, 0.4595, 0.7360", \
            "0.1155, 0.1705, 0.2258, 0.3413, 0.4313, 0.7005", \
            "0.0788, 0.1330, 0.1868, 0.2970, 0.3823, 0.6385", \
            "0.0510, 0.1053, 0.1585, 0.2658, 0.3485, 0.5963", \
            "0.0150, 0.0690, 0.1215, 0.2265, 0.3065, 0.5460", \
            "-0.0137, 0.0400, 0.0923, 0.1958, 0.2743, 0.5075" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1910, 0.2223, 0.2538, 0.3163, 0.3868, 0.4495, 0.5550, 0.7305, 0.8680", \
            "0.1523, 0.1835, 0.2150, 0.2775, 0.3483, 0.4115, 0.5175, 0.6925, 0.8293", \
            "0.0920, 0.1233, 0.1553, 0.2183, 0.2893, 0.3535, 0.4603, 0.6360, 0.7725", \
            "0.0498, 0.0810, 0.1130, 0.1760, 0.2470, 0.3110, 0.4183, 0.5955, 0.7323", \
            "0.0063, 0.0375, 0.0693, 0.1318, 0.2025, 0.2668, 0.3743, 0.5525, 0.6903", \
            "-0.0290, 0.0023, 0.0338, 0.0958, 0.1660, 0.2303, 0.3380, 0.5168, 0.6555", \
            "-0.0857, -0.0542, -0.0230, 0.0380, 0.1075, 0.1715, 0.2790, 0.4588, 0.5988", \
            "-0.1235, -0.0922, -0.0610, -0.0005, 0.0688, 0.1323, 0.2395, 0.4195, 0.5603", \
            "-0.1565, -0.1252, -0.0940, -0.0337, 0.0350, 0.0983, 0.2053, 0.3855, 0.5268", \
            "-0.1855, -0.1545, -0.1232, -0.0635, 0.0050, 0.0680, 0.1748, 0.3550, 0.4965", \
            "-0.2120, -0.1810, -0.1497, -0.0902, -0.0220, 0.0408, 0.1473, 0.3275, 0.4693" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00432;
      rise_capacitance : 0.00422;
      fall_capacitance : 0.00443;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "0.2243, 0.2803, 0.3335, 0.4528, 0.5503, 0.8605", \
            "0.1873, 0.2433, 0.2965, 0.4155, 0.5125, 0.8215", \
            "0.1510, 0.2073, 0.2600, 0.3765, 0.4710, 0.7743", \
            "0.1305, 0.1863, 0.2385, 0.3528, 0.4453, 0.7430", \
            "0.0938, 0.1490, 0.2005, 0.3118, 0.4010, 0.6893", \
            "0.0663, 0.1215, 0.1728, 0.2825, 0.3700, 0.6528", \
            "0.0303, 0.0853, 0.1365, 0.2453, 0.3313, 0.6090", \
            "0.0013, 0.0565, 0.1073, 0.2155, 0.3008, 0.5753" \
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
            "-0.1710, -0.2270, -0.2802, -0.3950, -0.4855, -0.7670", \
            "-0.1432, -0.1990, -0.2520, -0.3660, -0.4560, -0.7370", \
            "-0.1165, -0.1725, -0.2247, -0.3360, -0.4242, -0.7017", \
            "-0.0990, -0.1547, -0.2065, -0.3162, -0.4032, -0.6782", \
            "-0.0662, -0.1215, -0.1727, -0.2807, -0.3655, -0.6362", \
            "-0.0417, -0.0970, -0.1480, -0.2555, -0.3392, -0.6072", \
            "-0.0105, -0.0657, -0.1165, -0.2237, -0.3070, -0.5720", \
            "0.0145, -0.0405, -0.0912, -0.1982, -0.2812, -0.5447" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.7000, 0.8000, 0.9750, 1.1500, 1.3250, 1.5000, 1.7518, 2.0037, 2.2555, 2.5074");
          values ( \
            "0.1670, 0.1950, 0.2413, 0.2893, 0.3385, 0.3873, 0.4313, 0.5085, 0.5745, 0.6328, 0.6855, 0.7338, 0.8098, 0.8768, 0.9373, 0.9920, 1.0635, 1.1275, 1.1858, 1.2395" \
          );
        }
      }
    }
  }
}
