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
            "0.1789, 0.1928, 0.2122, 0.2450, 0.3187, 0.4564, 0.6766, 1.0069", \
            "0.1926, 0.2065, 0.2259, 0.2587, 0.3323, 0.4701, 0.6903, 1.0205", \
            "0.2134, 0.2274, 0.2468, 0.2795, 0.3532, 0.4909, 0.7111, 1.0414", \
            "0.2465, 0.2605, 0.2798, 0.3126, 0.3863, 0.5240, 0.7442, 1.0745", \
            "0.2936, 0.3075, 0.3269, 0.3597, 0.4333, 0.5711, 0.7913, 1.1215", \
            "0.3595, 0.3735, 0.3929, 0.4256, 0.4993, 0.6370, 0.8572, 1.1875", \
            "0.4411, 0.4551, 0.4745, 0.5072, 0.5809, 0.7186, 0.9388, 1.2691", \
            "0.5269, 0.5412, 0.5606, 0.5933, 0.6670, 0.8047, 1.0250, 1.3552" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0194, 0.0320, 0.0567, 0.1028, 0.2087, 0.4080, 0.7276, 1.2071", \
            "0.0194, 0.0320, 0.0567, 0.1028, 0.2087, 0.4080, 0.7276, 1.2071", \
            "0.0194, 0.0320, 0.0567, 0.1028, 0.2087, 0.4080, 0.7276, 1.2071", \
            "0.0194, 0.0320, 0.0567, 0.1028, 0.2087, 0.4081, 0.7276, 1.2071", \
            "0.0195, 0.0320, 0.0568, 0.1029, 0.2087, 0.4080, 0.7276, 1.2071", \
            "0.0195, 0.0321, 0.0568, 0.1029, 0.2087, 0.4080, 0.7276, 1.2071", \
            "0.0199, 0.0323, 0.0569, 0.1029, 0.2087, 0.4080, 0.7276, 1.2071", \
            "0.0207, 0.0328, 0.0571, 0.1029, 0.2087, 0.4081, 0.7276, 1.2071" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1590, 0.1712, 0.1876, 0.2141, 0.2728, 0.3825, 0.5578, 0.8207", \
            "0.1728, 0.1849, 0.2013, 0.2278, 0.2866, 0.3962, 0.5715, 0.8344", \
            "0.1938, 0.2060, 0.2224, 0.2489, 0.3076, 0.4173, 0.5926, 0.8555", \
            "0.2263, 0.2385, 0.2549, 0.2814, 0.3401, 0.4498, 0.6251, 0.8880", \
            "0.2712, 0.2834, 0.2998, 0.3263, 0.3850, 0.4947, 0.6700, 0.9329", \
            "0.3309, 0.3431, 0.3596, 0.3861, 0.4448, 0.5545, 0.7298, 0.9926", \
            "0.4001, 0.4123, 0.4287, 0.4552, 0.5139, 0.6236, 0.7989, 1.0618", \
            "0.4691, 0.4813, 0.4977, 0.5242, 0.5829, 0.6926, 0.8679, 1.1308" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0153, 0.0259, 0.0446, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0446, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0446, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0446, 0.0783, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0446, 0.0783, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0446, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0446, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981", \
            "0.0153, 0.0259, 0.0445, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981" \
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
            "0.2366, 0.2496, 0.2665, 0.2932, 0.3521, 0.4617, 0.6370, 0.8999", \
            "0.2497, 0.2627, 0.2796, 0.3063, 0.3652, 0.4749, 0.6501, 0.9130", \
            "0.2710, 0.2840, 0.3009, 0.3276, 0.3865, 0.4961, 0.6714, 0.9343", \
            "0.3063, 0.3193, 0.3362, 0.3629, 0.4219, 0.5315, 0.7068, 0.9697", \
            "0.3796, 0.3918, 0.4082, 0.4346, 0.4934, 0.6032, 0.7786, 1.0416", \
            "0.4844, 0.4967, 0.5131, 0.5396, 0.5984, 0.7082, 0.8837, 1.1467", \
            "0.6105, 0.6228, 0.6392, 0.6658, 0.7246, 0.8345, 1.0100, 1.2731", \
            "0.7397, 0.7520, 0.7685, 0.7951, 0.8539, 0.9638, 1.1394, 1.4026" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0181, 0.0282, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0282, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0182, 0.0284, 0.0462, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0183, 0.0284, 0.0462, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981" \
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
            "0.1228, 0.1428, 0.1680, 0.2046, 0.2797, 0.4177, 0.6381, 0.9685", \
            "0.1365, 0.1565, 0.1817, 0.2183, 0.2934, 0.4314, 0.6518, 0.9822", \
            "0.1575, 0.1775, 0.2027, 0.2394, 0.3144, 0.4525, 0.6728, 1.0032", \
            "0.1901, 0.2100, 0.2352, 0.2719, 0.3469, 0.4850, 0.7053, 1.0357", \
            "0.2349, 0.2549, 0.2801, 0.3168, 0.3918, 0.5298, 0.7502, 1.0806", \
            "0.2947, 0.3147, 0.3399, 0.3765, 0.4516, 0.5896, 0.8100, 1.1404", \
            "0.3639, 0.3838, 0.4089, 0.4455, 0.5206, 0.6587, 0.8791, 1.2094", \
            "0.4331, 0.4528, 0.4778, 0.5144, 0.5894, 0.7275, 0.9479, 1.2783" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0249, 0.0424, 0.0680, 0.1108, 0.2121, 0.4096, 0.7290, 1.2085", \
            "0.0249, 0.0424, 0.0680, 0.1108, 0.2121, 0.4096, 0.7290, 1.2085", \
            "0.0249, 0.0424, 0.0680, 0.1108, 0.2121, 0.4096, 0.7290, 1.2085", \
            "0.0249, 0.0424, 0.0680, 0.1108, 0.2121, 0.4096, 0.7290, 1.2085", \
            "0.0249, 0.0424, 0.0680, 0.1107, 0.2121, 0.4097, 0.7290, 1.2085", \
            "0.0249, 0.0424, 0.0680, 0.1109, 0.2121, 0.4096, 0.7290, 1.2085", \
            "0.0248, 0.0423, 0.0680, 0.1108, 0.2122, 0.4097, 0.7290, 1.2085", \
            "0.0249, 0.0422, 0.0678, 0.1107, 0.2121, 0.4096, 0.7290, 1.2085" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1365, 0.1609, 0.1894, 0.2260, 0.2914, 0.4030, 0.5787, 0.8417", \
            "0.1502, 0.1745, 0.2031, 0.2397, 0.3051, 0.4167, 0.5923, 0.8553", \
            "0.1710, 0.1954, 0.2239, 0.2605, 0.3259, 0.4376, 0.6132, 0.8762", \
            "0.2042, 0.2285, 0.2569, 0.2936, 0.3590, 0.4707, 0.6463, 0.9093", \
            "0.2512, 0.2754, 0.3039, 0.3406, 0.4061, 0.5178, 0.6935, 0.9565", \
            "0.3170, 0.3412, 0.3697, 0.4065, 0.4720, 0.5837, 0.7594, 1.0225", \
            "0.3975, 0.4224, 0.4512, 0.4881, 0.5538, 0.6656, 0.8413, 1.1044", \
            "0.4810, 0.5076, 0.5374, 0.5749, 0.6408, 0.7527, 0.9285, 1.1916" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0316, 0.0494, 0.0710, 0.1015, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0316, 0.0494, 0.0710, 0.1015, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0317, 0.0495, 0.0710, 0.1015, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0316, 0.0495, 0.0711, 0.1016, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0319, 0.0497, 0.0712, 0.1017, 0.1710, 0.3116, 0.5460, 0.9015", \
            "0.0326, 0.0502, 0.0716, 0.1019, 0.1711, 0.3115, 0.5460, 0.9015", \
            "0.0353, 0.0522, 0.0729, 0.1026, 0.1714, 0.3117, 0.5460, 0.9015", \
            "0.0400, 0.0564, 0.0760, 0.1045, 0.1722, 0.3120, 0.5462, 0.9016" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.1922, 0.2180, 0.2480, 0.2885, 0.3661, 0.5048, 0.7253, 1.0558", \
            "0.2056, 0.2312, 0.2612, 0.3016, 0.3792, 0.5179, 0.7385, 1.0689", \
            "0.2273, 0.2524, 0.2824, 0.3229, 0.4005, 0.5392, 0.7597, 1.0902", \
            "0.2703, 0.2897, 0.3178, 0.3583, 0.4359, 0.5746, 0.7951, 1.1256", \
            "0.3437, 0.3632, 0.3876, 0.4235, 0.4984, 0.6365, 0.8570, 1.1875", \
            "0.4483, 0.4680, 0.4925, 0.5284, 0.6032, 0.7414, 0.9620, 1.2926", \
            "0.5738, 0.5940, 0.6186, 0.6546, 0.7295, 0.8677, 1.0884, 1.4190", \
            "0.7023, 0.7230, 0.7479, 0.7839, 0.8588, 0.9971, 1.2178, 1.5485" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0358, 0.0549, 0.0801, 0.1208, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0359, 0.0550, 0.0802, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0362, 0.0552, 0.0803, 0.1210, 0.2183, 0.4131, 0.7316, 1.2111", \
            "0.0367, 0.0557, 0.0806, 0.1212, 0.2184, 0.4131, 0.7315, 1.2109", \
            "0.0376, 0.0563, 0.0810, 0.1214, 0.2185, 0.4131, 0.7316, 1.2109" \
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
            "0.1080, 0.1133, 0.1358, 0.1858, 0.2273, 0.2623, 0.3198, 0.3668, 0.4335, 0.4883, 0.5538, 0.6095" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1498, 0.1483, 0.1503, 0.1833, 0.2128, 0.2363, 0.2733, 0.3028, 0.3435, 0.3758, 0.4128, 0.4423" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00171;
      rise_capacitance : 0.00171;
      fall_capacitance : 0.00172;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0400, -0.0877, -0.1167, -0.1417, -0.1610, -0.1895, -0.2282, -0.2525", \
            "-0.0310, -0.0797, -0.1105, -0.1360, -0.1555, -0.1847, -0.2255, -0.2512", \
            "-0.0255, -0.0752, -0.1087, -0.1365, -0.1570, -0.1870, -0.2297, -0.2570", \
            "-0.0137, -0.0637, -0.1007, -0.1347, -0.1617, -0.2025, -0.2565, -0.2887", \
            "-0.0047, -0.0545, -0.0925, -0.1275, -0.1557, -0.1997, -0.2647, -0.3072", \
            "0.0143, -0.0355, -0.0740, -0.1095, -0.1382, -0.1845, -0.2557, -0.3067", \
            "0.0293, -0.0200, -0.0587, -0.0945, -0.1232, -0.1695, -0.2427, -0.2962", \
            "0.0495, 0.0005, -0.0382, -0.0742, -0.1032, -0.1495, -0.2232, -0.2785", \
            "0.0665, 0.0178, -0.0212, -0.0575, -0.0865, -0.1330, -0.2070, -0.2630" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0192, -0.0760, -0.1140, -0.1460, -0.1695, -0.2050, -0.2587, -0.2980", \
            "-0.0050, -0.0620, -0.1022, -0.1377, -0.1645, -0.2040, -0.2622, -0.3050", \
            "0.0078, -0.0495, -0.0915, -0.1292, -0.1585, -0.2030, -0.2682, -0.3145", \
            "0.0405, -0.0162, -0.0605, -0.1022, -0.1357, -0.1885, -0.2700, -0.3300", \
            "0.0635, 0.0068, -0.0385, -0.0815, -0.1165, -0.1727, -0.2612, -0.3275", \
            "0.0873, 0.0305, -0.0152, -0.0595, -0.0957, -0.1545, -0.2485, -0.3200", \
            "0.1065, 0.0500, 0.0038, -0.0410, -0.0780, -0.1385, -0.2362, -0.3110", \
            "0.1233, 0.0670, 0.0205, -0.0247, -0.0622, -0.1242, -0.2245, -0.3020", \
            "0.1383, 0.0820, 0.0355, -0.0100, -0.0482, -0.1107, -0.2132, -0.2927", \
            "0.1600, 0.1038, 0.0573, 0.0113, -0.0272, -0.0907, -0.1955, -0.2772", \
            "0.1790, 0.1233, 0.0768, 0.0305, -0.0082, -0.0725, -0.1790, -0.2620", \
            "0.1965, 0.1410, 0.0945, 0.0483, 0.0093, -0.0555, -0.1630, -0.2472", \
            "0.2128, 0.1575, 0.1110, 0.0648, 0.0258, -0.0395, -0.1477, -0.2327" \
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
            "0.1228, 0.1763, 0.2250, 0.3153, 0.3823, 0.5703", \
            "0.0935, 0.1470, 0.1953, 0.2835, 0.3488, 0.5323", \
            "0.0705, 0.1233, 0.1695, 0.2530, 0.3150, 0.4910", \
            "0.0565, 0.1085, 0.1530, 0.2335, 0.2933, 0.4640", \
            "0.0293, 0.0803, 0.1228, 0.1988, 0.2550, 0.4163", \
            "0.0088, 0.0593, 0.1010, 0.1743, 0.2285, 0.3843", \
            "-0.0167, 0.0333, 0.0743, 0.1458, 0.1978, 0.3480", \
            "-0.0365, 0.0130, 0.0538, 0.1243, 0.1753, 0.3225" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1203, 0.1500, 0.1795, 0.2325, 0.2873, 0.3328, 0.4073, 0.5303, 0.6283", \
            "0.0838, 0.1138, 0.1433, 0.1968, 0.2520, 0.2973, 0.3715, 0.4928, 0.5888", \
            "0.0410, 0.0713, 0.1010, 0.1545, 0.2103, 0.2558, 0.3300, 0.4503, 0.5435", \
            "0.0120, 0.0420, 0.0718, 0.1250, 0.1808, 0.2268, 0.3015, 0.4225, 0.5158", \
            "-0.0177, 0.0123, 0.0415, 0.0945, 0.1503, 0.1963, 0.2718, 0.3938, 0.4878", \
            "-0.0417, -0.0120, 0.0170, 0.0695, 0.1253, 0.1713, 0.2470, 0.3700, 0.4650", \
            "-0.0802, -0.0507, -0.0222, 0.0298, 0.0850, 0.1310, 0.2070, 0.3313, 0.4275", \
            "-0.1285, -0.0992, -0.0710, -0.0197, 0.0353, 0.0810, 0.1570, 0.2820, 0.3795", \
            "-0.1485, -0.1192, -0.0910, -0.0400, 0.0145, 0.0600, 0.1360, 0.2615, 0.3593", \
            "-0.1665, -0.1372, -0.1092, -0.0585, -0.0042, 0.0413, 0.1170, 0.2428, 0.3408" \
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
            "0.1323, 0.1825, 0.2278, 0.3165, 0.3863, 0.6123", \
            "0.1030, 0.1530, 0.1983, 0.2855, 0.3543, 0.5775", \
            "0.0800, 0.1298, 0.1735, 0.2570, 0.3235, 0.5413", \
            "0.0660, 0.1153, 0.1580, 0.2395, 0.3043, 0.5180", \
            "0.0390, 0.0878, 0.1295, 0.2080, 0.2703, 0.4773", \
            "0.0183, 0.0670, 0.1085, 0.1855, 0.2463, 0.4495", \
            "-0.0072, 0.0413, 0.0825, 0.1585, 0.2178, 0.4168", \
            "-0.0270, 0.0213, 0.0625, 0.1380, 0.1965, 0.3930" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "-0.1030, -0.1532, -0.1975, -0.2800, -0.3435, -0.5430", \
            "-0.0812, -0.1312, -0.1747, -0.2555, -0.3182, -0.5172", \
            "-0.0502, -0.0992, -0.1410, -0.2180, -0.2785, -0.4750", \
            "-0.0270, -0.0757, -0.1170, -0.1925, -0.2517, -0.4465", \
            "-0.0097, -0.0582, -0.0995, -0.1742, -0.2327, -0.4265", \
            "0.0130, -0.0355, -0.0765, -0.1515, -0.2092, -0.4022", \
            "0.0310, -0.0172, -0.0582, -0.1330, -0.1905, -0.3832" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.1138, 0.1410, 0.1860, 0.2325, 0.2730, 0.3078, 0.3383, 0.3905, 0.4350, 0.4738, 0.5393, 0.5875, 0.6300, 0.7030, 0.7918, 0.8693" \
          );
        }
      }
    }
  }
}
