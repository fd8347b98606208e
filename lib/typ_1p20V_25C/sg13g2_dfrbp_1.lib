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
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1789, 0.1928, 0.2122, 0.2450, 0.3187, 0.4564, 0.6767, 1.0069", \
            "0.1926, 0.2065, 0.2259, 0.2587, 0.3323, 0.4701, 0.6903, 1.0206", \
            "0.2135, 0.2274, 0.2468, 0.2796, 0.3532, 0.4910, 0.7112, 1.0415", \
            "0.2466, 0.2605, 0.2799, 0.3127, 0.3864, 0.5241, 0.7444, 1.0746", \
            "0.2938, 0.3077, 0.3271, 0.3599, 0.4335, 0.5713, 0.7915, 1.1218", \
            "0.3596, 0.3735, 0.3929, 0.4257, 0.4993, 0.6371, 0.8573, 1.1876", \
            "0.4410, 0.4550, 0.4744, 0.5072, 0.5808, 0.7186, 0.9388, 1.2691", \
            "0.5270, 0.5411, 0.5605, 0.5933, 0.6669, 0.8047, 1.0250, 1.3553" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0193, 0.0319, 0.0566, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0193, 0.0319, 0.0566, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0193, 0.0319, 0.0567, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0193, 0.0319, 0.0567, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0193, 0.0319, 0.0567, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0194, 0.0319, 0.0567, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0197, 0.0321, 0.0568, 0.1026, 0.2085, 0.4080, 0.7276, 1.2071", \
            "0.0206, 0.0327, 0.0570, 0.1027, 0.2085, 0.4080, 0.7276, 1.2071" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1589, 0.1711, 0.1875, 0.2141, 0.2728, 0.3825, 0.5578, 0.8207", \
            "0.1726, 0.1849, 0.2013, 0.2278, 0.2865, 0.3962, 0.5715, 0.8344", \
            "0.1937, 0.2059, 0.2224, 0.2489, 0.3076, 0.4173, 0.5926, 0.8555", \
            "0.2263, 0.2385, 0.2549, 0.2814, 0.3401, 0.4498, 0.6251, 0.8880", \
            "0.2713, 0.2835, 0.2999, 0.3264, 0.3851, 0.4948, 0.6701, 0.9330", \
            "0.3310, 0.3432, 0.3597, 0.3862, 0.4449, 0.5546, 0.7299, 0.9928", \
            "0.4000, 0.4123, 0.4287, 0.4552, 0.5139, 0.6236, 0.7989, 1.0618", \
            "0.4692, 0.4814, 0.4977, 0.5242, 0.5830, 0.6927, 0.8680, 1.1309" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0152, 0.0258, 0.0444, 0.0782, 0.1566, 0.3047, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0782, 0.1565, 0.3047, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0781, 0.1565, 0.3047, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0781, 0.1566, 0.3047, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0781, 0.1565, 0.3047, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0782, 0.1565, 0.3046, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0781, 0.1565, 0.3047, 0.5420, 0.8981", \
            "0.0152, 0.0258, 0.0444, 0.0781, 0.1565, 0.3047, 0.5420, 0.8981" \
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
            "0.2366, 0.2496, 0.2664, 0.2931, 0.3520, 0.4617, 0.6370, 0.8998", \
            "0.2498, 0.2628, 0.2796, 0.3063, 0.3652, 0.4749, 0.6502, 0.9130", \
            "0.2711, 0.2841, 0.3009, 0.3276, 0.3865, 0.4962, 0.6715, 0.9343", \
            "0.3065, 0.3195, 0.3363, 0.3631, 0.4219, 0.5316, 0.7069, 0.9698", \
            "0.3797, 0.3919, 0.4082, 0.4347, 0.4935, 0.6033, 0.7787, 1.0417", \
            "0.4845, 0.4967, 0.5131, 0.5396, 0.5984, 0.7082, 0.8837, 1.1467", \
            "0.6106, 0.6228, 0.6392, 0.6658, 0.7246, 0.8345, 1.0100, 1.2732", \
            "0.7400, 0.7522, 0.7686, 0.7952, 0.8541, 0.9640, 1.1396, 1.4028" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0179, 0.0279, 0.0458, 0.0790, 0.1569, 0.3049, 0.5420, 0.8981", \
            "0.0179, 0.0279, 0.0458, 0.0790, 0.1569, 0.3049, 0.5420, 0.8981", \
            "0.0179, 0.0279, 0.0458, 0.0790, 0.1569, 0.3049, 0.5420, 0.8981", \
            "0.0179, 0.0279, 0.0458, 0.0790, 0.1569, 0.3049, 0.5420, 0.8981", \
            "0.0179, 0.0279, 0.0458, 0.0790, 0.1569, 0.3049, 0.5420, 0.8981", \
            "0.0179, 0.0280, 0.0458, 0.0790, 0.1569, 0.3048, 0.5420, 0.8981", \
            "0.0180, 0.0280, 0.0459, 0.0790, 0.1569, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0281, 0.0459, 0.0791, 0.1569, 0.3049, 0.5420, 0.8981" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1227, 0.1427, 0.1679, 0.2046, 0.2796, 0.4177, 0.6381, 0.9684", \
            "0.1364, 0.1564, 0.1816, 0.2183, 0.2933, 0.4314, 0.6518, 0.9822", \
            "0.1575, 0.1775, 0.2027, 0.2394, 0.3144, 0.4525, 0.6729, 1.0032", \
            "0.1900, 0.2101, 0.2353, 0.2719, 0.3469, 0.4850, 0.7054, 1.0358", \
            "0.2350, 0.2550, 0.2803, 0.3169, 0.3919, 0.5300, 0.7504, 1.0807", \
            "0.2948, 0.3148, 0.3400, 0.3767, 0.4517, 0.5898, 0.8102, 1.1405", \
            "0.3639, 0.3838, 0.4089, 0.4456, 0.5206, 0.6587, 0.8791, 1.2095", \
            "0.4331, 0.4529, 0.4779, 0.5145, 0.5894, 0.7275, 0.9479, 1.2783" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0247, 0.0424, 0.0679, 0.1106, 0.2120, 0.4097, 0.7290, 1.2085", \
            "0.0247, 0.0424, 0.0679, 0.1106, 0.2120, 0.4097, 0.7290, 1.2085", \
            "0.0247, 0.0423, 0.0679, 0.1105, 0.2120, 0.4097, 0.7290, 1.2085", \
            "0.0247, 0.0423, 0.0679, 0.1106, 0.2120, 0.4097, 0.7290, 1.2085", \
            "0.0247, 0.0424, 0.0679, 0.1105, 0.2120, 0.4097, 0.7290, 1.2085", \
            "0.0246, 0.0424, 0.0680, 0.1106, 0.2121, 0.4096, 0.7290, 1.2085", \
            "0.0245, 0.0423, 0.0679, 0.1106, 0.2121, 0.4097, 0.7290, 1.2085", \
            "0.0246, 0.0422, 0.0677, 0.1104, 0.2120, 0.4096, 0.7290, 1.2085" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1365, 0.1609, 0.1895, 0.2260, 0.2913, 0.4030, 0.5787, 0.8417", \
            "0.1502, 0.1746, 0.2031, 0.2397, 0.3050, 0.4167, 0.5923, 0.8554", \
            "0.1711, 0.1955, 0.2240, 0.2606, 0.3259, 0.4376, 0.6133, 0.8763", \
            "0.2042, 0.2286, 0.2571, 0.2937, 0.3591, 0.4707, 0.6464, 0.9095", \
            "0.2514, 0.2756, 0.3042, 0.3408, 0.4062, 0.5180, 0.6937, 0.9567", \
            "0.3171, 0.3414, 0.3699, 0.4066, 0.4720, 0.5838, 0.7595, 1.0226", \
            "0.3975, 0.4224, 0.4512, 0.4881, 0.5537, 0.6655, 0.8413, 1.1044", \
            "0.4810, 0.5077, 0.5374, 0.5749, 0.6407, 0.7527, 0.9285, 1.1916" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0314, 0.0494, 0.0709, 0.1012, 0.1705, 0.3115, 0.5460, 0.9015", \
            "0.0315, 0.0494, 0.0709, 0.1012, 0.1705, 0.3115, 0.5460, 0.9015", \
            "0.0315, 0.0494, 0.0709, 0.1012, 0.1705, 0.3115, 0.5460, 0.9015", \
            "0.0315, 0.0495, 0.0710, 0.1012, 0.1705, 0.3115, 0.5460, 0.9015", \
            "0.0317, 0.0497, 0.0712, 0.1014, 0.1706, 0.3116, 0.5460, 0.9015", \
            "0.0323, 0.0501, 0.0715, 0.1016, 0.1707, 0.3115, 0.5461, 0.9015", \
            "0.0349, 0.0520, 0.0728, 0.1023, 0.1709, 0.3117, 0.5461, 0.9015", \
            "0.0397, 0.0562, 0.0758, 0.1041, 0.1718, 0.3120, 0.5462, 0.9016" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1922, 0.2180, 0.2481, 0.2885, 0.3661, 0.5048, 0.7254, 1.0558", \
            "0.2056, 0.2312, 0.2613, 0.3017, 0.3793, 0.5180, 0.7386, 1.0690", \
            "0.2274, 0.2525, 0.2826, 0.3230, 0.4006, 0.5393, 0.7599, 1.0904", \
            "0.2704, 0.2899, 0.3180, 0.3585, 0.4360, 0.5748, 0.7954, 1.1258", \
            "0.3096, 0.3291, 0.3535, 0.3893, 0.4642, 0.6024, 0.8228, 1.1533", \
            "0.3439, 0.3634, 0.3878, 0.4236, 0.4985, 0.6367, 0.8572, 1.1877", \
            "0.4483, 0.4681, 0.4926, 0.5284, 0.6033, 0.7415, 0.9621, 1.2927", \
            "0.5739, 0.5941, 0.6187, 0.6547, 0.7296, 0.8679, 1.0885, 1.4191", \
            "0.7026, 0.7232, 0.7482, 0.7842, 0.8590, 0.9974, 1.2181, 1.5488" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0355, 0.0549, 0.0800, 0.1205, 0.2181, 0.4131, 0.7317, 1.2111", \
            "0.0356, 0.0549, 0.0800, 0.1205, 0.2181, 0.4131, 0.7317, 1.2111", \
            "0.0356, 0.0549, 0.0800, 0.1205, 0.2181, 0.4131, 0.7317, 1.2111", \
            "0.0356, 0.0549, 0.0800, 0.1205, 0.2181, 0.4131, 0.7317, 1.2111", \
            "0.0356, 0.0549, 0.0801, 0.1205, 0.2181, 0.4132, 0.7317, 1.2111", \
            "0.0359, 0.0551, 0.0802, 0.1206, 0.2181, 0.4130, 0.7317, 1.2111", \
            "0.0364, 0.0555, 0.0805, 0.1208, 0.2182, 0.4131, 0.7315, 1.2109", \
            "0.0372, 0.0561, 0.0809, 0.1210, 0.2183, 0.4131, 0.7316, 1.2109" \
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
            "0.1080, 0.1133, 0.1360, 0.1860, 0.2278, 0.2628, 0.3203, 0.3670, 0.4338, 0.4883, 0.5538, 0.6095" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1498, 0.1483, 0.1503, 0.1835, 0.2130, 0.2365, 0.2738, 0.3030, 0.3435, 0.3758, 0.4128, 0.4423" \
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
            "-0.0400, -0.0880, -0.1037, -0.1167, -0.1417, -0.1607, -0.1890, -0.2277, -0.2515", \
            "-0.0310, -0.0797, -0.0970, -0.1105, -0.1360, -0.1552, -0.1845, -0.2252, -0.2510", \
            "-0.0252, -0.0750, -0.0932, -0.1082, -0.1360, -0.1560, -0.1862, -0.2287, -0.2560", \
            "-0.0137, -0.0635, -0.0835, -0.1002, -0.1340, -0.1607, -0.2010, -0.2545, -0.2867", \
            "-0.0047, -0.0547, -0.0750, -0.0922, -0.1267, -0.1547, -0.1985, -0.2632, -0.3052", \
            "0.0140, -0.0357, -0.0565, -0.0737, -0.1090, -0.1375, -0.1830, -0.2542, -0.3055", \
            "0.0290, -0.0202, -0.0410, -0.0587, -0.0942, -0.1227, -0.1687, -0.2412, -0.2947", \
            "0.0493, 0.0003, -0.0205, -0.0385, -0.0740, -0.1027, -0.1487, -0.2222, -0.2772", \
            "0.0660, 0.0173, -0.0035, -0.0215, -0.0572, -0.0860, -0.1322, -0.2062, -0.2617" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0389, 0.0593, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.0171, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.2296, 0.3000, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "-0.0192, -0.0495, -0.0762, -0.0972, -0.1145, -0.1462, -0.1697, -0.1890, -0.2052, -0.2347, -0.2590, -0.2980", \
            "-0.0120, -0.0417, -0.0690, -0.0905, -0.1082, -0.1420, -0.1667, -0.1867, -0.2040, -0.2345, -0.2597, -0.3005", \
            "-0.0050, -0.0347, -0.0620, -0.0840, -0.1025, -0.1380, -0.1645, -0.1857, -0.2040, -0.2362, -0.2625, -0.3047", \
            "0.0075, -0.0217, -0.0492, -0.0720, -0.0912, -0.1292, -0.1585, -0.1825, -0.2027, -0.2387, -0.2677, -0.3142", \
            "0.0260, -0.0035, -0.0310, -0.0545, -0.0742, -0.1147, -0.1467, -0.1735, -0.1965, -0.2380, -0.2720, -0.3265", \
            "0.0405, 0.0113, -0.0165, -0.0400, -0.0605, -0.1020, -0.1355, -0.1637, -0.1882, -0.2327, -0.2697, -0.3297", \
            "0.0638, 0.0343, 0.0068, -0.0172, -0.0382, -0.0812, -0.1162, -0.1460, -0.1722, -0.2202, -0.2607, -0.3270", \
            "0.0875, 0.0580, 0.0305, 0.0063, -0.0150, -0.0590, -0.0952, -0.1262, -0.1540, -0.2050, -0.2480, -0.3192", \
            "0.1070, 0.0775, 0.0500, 0.0258, 0.0043, -0.0405, -0.0775, -0.1095, -0.1377, -0.1907, -0.2355, -0.3102", \
            "0.1235, 0.0943, 0.0670, 0.0425, 0.0210, -0.0242, -0.0617, -0.0942, -0.1232, -0.1775, -0.2237, -0.3010", \
            "0.1385, 0.1093, 0.0820, 0.0575, 0.0358, -0.0095, -0.0475, -0.0805, -0.1100, -0.1652, -0.2125, -0.2915", \
            "0.1600, 0.1310, 0.1040, 0.0795, 0.0578, 0.0120, -0.0265, -0.0600, -0.0900, -0.1462, -0.1947, -0.2762", \
            "0.1793, 0.1503, 0.1233, 0.0990, 0.0773, 0.0313, -0.0072, -0.0412, -0.0715, -0.1287, -0.1777, -0.2610", \
            "0.1883, 0.1593, 0.1323, 0.1080, 0.0863, 0.0403, 0.0015, -0.0322, -0.0627, -0.1202, -0.1697, -0.2535", \
            "0.1968, 0.1678, 0.1410, 0.1168, 0.0950, 0.0490, 0.0103, -0.0237, -0.0545, -0.1120, -0.1617, -0.2460", \
            "0.2050, 0.1760, 0.1493, 0.1253, 0.1033, 0.0573, 0.0185, -0.0155, -0.0462, -0.1042, -0.1542, -0.2387", \
            "0.2128, 0.1840, 0.1573, 0.1333, 0.1115, 0.0653, 0.0265, -0.0075, -0.0382, -0.0965, -0.1465, -0.2317" \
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
            "0.1228, 0.1765, 0.2015, 0.2253, 0.2745, 0.3153, 0.3820, 0.4893, 0.5703", \
            "0.0933, 0.1470, 0.1723, 0.1953, 0.2435, 0.2833, 0.3485, 0.4530, 0.5320", \
            "0.0705, 0.1233, 0.1473, 0.1693, 0.2148, 0.2525, 0.3145, 0.4145, 0.4905", \
            "0.0630, 0.1153, 0.1390, 0.1605, 0.2050, 0.2420, 0.3028, 0.4013, 0.4760", \
            "0.0565, 0.1085, 0.1318, 0.1530, 0.1968, 0.2330, 0.2928, 0.3898, 0.4638", \
            "0.0295, 0.0805, 0.1030, 0.1230, 0.1643, 0.1985, 0.2545, 0.3460, 0.4163", \
            "0.0188, 0.0695, 0.0918, 0.1115, 0.1520, 0.1855, 0.2405, 0.3300, 0.3990", \
            "0.0090, 0.0598, 0.0818, 0.1013, 0.1415, 0.1743, 0.2283, 0.3165, 0.3843", \
            "-0.0045, 0.0458, 0.0675, 0.0868, 0.1265, 0.1588, 0.2115, 0.2978, 0.3643", \
            "-0.0165, 0.0338, 0.0555, 0.0745, 0.1138, 0.1455, 0.1975, 0.2825, 0.3480", \
            "-0.0267, 0.0233, 0.0448, 0.0638, 0.1028, 0.1343, 0.1855, 0.2695, 0.3343", \
            "-0.0360, 0.0138, 0.0353, 0.0540, 0.0928, 0.1240, 0.1750, 0.2583, 0.3225" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.5269, 1.8537, 2.0171, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.3875, 0.4750, 0.5625, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "0.1203, 0.1503, 0.1798, 0.2328, 0.2615, 0.2875, 0.3110, 0.3328, 0.3720, 0.4073, 0.4733, 0.5305, 0.6285", \
            "0.0838, 0.1138, 0.1435, 0.1970, 0.2260, 0.2520, 0.2755, 0.2973, 0.3365, 0.3713, 0.4365, 0.4928, 0.5888", \
            "0.0598, 0.0898, 0.1195, 0.1733, 0.2023, 0.2285, 0.2520, 0.2738, 0.3130, 0.3478, 0.4125, 0.4683, 0.5625", \
            "0.0410, 0.0713, 0.1010, 0.1545, 0.1838, 0.2100, 0.2338, 0.2555, 0.2948, 0.3298, 0.3948, 0.4500, 0.5435", \
            "0.0120, 0.0420, 0.0718, 0.1250, 0.1543, 0.1805, 0.2045, 0.2265, 0.2660, 0.3013, 0.3665, 0.4223, 0.5155", \
            "-0.0177, 0.0123, 0.0415, 0.0943, 0.1238, 0.1498, 0.1738, 0.1960, 0.2358, 0.2713, 0.3373, 0.3935, 0.4875", \
            "-0.0420, -0.0120, 0.0170, 0.0695, 0.0988, 0.1248, 0.1488, 0.1710, 0.2110, 0.2465, 0.3130, 0.3698, 0.4648", \
            "-0.0805, -0.0507, -0.0222, 0.0295, 0.0585, 0.0848, 0.1085, 0.1308, 0.1708, 0.2068, 0.2738, 0.3310, 0.4273", \
            "-0.1062, -0.0767, -0.0482, 0.0033, 0.0320, 0.0580, 0.0818, 0.1038, 0.1440, 0.1800, 0.2473, 0.3048, 0.4018", \
            "-0.1287, -0.0992, -0.0710, -0.0197, 0.0088, 0.0348, 0.0585, 0.0805, 0.1205, 0.1565, 0.2240, 0.2818, 0.3793", \
            "-0.1390, -0.1095, -0.0812, -0.0302, -0.0017, 0.0240, 0.0478, 0.0698, 0.1098, 0.1458, 0.2133, 0.2713, 0.3688", \
            "-0.1487, -0.1192, -0.0910, -0.0402, -0.0117, 0.0140, 0.0378, 0.0595, 0.0995, 0.1355, 0.2030, 0.2610, 0.3590", \
            "-0.1580, -0.1285, -0.1005, -0.0497, -0.0212, 0.0043, 0.0280, 0.0500, 0.0900, 0.1258, 0.1933, 0.2515, 0.3495", \
            "-0.1667, -0.1372, -0.1095, -0.0587, -0.0305, -0.0047, 0.0188, 0.0408, 0.0808, 0.1165, 0.1840, 0.2423, 0.3405" \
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
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1320, 0.1823, 0.2278, 0.2758, 0.3165, 0.3863, 0.5090, 0.6120", \
            "0.1025, 0.1528, 0.1980, 0.2453, 0.2853, 0.3540, 0.4753, 0.5773", \
            "0.0798, 0.1295, 0.1730, 0.2183, 0.2568, 0.3230, 0.4410, 0.5408", \
            "0.0658, 0.1150, 0.1578, 0.2018, 0.2393, 0.3038, 0.4195, 0.5175", \
            "0.0390, 0.0878, 0.1295, 0.1718, 0.2080, 0.2700, 0.3815, 0.4770", \
            "0.0185, 0.0673, 0.1085, 0.1505, 0.1855, 0.2463, 0.3555, 0.4493", \
            "-0.0067, 0.0415, 0.0828, 0.1240, 0.1585, 0.2178, 0.3245, 0.4168", \
            "-0.0172, 0.0310, 0.0723, 0.1135, 0.1478, 0.2065, 0.3125, 0.4040", \
            "-0.0265, 0.0215, 0.0625, 0.1038, 0.1380, 0.1965, 0.3020, 0.3930" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "-0.1030, -0.1285, -0.1532, -0.1975, -0.2800, -0.3435, -0.5430", \
            "-0.0892, -0.1150, -0.1395, -0.1835, -0.2655, -0.3287, -0.5282", \
            "-0.0810, -0.1067, -0.1310, -0.1745, -0.2552, -0.3177, -0.5167", \
            "-0.0625, -0.0877, -0.1117, -0.1540, -0.2322, -0.2935, -0.4907", \
            "-0.0502, -0.0755, -0.0992, -0.1407, -0.2177, -0.2782, -0.4745", \
            "-0.0377, -0.0627, -0.0862, -0.1277, -0.2035, -0.2632, -0.4585", \
            "-0.0272, -0.0522, -0.0757, -0.1170, -0.1922, -0.2512, -0.4460", \
            "-0.0097, -0.0350, -0.0582, -0.0992, -0.1742, -0.2325, -0.4262", \
            "0.0125, -0.0125, -0.0357, -0.0767, -0.1512, -0.2090, -0.4017", \
            "0.0308, 0.0058, -0.0172, -0.0582, -0.1330, -0.1905, -0.3827" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1140, 0.1413, 0.1865, 0.2330, 0.2735, 0.3083, 0.3388, 0.3910, 0.4355, 0.4743, 0.5398, 0.5880, 0.6305, 0.7038, 0.7925, 0.8700" \
          );
        }
      }
    }
  }
}
