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
            "0.1547, 0.1637, 0.1750, 0.1923, 0.2296, 0.2987, 0.4089, 0.5741", \
            "0.1682, 0.1772, 0.1885, 0.2058, 0.2431, 0.3122, 0.4225, 0.5876", \
            "0.1889, 0.1980, 0.2093, 0.2265, 0.2638, 0.3329, 0.4432, 0.6084", \
            "0.2219, 0.2310, 0.2423, 0.2595, 0.2968, 0.3660, 0.4762, 0.6414", \
            "0.2691, 0.2781, 0.2894, 0.3066, 0.3439, 0.4131, 0.5233, 0.6885", \
            "0.3344, 0.3435, 0.3548, 0.3720, 0.4093, 0.4784, 0.5887, 0.7539", \
            "0.4132, 0.4224, 0.4338, 0.4510, 0.4883, 0.5575, 0.6677, 0.8329", \
            "0.4943, 0.5037, 0.5153, 0.5325, 0.5698, 0.6389, 0.7492, 0.9144" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0172, 0.0239, 0.0352, 0.0568, 0.1087, 0.2083, 0.3679, 0.6076", \
            "0.0173, 0.0239, 0.0352, 0.0568, 0.1087, 0.2083, 0.3679, 0.6076", \
            "0.0173, 0.0239, 0.0352, 0.0568, 0.1087, 0.2083, 0.3679, 0.6076", \
            "0.0173, 0.0239, 0.0353, 0.0568, 0.1087, 0.2083, 0.3679, 0.6076", \
            "0.0173, 0.0239, 0.0353, 0.0568, 0.1087, 0.2083, 0.3679, 0.6076", \
            "0.0175, 0.0241, 0.0354, 0.0569, 0.1088, 0.2083, 0.3679, 0.6075", \
            "0.0181, 0.0246, 0.0357, 0.0571, 0.1088, 0.2083, 0.3679, 0.6076", \
            "0.0190, 0.0254, 0.0363, 0.0574, 0.1089, 0.2083, 0.3679, 0.6076" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1503, 0.1586, 0.1689, 0.1839, 0.2145, 0.2698, 0.3577, 0.4892", \
            "0.1640, 0.1723, 0.1827, 0.1976, 0.2282, 0.2835, 0.3714, 0.5030", \
            "0.1851, 0.1934, 0.2037, 0.2187, 0.2492, 0.3046, 0.3924, 0.5240", \
            "0.2174, 0.2257, 0.2361, 0.2510, 0.2816, 0.3369, 0.4248, 0.5564", \
            "0.2620, 0.2703, 0.2807, 0.2956, 0.3262, 0.3815, 0.4694, 0.6010", \
            "0.3211, 0.3294, 0.3397, 0.3547, 0.3852, 0.4406, 0.5285, 0.6600", \
            "0.3894, 0.3977, 0.4080, 0.4229, 0.4535, 0.5088, 0.5967, 0.7283", \
            "0.4579, 0.4662, 0.4765, 0.4914, 0.5220, 0.5773, 0.6652, 0.7968" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0153, 0.0212, 0.0304, 0.0465, 0.0845, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0212, 0.0304, 0.0465, 0.0845, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0212, 0.0304, 0.0465, 0.0845, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0212, 0.0304, 0.0465, 0.0845, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0212, 0.0304, 0.0465, 0.0844, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0212, 0.0304, 0.0465, 0.0845, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0211, 0.0303, 0.0465, 0.0845, 0.1579, 0.2764, 0.4543", \
            "0.0153, 0.0211, 0.0303, 0.0465, 0.0844, 0.1579, 0.2764, 0.4543" \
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
            "0.2160, 0.2242, 0.2345, 0.2494, 0.2800, 0.3354, 0.4234, 0.5550", \
            "0.2294, 0.2377, 0.2479, 0.2628, 0.2934, 0.3488, 0.4368, 0.5684", \
            "0.2512, 0.2594, 0.2697, 0.2846, 0.3152, 0.3706, 0.4585, 0.5902", \
            "0.2942, 0.3024, 0.3127, 0.3276, 0.3582, 0.4136, 0.5016, 0.6332", \
            "0.3677, 0.3759, 0.3862, 0.4011, 0.4317, 0.4871, 0.5752, 0.7068", \
            "0.4719, 0.4801, 0.4904, 0.5053, 0.5360, 0.5914, 0.6795, 0.8112", \
            "0.5967, 0.6050, 0.6153, 0.6303, 0.6609, 0.7165, 0.8046, 0.9364", \
            "0.7244, 0.7327, 0.7430, 0.7580, 0.7887, 0.8443, 0.9325, 1.0643" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0164, 0.0221, 0.0312, 0.0471, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0164, 0.0221, 0.0312, 0.0471, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0164, 0.0221, 0.0312, 0.0471, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0164, 0.0221, 0.0312, 0.0471, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0164, 0.0221, 0.0312, 0.0471, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0164, 0.0222, 0.0312, 0.0471, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0165, 0.0222, 0.0313, 0.0472, 0.0848, 0.1580, 0.2764, 0.4543", \
            "0.0166, 0.0223, 0.0313, 0.0472, 0.0848, 0.1580, 0.2764, 0.4543" \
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
            "0.0850, 0.0955, 0.1270, 0.1793, 0.2198, 0.2535, 0.3078, 0.3520, 0.4148, 0.4668, 0.5295, 0.5833" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1463, 0.1448, 0.1478, 0.1833, 0.2125, 0.2360, 0.2730, 0.3023, 0.3430, 0.3750, 0.4120, 0.4418" \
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
          index_2 ("0.0186, 0.1593, 0.2296, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0480, -0.0995, -0.1187, -0.1345, -0.1647, -0.1872, -0.2207, -0.2677, -0.2985", \
            "-0.0387, -0.0900, -0.1097, -0.1262, -0.1585, -0.1825, -0.2172, -0.2657, -0.2970", \
            "-0.0330, -0.0840, -0.1040, -0.1210, -0.1545, -0.1802, -0.2177, -0.2687, -0.3015", \
            "-0.0197, -0.0702, -0.0907, -0.1082, -0.1437, -0.1720, -0.2160, -0.2802, -0.3217", \
            "-0.0100, -0.0602, -0.0810, -0.0985, -0.1342, -0.1630, -0.2085, -0.2777, -0.3257", \
            "0.0098, -0.0400, -0.0610, -0.0787, -0.1142, -0.1432, -0.1897, -0.2627, -0.3157", \
            "0.0253, -0.0242, -0.0452, -0.0630, -0.0987, -0.1277, -0.1742, -0.2482, -0.3030", \
            "0.0458, -0.0032, -0.0242, -0.0422, -0.0782, -0.1070, -0.1537, -0.2282, -0.2840", \
            "0.0628, 0.0138, -0.0070, -0.0250, -0.0612, -0.0900, -0.1367, -0.2115, -0.2680" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.2296, 0.3000, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "-0.0215, -0.0517, -0.0790, -0.1005, -0.1182, -0.1520, -0.1770, -0.1975, -0.2150, -0.2465, -0.2725, -0.3145", \
            "-0.0072, -0.0370, -0.0647, -0.0872, -0.1062, -0.1432, -0.1710, -0.1940, -0.2132, -0.2477, -0.2760, -0.3217", \
            "0.0053, -0.0242, -0.0522, -0.0752, -0.0950, -0.1340, -0.1645, -0.1895, -0.2110, -0.2495, -0.2807, -0.3307", \
            "0.0233, -0.0060, -0.0337, -0.0577, -0.0780, -0.1192, -0.1520, -0.1795, -0.2035, -0.2465, -0.2822, -0.3400", \
            "0.0380, 0.0088, -0.0192, -0.0432, -0.0640, -0.1062, -0.1405, -0.1692, -0.1945, -0.2402, -0.2782, -0.3407", \
            "0.0615, 0.0320, 0.0043, -0.0202, -0.0412, -0.0847, -0.1202, -0.1507, -0.1772, -0.2262, -0.2675, -0.3352", \
            "0.0858, 0.0563, 0.0288, 0.0043, -0.0172, -0.0615, -0.0980, -0.1295, -0.1575, -0.2090, -0.2525, -0.3247", \
            "0.1058, 0.0765, 0.0490, 0.0245, 0.0030, -0.0420, -0.0792, -0.1112, -0.1400, -0.1930, -0.2382, -0.3135", \
            "0.1233, 0.0938, 0.0665, 0.0420, 0.0205, -0.0247, -0.0622, -0.0950, -0.1240, -0.1785, -0.2247, -0.3022", \
            "0.1388, 0.1095, 0.0823, 0.0578, 0.0363, -0.0092, -0.0470, -0.0800, -0.1095, -0.1647, -0.2120, -0.2912", \
            "0.1613, 0.1323, 0.1053, 0.0808, 0.0593, 0.0138, -0.0245, -0.0577, -0.0877, -0.1440, -0.1922, -0.2740", \
            "0.1813, 0.1523, 0.1255, 0.1013, 0.0798, 0.0340, -0.0042, -0.0377, -0.0680, -0.1250, -0.1742, -0.2577", \
            "0.1995, 0.1705, 0.1440, 0.1198, 0.0983, 0.0528, 0.0143, -0.0195, -0.0497, -0.1075, -0.1572, -0.2420", \
            "0.2080, 0.1790, 0.1525, 0.1285, 0.1070, 0.0615, 0.0230, -0.0107, -0.0412, -0.0990, -0.1492, -0.2345", \
            "0.2160, 0.1873, 0.1608, 0.1370, 0.1153, 0.0698, 0.0315, -0.0025, -0.0330, -0.0910, -0.1415, -0.2272" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.3250, 0.4000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.1593, 0.2296, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1220, 0.1758, 0.2008, 0.2243, 0.2733, 0.3138, 0.3798, 0.4853, 0.5648", \
            "0.0925, 0.1460, 0.1713, 0.1943, 0.2420, 0.2818, 0.3463, 0.4493, 0.5268", \
            "0.0695, 0.1223, 0.1463, 0.1683, 0.2133, 0.2510, 0.3123, 0.4115, 0.4863", \
            "0.0620, 0.1145, 0.1380, 0.1595, 0.2038, 0.2405, 0.3010, 0.3983, 0.4723", \
            "0.0555, 0.1078, 0.1310, 0.1520, 0.1955, 0.2318, 0.2913, 0.3873, 0.4603", \
            "0.0290, 0.0800, 0.1025, 0.1225, 0.1638, 0.1980, 0.2540, 0.3453, 0.4153", \
            "0.0183, 0.0690, 0.0913, 0.1110, 0.1518, 0.1853, 0.2403, 0.3300, 0.3988", \
            "0.0085, 0.0593, 0.0815, 0.1010, 0.1413, 0.1743, 0.2283, 0.3168, 0.3848", \
            "-0.0052, 0.0453, 0.0673, 0.0865, 0.1263, 0.1585, 0.2115, 0.2983, 0.3650", \
            "-0.0170, 0.0333, 0.0550, 0.0740, 0.1133, 0.1453, 0.1973, 0.2828, 0.3485", \
            "-0.0275, 0.0225, 0.0440, 0.0630, 0.1020, 0.1338, 0.1853, 0.2695, 0.3345", \
            "-0.0370, 0.0128, 0.0343, 0.0533, 0.0920, 0.1235, 0.1745, 0.2578, 0.3223" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.5269, 1.8537, 2.0171, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.3875, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "0.1168, 0.1468, 0.1763, 0.2293, 0.2578, 0.2835, 0.3283, 0.3670, 0.4015, 0.4663, 0.5218, 0.6165", \
            "0.0805, 0.1105, 0.1400, 0.1935, 0.2228, 0.2485, 0.2935, 0.3325, 0.3670, 0.4313, 0.4865, 0.5800", \
            "0.0565, 0.0865, 0.1165, 0.1700, 0.1993, 0.2250, 0.2705, 0.3095, 0.3440, 0.4085, 0.4633, 0.5560", \
            "0.0380, 0.0680, 0.0980, 0.1515, 0.1808, 0.2068, 0.2523, 0.2915, 0.3263, 0.3908, 0.4458, 0.5380", \
            "0.0090, 0.0390, 0.0688, 0.1220, 0.1513, 0.1775, 0.2230, 0.2628, 0.2978, 0.3630, 0.4185, 0.5113", \
            "-0.0207, 0.0093, 0.0385, 0.0915, 0.1208, 0.1468, 0.1928, 0.2325, 0.2678, 0.3338, 0.3898, 0.4835", \
            "-0.0445, -0.0147, 0.0143, 0.0665, 0.0958, 0.1220, 0.1678, 0.2078, 0.2433, 0.3095, 0.3660, 0.4608", \
            "-0.0830, -0.0535, -0.0250, 0.0270, 0.0558, 0.0818, 0.1278, 0.1678, 0.2035, 0.2703, 0.3273, 0.4233", \
            "-0.1087, -0.0792, -0.0510, 0.0005, 0.0293, 0.0550, 0.1008, 0.1408, 0.1765, 0.2435, 0.3010, 0.3978", \
            "-0.1312, -0.1017, -0.0735, -0.0225, 0.0060, 0.0318, 0.0775, 0.1173, 0.1533, 0.2203, 0.2780, 0.3753", \
            "-0.1415, -0.1120, -0.0837, -0.0330, -0.0045, 0.0213, 0.0668, 0.1068, 0.1425, 0.2098, 0.2675, 0.3648", \
            "-0.1512, -0.1217, -0.0937, -0.0430, -0.0145, 0.0113, 0.0565, 0.0965, 0.1323, 0.1995, 0.2573, 0.3550", \
            "-0.1605, -0.1310, -0.1030, -0.0522, -0.0240, 0.0015, 0.0470, 0.0868, 0.1225, 0.1898, 0.2478, 0.3455", \
            "-0.1692, -0.1397, -0.1117, -0.0615, -0.0332, -0.0075, 0.0378, 0.0775, 0.1133, 0.1805, 0.2385, 0.3363" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00460;
      rise_capacitance : 0.00449;
      fall_capacitance : 0.00470;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1313, 0.1570, 0.1815, 0.2270, 0.2745, 0.3148, 0.3833, 0.5030, 0.6030", \
            "0.1018, 0.1273, 0.1518, 0.1970, 0.2438, 0.2833, 0.3510, 0.4698, 0.5690", \
            "0.0788, 0.1043, 0.1285, 0.1720, 0.2170, 0.2550, 0.3205, 0.4365, 0.5340", \
            "0.0650, 0.0903, 0.1143, 0.1570, 0.2008, 0.2380, 0.3018, 0.4158, 0.5120", \
            "0.0385, 0.0638, 0.0873, 0.1290, 0.1715, 0.2073, 0.2693, 0.3798, 0.4743", \
            "0.0180, 0.0433, 0.0668, 0.1083, 0.1500, 0.1855, 0.2460, 0.3553, 0.4488", \
            "-0.0075, 0.0175, 0.0408, 0.0823, 0.1235, 0.1583, 0.2178, 0.3250, 0.4178", \
            "-0.0275, -0.0025, 0.0208, 0.0618, 0.1030, 0.1375, 0.1960, 0.3020, 0.3940" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "-0.1005, -0.1507, -0.1950, -0.2767, -0.3397, -0.5370", \
            "-0.0872, -0.1375, -0.1812, -0.2625, -0.3250, -0.5225", \
            "-0.0790, -0.1290, -0.1725, -0.2525, -0.3145, -0.5112", \
            "-0.0607, -0.1100, -0.1520, -0.2297, -0.2907, -0.4857", \
            "-0.0485, -0.0972, -0.1390, -0.2155, -0.2752, -0.4697", \
            "-0.0357, -0.0842, -0.1255, -0.2010, -0.2602, -0.4540", \
            "-0.0250, -0.0735, -0.1147, -0.1897, -0.2485, -0.4415", \
            "-0.0075, -0.0560, -0.0970, -0.1715, -0.2295, -0.4217", \
            "0.0150, -0.0332, -0.0742, -0.1485, -0.2060, -0.3977", \
            "0.0330, -0.0150, -0.0560, -0.1302, -0.1875, -0.3790" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1103, 0.1375, 0.1833, 0.2298, 0.2698, 0.3040, 0.3338, 0.3853, 0.4288, 0.4668, 0.5310, 0.5783, 0.6200, 0.6920, 0.7798, 0.8563" \
          );
        }
      }
    }
  }
}
