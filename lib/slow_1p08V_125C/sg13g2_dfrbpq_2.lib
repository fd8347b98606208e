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
            "0.2416, 0.2556, 0.2731, 0.3000, 0.3584, 0.4666, 0.6393, 0.8981", \
            "0.2553, 0.2693, 0.2869, 0.3138, 0.3721, 0.4804, 0.6530, 0.9119", \
            "0.2778, 0.2918, 0.3094, 0.3363, 0.3946, 0.5029, 0.6755, 0.9344", \
            "0.3196, 0.3337, 0.3512, 0.3781, 0.4364, 0.5447, 0.7174, 0.9762", \
            "0.3845, 0.3985, 0.4161, 0.4430, 0.5013, 0.6096, 0.7822, 1.0411", \
            "0.4771, 0.4911, 0.5087, 0.5356, 0.5939, 0.7021, 0.8748, 1.1336", \
            "0.5911, 0.6053, 0.6229, 0.6497, 0.7081, 0.8163, 0.9890, 1.2479", \
            "0.7092, 0.7236, 0.7413, 0.7682, 0.8265, 0.9348, 1.1075, 1.3663" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0268, 0.0369, 0.0545, 0.0880, 0.1683, 0.3220, 0.5688, 0.9392", \
            "0.0268, 0.0369, 0.0545, 0.0880, 0.1683, 0.3220, 0.5688, 0.9392", \
            "0.0268, 0.0369, 0.0545, 0.0880, 0.1683, 0.3220, 0.5688, 0.9392", \
            "0.0268, 0.0369, 0.0546, 0.0880, 0.1683, 0.3220, 0.5688, 0.9392", \
            "0.0269, 0.0370, 0.0546, 0.0880, 0.1683, 0.3220, 0.5688, 0.9392", \
            "0.0270, 0.0371, 0.0546, 0.0880, 0.1683, 0.3220, 0.5688, 0.9392", \
            "0.0274, 0.0374, 0.0549, 0.0882, 0.1684, 0.3220, 0.5688, 0.9392", \
            "0.0284, 0.0382, 0.0554, 0.0885, 0.1685, 0.3221, 0.5688, 0.9392" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2354, 0.2486, 0.2651, 0.2895, 0.3400, 0.4324, 0.5792, 0.7992", \
            "0.2493, 0.2624, 0.2790, 0.3033, 0.3538, 0.4462, 0.5931, 0.8131", \
            "0.2721, 0.2852, 0.3018, 0.3261, 0.3766, 0.4690, 0.6159, 0.8359", \
            "0.3144, 0.3275, 0.3441, 0.3684, 0.4190, 0.5113, 0.6582, 0.8782", \
            "0.3775, 0.3907, 0.4072, 0.4316, 0.4821, 0.5744, 0.7213, 0.9414", \
            "0.4644, 0.4776, 0.4941, 0.5185, 0.5690, 0.6614, 0.8082, 1.0282", \
            "0.5664, 0.5796, 0.5961, 0.6205, 0.6710, 0.7634, 0.9102, 1.1303", \
            "0.6684, 0.6815, 0.6981, 0.7224, 0.7729, 0.8653, 1.0122, 1.2322" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0240, 0.0335, 0.0486, 0.0754, 0.1388, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0335, 0.0486, 0.0754, 0.1388, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0335, 0.0486, 0.0754, 0.1388, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0335, 0.0486, 0.0755, 0.1388, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0335, 0.0486, 0.0754, 0.1388, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0335, 0.0486, 0.0754, 0.1388, 0.2608, 0.4574, 0.7526", \
            "0.0240, 0.0334, 0.0486, 0.0754, 0.1388, 0.2609, 0.4574, 0.7526", \
            "0.0240, 0.0334, 0.0485, 0.0754, 0.1388, 0.2609, 0.4574, 0.7526" \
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
            "0.3391, 0.3521, 0.3686, 0.3929, 0.4435, 0.5360, 0.6831, 0.9033", \
            "0.3531, 0.3661, 0.3826, 0.4069, 0.4575, 0.5500, 0.6971, 0.9173", \
            "0.3758, 0.3889, 0.4053, 0.4296, 0.4802, 0.5727, 0.7198, 0.9400", \
            "0.4218, 0.4348, 0.4513, 0.4755, 0.5261, 0.6187, 0.7657, 0.9859", \
            "0.5110, 0.5240, 0.5405, 0.5648, 0.6154, 0.7079, 0.8549, 1.0751", \
            "0.6570, 0.6700, 0.6865, 0.7108, 0.7614, 0.8540, 1.0012, 1.2214", \
            "0.8404, 0.8534, 0.8699, 0.8943, 0.9449, 1.0376, 1.1849, 1.4053", \
            "1.0309, 1.0440, 1.0605, 1.0848, 1.1356, 1.2283, 1.3757, 1.5962" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0259, 0.0351, 0.0500, 0.0764, 0.1393, 0.2611, 0.4575, 0.7526", \
            "0.0259, 0.0351, 0.0500, 0.0764, 0.1393, 0.2611, 0.4575, 0.7526", \
            "0.0259, 0.0351, 0.0500, 0.0764, 0.1393, 0.2611, 0.4575, 0.7526", \
            "0.0259, 0.0351, 0.0500, 0.0764, 0.1393, 0.2611, 0.4575, 0.7526", \
            "0.0259, 0.0351, 0.0500, 0.0764, 0.1393, 0.2611, 0.4575, 0.7526", \
            "0.0259, 0.0351, 0.0500, 0.0764, 0.1393, 0.2611, 0.4574, 0.7526", \
            "0.0260, 0.0352, 0.0500, 0.0765, 0.1393, 0.2611, 0.4574, 0.7526", \
            "0.0261, 0.0353, 0.0501, 0.0765, 0.1393, 0.2611, 0.4575, 0.7526" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00356;
      rise_capacitance : 0.00356;
      fall_capacitance : 0.00356;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 1.7518, 2.0037, 2.5074");
          values ( \
            "0.1358, 0.1418, 0.1680, 0.2360, 0.2928, 0.3410, 0.3830, 0.4205, 0.4855, 0.5343, 0.5778, 0.6535, 0.7013, 0.7448, 0.8223" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.2355, 0.2343, 0.2325, 0.2560, 0.2980, 0.3340, 0.3920, 0.4378, 0.5015, 0.5525, 0.6128, 0.6620" \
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
          index_1 ("0.0186, 0.0593, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0755, -0.1030, -0.1310, -0.1797, -0.2235, -0.2575, -0.3095, -0.3865, -0.4400", \
            "-0.0650, -0.0925, -0.1202, -0.1700, -0.2160, -0.2512, -0.3047, -0.3830, -0.4377", \
            "-0.0560, -0.0832, -0.1110, -0.1610, -0.2080, -0.2450, -0.3002, -0.3795, -0.4350", \
            "-0.0445, -0.0717, -0.0992, -0.1497, -0.1987, -0.2382, -0.2990, -0.3842, -0.4417", \
            "-0.0367, -0.0640, -0.0910, -0.1420, -0.1920, -0.2330, -0.2977, -0.3930, -0.4552", \
            "-0.0237, -0.0510, -0.0780, -0.1290, -0.1797, -0.2217, -0.2900, -0.3955, -0.4697", \
            "-0.0097, -0.0370, -0.0640, -0.1145, -0.1660, -0.2085, -0.2780, -0.3885, -0.4695", \
            "0.0020, -0.0250, -0.0517, -0.1025, -0.1542, -0.1967, -0.2667, -0.3792, -0.4632", \
            "0.0225, -0.0045, -0.0312, -0.0817, -0.1340, -0.1765, -0.2467, -0.3610, -0.4472", \
            "0.0498, 0.0230, -0.0037, -0.0540, -0.1065, -0.1495, -0.2197, -0.3342, -0.4220", \
            "0.0723, 0.0455, 0.0190, -0.0310, -0.0835, -0.1267, -0.1972, -0.3117, -0.3997" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.1750, 0.2500, 0.4000, 0.5000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.0171, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.3875, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "-0.0297, -0.0615, -0.0927, -0.1472, -0.1740, -0.1967, -0.2342, -0.2642, -0.2900, -0.3355, -0.3727, -0.4325", \
            "-0.0142, -0.0457, -0.0770, -0.1325, -0.1602, -0.1840, -0.2237, -0.2560, -0.2830, -0.3307, -0.3697, -0.4322", \
            "0.0000, -0.0312, -0.0622, -0.1185, -0.1472, -0.1722, -0.2147, -0.2495, -0.2790, -0.3305, -0.3717, -0.4375", \
            "0.0240, -0.0070, -0.0377, -0.0945, -0.1242, -0.1507, -0.1962, -0.2345, -0.2675, -0.3260, -0.3732, -0.4472", \
            "0.0443, 0.0133, -0.0175, -0.0747, -0.1050, -0.1320, -0.1792, -0.2195, -0.2545, -0.3177, -0.3695, -0.4517", \
            "0.0773, 0.0460, 0.0153, -0.0420, -0.0730, -0.1007, -0.1497, -0.1920, -0.2292, -0.2975, -0.3542, -0.4465", \
            "0.0958, 0.0643, 0.0335, -0.0237, -0.0550, -0.0830, -0.1327, -0.1757, -0.2140, -0.2842, -0.3430, -0.4392", \
            "0.1120, 0.0805, 0.0498, -0.0075, -0.0387, -0.0672, -0.1172, -0.1610, -0.1997, -0.2717, -0.3322, -0.4312", \
            "0.1405, 0.1093, 0.0783, 0.0210, -0.0107, -0.0392, -0.0900, -0.1345, -0.1745, -0.2485, -0.3112, -0.4150", \
            "0.1653, 0.1338, 0.1030, 0.0458, 0.0140, -0.0150, -0.0662, -0.1112, -0.1517, -0.2275, -0.2920, -0.3987", \
            "0.1870, 0.1558, 0.1250, 0.0678, 0.0358, 0.0068, -0.0447, -0.0902, -0.1310, -0.2080, -0.2737, -0.3832", \
            "0.2188, 0.1875, 0.1568, 0.0998, 0.0678, 0.0385, -0.0135, -0.0592, -0.1007, -0.1787, -0.2460, -0.3587", \
            "0.2468, 0.2155, 0.1848, 0.1280, 0.0960, 0.0668, 0.0145, -0.0317, -0.0735, -0.1525, -0.2205, -0.3355", \
            "0.2598, 0.2285, 0.1978, 0.1413, 0.1093, 0.0800, 0.0275, -0.0187, -0.0607, -0.1400, -0.2085, -0.3242", \
            "0.2720, 0.2410, 0.2103, 0.1538, 0.1218, 0.0925, 0.0400, -0.0062, -0.0482, -0.1280, -0.1970, -0.3135", \
            "0.2838, 0.2528, 0.2220, 0.1658, 0.1340, 0.1045, 0.0520, 0.0055, -0.0365, -0.1165, -0.1857, -0.3030", \
            "0.2953, 0.2643, 0.2335, 0.1773, 0.1455, 0.1163, 0.0638, 0.0170, -0.0250, -0.1052, -0.1747, -0.2925" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.3250, 0.4000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.2095, 0.2655, 0.3215, 0.3863, 0.4440, 0.5410, 0.7033, 0.8290", \
            "0.1720, 0.2280, 0.2840, 0.3493, 0.4065, 0.5028, 0.6630, 0.7875", \
            "0.1360, 0.1918, 0.2473, 0.3105, 0.3658, 0.4588, 0.6143, 0.7353", \
            "0.1248, 0.1805, 0.2355, 0.2978, 0.3520, 0.4435, 0.5968, 0.7163", \
            "0.1155, 0.1708, 0.2255, 0.2873, 0.3405, 0.4308, 0.5818, 0.7000", \
            "0.0788, 0.1335, 0.1868, 0.2458, 0.2965, 0.3818, 0.5255, 0.6383", \
            "0.0643, 0.1190, 0.1718, 0.2298, 0.2800, 0.3638, 0.5048, 0.6155", \
            "0.0513, 0.1058, 0.1585, 0.2158, 0.2653, 0.3480, 0.4868, 0.5960", \
            "0.0323, 0.0868, 0.1390, 0.1958, 0.2445, 0.3255, 0.4618, 0.5688", \
            "0.0155, 0.0698, 0.1218, 0.1780, 0.2263, 0.3063, 0.4403, 0.5458", \
            "0.0005, 0.0545, 0.1065, 0.1623, 0.2100, 0.2893, 0.4213, 0.5255", \
            "-0.0132, 0.0410, 0.0925, 0.1480, 0.1955, 0.2740, 0.4045, 0.5075" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.5000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0538, 0.0890, 0.1241, 0.1593, 0.3000, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "0.1913, 0.2070, 0.2228, 0.2388, 0.2545, 0.3163, 0.3865, 0.4495, 0.5050, 0.5550, 0.6493, 0.7305, 0.8683", \
            "0.1523, 0.1680, 0.1838, 0.1998, 0.2155, 0.2775, 0.3480, 0.4115, 0.4673, 0.5173, 0.6115, 0.6923, 0.8293", \
            "0.0920, 0.1078, 0.1235, 0.1395, 0.1555, 0.2180, 0.2890, 0.3530, 0.4093, 0.4598, 0.5545, 0.6358, 0.7723", \
            "0.0498, 0.0655, 0.0815, 0.0975, 0.1135, 0.1758, 0.2465, 0.3108, 0.3673, 0.4180, 0.5133, 0.5950, 0.7320", \
            "0.0268, 0.0423, 0.0583, 0.0743, 0.0903, 0.1525, 0.2230, 0.2873, 0.3438, 0.3948, 0.4903, 0.5725, 0.7098", \
            "0.0063, 0.0220, 0.0378, 0.0538, 0.0698, 0.1318, 0.2023, 0.2663, 0.3228, 0.3738, 0.4698, 0.5520, 0.6900", \
            "-0.0290, -0.0132, 0.0025, 0.0183, 0.0343, 0.0955, 0.1658, 0.2298, 0.2863, 0.3373, 0.4338, 0.5165, 0.6553", \
            "-0.0592, -0.0435, -0.0277, -0.0120, 0.0038, 0.0648, 0.1345, 0.1983, 0.2550, 0.3060, 0.4025, 0.4855, 0.6253", \
            "-0.0857, -0.0700, -0.0542, -0.0385, -0.0227, 0.0378, 0.1070, 0.1708, 0.2273, 0.2783, 0.3750, 0.4583, 0.5985", \
            "-0.1237, -0.1080, -0.0922, -0.0765, -0.0610, -0.0007, 0.0680, 0.1315, 0.1878, 0.2388, 0.3355, 0.4190, 0.5600", \
            "-0.1567, -0.1410, -0.1252, -0.1095, -0.0940, -0.0342, 0.0343, 0.0975, 0.1535, 0.2045, 0.3013, 0.3850, 0.5263", \
            "-0.1860, -0.1702, -0.1547, -0.1390, -0.1232, -0.0637, 0.0045, 0.0670, 0.1230, 0.1740, 0.2705, 0.3543, 0.4960", \
            "-0.2125, -0.1967, -0.1812, -0.1655, -0.1500, -0.0905, -0.0227, 0.0398, 0.0955, 0.1463, 0.2428, 0.3268, 0.4685" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00433;
      rise_capacitance : 0.00423;
      fall_capacitance : 0.00443;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.2243, 0.2803, 0.3333, 0.4528, 0.5500, 0.7195, 0.8600", \
            "0.1868, 0.2425, 0.2958, 0.4150, 0.5120, 0.6810, 0.8208", \
            "0.1508, 0.2065, 0.2595, 0.3758, 0.4703, 0.6355, 0.7733", \
            "0.1303, 0.1858, 0.2383, 0.3523, 0.4448, 0.6068, 0.7423", \
            "0.0938, 0.1490, 0.2005, 0.3115, 0.4008, 0.5573, 0.6885", \
            "0.0663, 0.1215, 0.1728, 0.2823, 0.3698, 0.5233, 0.6525", \
            "0.0305, 0.0855, 0.1365, 0.2450, 0.3310, 0.4818, 0.6088", \
            "0.0018, 0.0568, 0.1078, 0.2155, 0.3008, 0.4495, 0.5748" \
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
            "-0.1710, -0.2267, -0.2800, -0.3947, -0.4855, -0.7670", \
            "-0.1427, -0.1987, -0.2517, -0.3655, -0.4555, -0.7365", \
            "-0.1162, -0.1720, -0.2242, -0.3355, -0.4235, -0.7007", \
            "-0.0987, -0.1542, -0.2062, -0.3157, -0.4025, -0.6772", \
            "-0.0660, -0.1212, -0.1725, -0.2800, -0.3650, -0.6352", \
            "-0.0417, -0.0970, -0.1480, -0.2547, -0.3387, -0.6062", \
            "-0.0107, -0.0657, -0.1165, -0.2232, -0.3065, -0.5712", \
            "0.0143, -0.0407, -0.0915, -0.1980, -0.2810, -0.5440" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.7000, 0.8000, 0.9750, 1.1500, 1.3250, 1.5000, 1.7518, 2.0037, 2.2555, 2.5074");
          values ( \
            "0.1673, 0.1955, 0.2420, 0.2900, 0.3393, 0.3880, 0.4320, 0.5090, 0.5750, 0.6333, 0.6860, 0.7343, 0.8103, 0.8775, 0.9380, 0.9930, 1.0645, 1.1288, 1.1873, 1.2410" \
          );
        }
      }
    }
  }
}
