library (lutra_typ_1p20V_25C) {
  comment : "lutra kit digest 59c068dd21eb27e5; ngspice-45 : Circuit level simulation program";
  date : "$Date: Tue Nov  4 21:19:14 2025 $";
  revision : "$Revision: 0.1.4 $";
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
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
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
            "0.1789, 0.1928, 0.2122, 0.2450, 0.3187, 0.4564, 0.6766, 1.0055", \
            "0.1926, 0.2065, 0.2259, 0.2587, 0.3323, 0.4701, 0.6903, 1.0193", \
            "0.2134, 0.2273, 0.2467, 0.2795, 0.3532, 0.4909, 0.7111, 1.0404", \
            "0.2465, 0.2604, 0.2798, 0.3126, 0.3863, 0.5240, 0.7442, 1.0738", \
            "0.2936, 0.3076, 0.3270, 0.3597, 0.4334, 0.5711, 0.7913, 1.1213", \
            "0.3595, 0.3735, 0.3929, 0.4256, 0.4993, 0.6370, 0.8572, 1.1874", \
            "0.4411, 0.4551, 0.4745, 0.5072, 0.5809, 0.7186, 0.9388, 1.2691", \
            "0.5269, 0.5412, 0.5606, 0.5933, 0.6670, 0.8047, 1.0250, 1.3552" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0194, 0.0320, 0.0568, 0.1029, 0.2087, 0.4081, 0.7276, 1.2071", \
            "0.0194, 0.0320, 0.0568, 0.1029, 0.2087, 0.4081, 0.7276, 1.2071", \
            "0.0195, 0.0320, 0.0568, 0.1028, 0.2087, 0.4081, 0.7276, 1.2071", \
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
            "0.1727, 0.1849, 0.2013, 0.2278, 0.2866, 0.3962, 0.5715, 0.8344", \
            "0.1938, 0.2060, 0.2224, 0.2489, 0.3076, 0.4173, 0.5926, 0.8555", \
            "0.2263, 0.2385, 0.2549, 0.2814, 0.3401, 0.4498, 0.6251, 0.8880", \
            "0.2712, 0.2834, 0.2998, 0.3263, 0.3850, 0.4947, 0.6700, 0.9329", \
            "0.3309, 0.3431, 0.3596, 0.3861, 0.4448, 0.5545, 0.7298, 0.9927", \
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
            "0.0153, 0.0259, 0.0446, 0.0784, 0.1568, 0.3047, 0.5420, 0.8981", \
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
            "0.2366, 0.2496, 0.2665, 0.2932, 0.3521, 0.4618, 0.6330, 0.8076", \
            "0.2497, 0.2627, 0.2796, 0.3062, 0.3652, 0.4749, 0.6466, 0.8272", \
            "0.2710, 0.2840, 0.3009, 0.3276, 0.3864, 0.4961, 0.6685, 0.8579", \
            "0.3064, 0.3194, 0.3363, 0.3630, 0.4219, 0.5315, 0.7049, 0.9084", \
            "0.3795, 0.3917, 0.4081, 0.4345, 0.4932, 0.6029, 0.7772, 1.0006", \
            "0.4843, 0.4966, 0.5129, 0.5394, 0.5981, 0.7078, 0.8829, 1.1284", \
            "0.6104, 0.6227, 0.6390, 0.6655, 0.7242, 0.8339, 1.0092, 1.2676", \
            "0.7396, 0.7519, 0.7683, 0.7948, 0.8535, 0.9632, 1.1385, 1.4007" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0282, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1573, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0181, 0.0283, 0.0461, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
            "0.0182, 0.0283, 0.0462, 0.0794, 0.1572, 0.3049, 0.5420, 0.8981", \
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
            "0.1576, 0.1775, 0.2027, 0.2394, 0.3144, 0.4524, 0.6728, 1.0032", \
            "0.1901, 0.2100, 0.2352, 0.2719, 0.3469, 0.4849, 0.7053, 1.0357", \
            "0.2349, 0.2549, 0.2801, 0.3168, 0.3917, 0.5298, 0.7502, 1.0806", \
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
            "0.1365, 0.1609, 0.1894, 0.2260, 0.2914, 0.4030, 0.5782, 0.8147", \
            "0.1502, 0.1745, 0.2030, 0.2397, 0.3051, 0.4167, 0.5919, 0.8304", \
            "0.1710, 0.1954, 0.2239, 0.2605, 0.3259, 0.4376, 0.6128, 0.8540", \
            "0.2042, 0.2285, 0.2569, 0.2936, 0.3590, 0.4707, 0.6461, 0.8915", \
            "0.2512, 0.2754, 0.3039, 0.3406, 0.4061, 0.5178, 0.6934, 0.9446", \
            "0.3170, 0.3412, 0.3697, 0.4065, 0.4720, 0.5837, 0.7594, 1.0169", \
            "0.3975, 0.4224, 0.4512, 0.4881, 0.5538, 0.6656, 0.8413, 1.1028", \
            "0.4810, 0.5076, 0.5374, 0.5749, 0.6408, 0.7527, 0.9285, 1.1913" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0316, 0.0494, 0.0710, 0.1015, 0.1709, 0.3115, 0.5460, 0.9016", \
            "0.0317, 0.0494, 0.0710, 0.1015, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0317, 0.0495, 0.0710, 0.1015, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0316, 0.0495, 0.0711, 0.1016, 0.1709, 0.3115, 0.5460, 0.9015", \
            "0.0319, 0.0497, 0.0712, 0.1017, 0.1710, 0.3116, 0.5460, 0.9015", \
            "0.0326, 0.0502, 0.0716, 0.1019, 0.1711, 0.3115, 0.5460, 0.9015", \
            "0.0353, 0.0522, 0.0729, 0.1026, 0.1713, 0.3117, 0.5460, 0.9015", \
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
            "0.1922, 0.2180, 0.2480, 0.2885, 0.3661, 0.5048, 0.7252, 1.0350", \
            "0.2055, 0.2311, 0.2612, 0.3016, 0.3793, 0.5180, 0.7383, 1.0507", \
            "0.2272, 0.2524, 0.2824, 0.3229, 0.4005, 0.5392, 0.7597, 1.0756", \
            "0.2702, 0.2897, 0.3178, 0.3583, 0.4359, 0.5746, 0.7951, 1.1158", \
            "0.3436, 0.3631, 0.3875, 0.4233, 0.4982, 0.6363, 0.8566, 1.1830", \
            "0.4482, 0.4679, 0.4923, 0.5282, 0.6030, 0.7410, 0.9615, 1.2909", \
            "0.5736, 0.5938, 0.6184, 0.6543, 0.7291, 0.8672, 1.0876, 1.4179", \
            "0.7022, 0.7228, 0.7477, 0.7837, 0.8584, 0.9965, 1.2170, 1.5473" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0358, 0.0549, 0.0801, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0359, 0.0550, 0.0802, 0.1209, 0.2183, 0.4131, 0.7317, 1.2111", \
            "0.0362, 0.0552, 0.0803, 0.1210, 0.2183, 0.4130, 0.7316, 1.2111", \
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
      rise_capacitance : 0.00374;
      fall_capacitance : 0.00375;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00171;
      rise_capacitance : 0.00171;
      fall_capacitance : 0.00172;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00440;
      rise_capacitance : 0.00448;
      fall_capacitance : 0.00433;
    }
  }
}
