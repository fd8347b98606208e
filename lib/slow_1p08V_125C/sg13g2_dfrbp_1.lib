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
            "0.2788, 0.3004, 0.3307, 0.3820, 0.4972, 0.7130, 1.0580, 1.5755", \
            "0.2926, 0.3142, 0.3445, 0.3957, 0.5110, 0.7268, 1.0718, 1.5893", \
            "0.3152, 0.3368, 0.3671, 0.4184, 0.5337, 0.7494, 1.0945, 1.6120", \
            "0.3572, 0.3788, 0.4091, 0.4604, 0.5757, 0.7914, 1.1365, 1.6540", \
            "0.4222, 0.4438, 0.4741, 0.5254, 0.6407, 0.8564, 1.2015, 1.7190", \
            "0.5152, 0.5368, 0.5671, 0.6183, 0.7336, 0.9494, 1.2944, 1.8120", \
            "0.6311, 0.6527, 0.6830, 0.7342, 0.8495, 1.0653, 1.4103, 1.9279", \
            "0.7539, 0.7757, 0.8059, 0.8572, 0.9724, 1.1882, 1.5333, 2.0508" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0299, 0.0496, 0.0880, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0299, 0.0496, 0.0880, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0299, 0.0496, 0.0880, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0300, 0.0496, 0.0880, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0300, 0.0496, 0.0880, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0300, 0.0496, 0.0880, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0302, 0.0498, 0.0881, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0308, 0.0501, 0.0882, 0.1592, 0.3226, 0.6309, 1.1248, 1.8660" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2513, 0.2709, 0.2978, 0.3419, 0.4399, 0.6233, 0.9165, 1.3561", \
            "0.2651, 0.2847, 0.3116, 0.3557, 0.4537, 0.6371, 0.9303, 1.3699", \
            "0.2879, 0.3075, 0.3344, 0.3784, 0.4764, 0.6598, 0.9531, 1.3927", \
            "0.3303, 0.3498, 0.3768, 0.4208, 0.5188, 0.7023, 0.9955, 1.4351", \
            "0.3937, 0.4133, 0.4403, 0.4843, 0.5824, 0.7658, 1.0590, 1.4987", \
            "0.4816, 0.5012, 0.5281, 0.5721, 0.6702, 0.8536, 1.1468, 1.5865", \
            "0.5847, 0.6042, 0.6312, 0.6752, 0.7733, 0.9567, 1.2499, 1.6896", \
            "0.6874, 0.7070, 0.7339, 0.7779, 0.8760, 1.0593, 1.3526, 1.7923" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5049, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5049, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5049, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0246, 0.0420, 0.0731, 0.1294, 0.2593, 0.5049, 0.8987, 1.4894" \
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
            "0.3815, 0.4025, 0.4300, 0.4744, 0.5726, 0.7559, 1.0491, 1.4887", \
            "0.3950, 0.4161, 0.4436, 0.4879, 0.5861, 0.7695, 1.0627, 1.5023", \
            "0.4175, 0.4385, 0.4661, 0.5104, 0.6086, 0.7920, 1.0851, 1.5247", \
            "0.4616, 0.4826, 0.5101, 0.5544, 0.6527, 0.8361, 1.1293, 1.5689", \
            "0.5325, 0.5535, 0.5810, 0.6254, 0.7236, 0.9070, 1.2002, 1.6399", \
            "0.6780, 0.6976, 0.7244, 0.7685, 0.8666, 1.0502, 1.3437, 1.7837", \
            "0.8624, 0.8821, 0.9090, 0.9530, 1.0513, 1.2349, 1.5285, 1.9686", \
            "1.0547, 1.0744, 1.1013, 1.1454, 1.2437, 1.4275, 1.7211, 2.1614" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0292, 0.0458, 0.0755, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0292, 0.0458, 0.0756, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0292, 0.0458, 0.0756, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0292, 0.0459, 0.0756, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0292, 0.0459, 0.0755, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0292, 0.0457, 0.0755, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0293, 0.0459, 0.0756, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0294, 0.0460, 0.0756, 0.1308, 0.2599, 0.5051, 0.8987, 1.4894" \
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
            "0.1939, 0.2254, 0.2650, 0.3223, 0.4396, 0.6558, 1.0012, 1.5189", \
            "0.2077, 0.2392, 0.2788, 0.3361, 0.4534, 0.6696, 1.0149, 1.5326", \
            "0.2305, 0.2620, 0.3016, 0.3588, 0.4761, 0.6924, 1.0377, 1.5554", \
            "0.2729, 0.3044, 0.3439, 0.4012, 0.5185, 0.7348, 1.0801, 1.5977", \
            "0.3364, 0.3678, 0.4074, 0.4647, 0.5819, 0.7982, 1.1435, 1.6612", \
            "0.4242, 0.4557, 0.4953, 0.5525, 0.6698, 0.8860, 1.2313, 1.7491", \
            "0.5273, 0.5587, 0.5983, 0.6556, 0.7729, 0.9892, 1.3345, 1.8522", \
            "0.6302, 0.6614, 0.7009, 0.7582, 0.8756, 1.0918, 1.4372, 1.9549" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0395, 0.0668, 0.1062, 0.1719, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0395, 0.0668, 0.1062, 0.1719, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0395, 0.0668, 0.1062, 0.1719, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0395, 0.0668, 0.1062, 0.1718, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0394, 0.0668, 0.1062, 0.1719, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0395, 0.0669, 0.1062, 0.1719, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0394, 0.0668, 0.1062, 0.1720, 0.3281, 0.6335, 1.1273, 1.8685", \
            "0.0393, 0.0667, 0.1061, 0.1719, 0.3281, 0.6335, 1.1273, 1.8685" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2125, 0.2508, 0.2958, 0.3543, 0.4609, 0.6464, 0.9400, 1.3800", \
            "0.2263, 0.2646, 0.3096, 0.3681, 0.4747, 0.6602, 0.9538, 1.3937", \
            "0.2489, 0.2872, 0.3323, 0.3907, 0.4974, 0.6828, 0.9765, 1.4164", \
            "0.2909, 0.3292, 0.3743, 0.4327, 0.5394, 0.7249, 1.0185, 1.4585", \
            "0.3559, 0.3941, 0.4391, 0.4976, 0.6044, 0.7899, 1.0835, 1.5235", \
            "0.4489, 0.4870, 0.5319, 0.5905, 0.6973, 0.8829, 1.1766, 1.6166", \
            "0.5643, 0.6026, 0.6476, 0.7063, 0.8132, 0.9989, 1.2926, 1.7326", \
            "0.6851, 0.7248, 0.7705, 0.8295, 0.9366, 1.1223, 1.4161, 1.8561" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0500, 0.0782, 0.1126, 0.1627, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0500, 0.0782, 0.1126, 0.1627, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0501, 0.0782, 0.1127, 0.1628, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0501, 0.0783, 0.1127, 0.1628, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0502, 0.0785, 0.1129, 0.1629, 0.2785, 0.5140, 0.9045, 1.4947", \
            "0.0507, 0.0788, 0.1132, 0.1630, 0.2785, 0.5140, 0.9045, 1.4947", \
            "0.0527, 0.0801, 0.1140, 0.1636, 0.2787, 0.5141, 0.9045, 1.4947", \
            "0.0574, 0.0837, 0.1164, 0.1648, 0.2792, 0.5143, 0.9046, 1.4947" \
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
            "0.3103, 0.3519, 0.3996, 0.4632, 0.5846, 0.8018, 1.1474, 1.6654", \
            "0.3238, 0.3654, 0.4132, 0.4767, 0.5981, 0.8153, 1.1610, 1.6789", \
            "0.3463, 0.3878, 0.4356, 0.4991, 0.6206, 0.8378, 1.1835, 1.7014", \
            "0.3904, 0.4320, 0.4797, 0.5432, 0.6647, 0.8819, 1.2276, 1.7455", \
            "0.4752, 0.5057, 0.5506, 0.6141, 0.7355, 0.9528, 1.2985, 1.8164", \
            "0.6214, 0.6521, 0.6902, 0.7462, 0.8633, 1.0798, 1.4254, 1.9434", \
            "0.8052, 0.8363, 0.8746, 0.9306, 1.0477, 1.2643, 1.6101, 2.1282", \
            "0.9966, 1.0283, 1.0670, 1.1231, 1.2403, 1.4569, 1.8028, 2.3210" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0584, 0.0881, 0.1266, 0.1885, 0.3383, 0.6395, 1.1320, 1.8729", \
            "0.0584, 0.0881, 0.1266, 0.1885, 0.3383, 0.6395, 1.1320, 1.8729", \
            "0.0584, 0.0881, 0.1265, 0.1885, 0.3383, 0.6395, 1.1320, 1.8729", \
            "0.0584, 0.0881, 0.1266, 0.1885, 0.3383, 0.6395, 1.1320, 1.8729", \
            "0.0584, 0.0881, 0.1266, 0.1885, 0.3383, 0.6395, 1.1320, 1.8729", \
            "0.0586, 0.0883, 0.1267, 0.1886, 0.3384, 0.6395, 1.1320, 1.8729", \
            "0.0591, 0.0887, 0.1270, 0.1888, 0.3383, 0.6394, 1.1319, 1.8729", \
            "0.0600, 0.0893, 0.1274, 0.1890, 0.3385, 0.6394, 1.1318, 1.8728" \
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
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.5000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 1.7518, 2.0037, 2.5074");
          values ( \
            "0.1718, 0.1740, 0.1883, 0.2463, 0.3023, 0.3513, 0.3948, 0.4340, 0.5028, 0.5548, 0.6010, 0.6818, 0.7325, 0.7788, 0.8605" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.2405, 0.2395, 0.2375, 0.2573, 0.2988, 0.3348, 0.3930, 0.4390, 0.4730, 0.5030, 0.5543, 0.6145, 0.6640" \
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
            "-0.0595, -0.1120, -0.1517, -0.1890, -0.2185, -0.2637, -0.3302, -0.3752", \
            "-0.0502, -0.1030, -0.1442, -0.1817, -0.2115, -0.2575, -0.3260, -0.3732", \
            "-0.0407, -0.0945, -0.1372, -0.1745, -0.2045, -0.2515, -0.3215, -0.3695", \
            "-0.0232, -0.0775, -0.1267, -0.1732, -0.2097, -0.2627, -0.3380, -0.3907", \
            "-0.0122, -0.0662, -0.1167, -0.1662, -0.2062, -0.2700, -0.3617, -0.4160", \
            "0.0110, -0.0427, -0.0935, -0.1450, -0.1867, -0.2552, -0.3645, -0.4442", \
            "0.0303, -0.0232, -0.0740, -0.1260, -0.1682, -0.2375, -0.3495, -0.4335", \
            "0.0570, 0.0038, -0.0470, -0.0995, -0.1420, -0.2117, -0.3247, -0.4107", \
            "0.0793, 0.0263, -0.0242, -0.0767, -0.1197, -0.1897, -0.3030, -0.3897" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.1750, 0.2500, 0.4000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "-0.0265, -0.0582, -0.0887, -0.1422, -0.1900, -0.2247, -0.2532, -0.2770, -0.3197, -0.3545, -0.4100", \
            "-0.0110, -0.0425, -0.0735, -0.1280, -0.1777, -0.2152, -0.2455, -0.2707, -0.3155, -0.3517, -0.4097", \
            "0.0035, -0.0275, -0.0587, -0.1140, -0.1665, -0.2070, -0.2400, -0.2672, -0.3150, -0.3535, -0.4145", \
            "0.0280, -0.0030, -0.0337, -0.0902, -0.1452, -0.1895, -0.2262, -0.2577, -0.3130, -0.3570, -0.4252", \
            "0.0483, 0.0175, -0.0135, -0.0702, -0.1267, -0.1730, -0.2120, -0.2460, -0.3065, -0.3557, -0.4327", \
            "0.0813, 0.0503, 0.0195, -0.0377, -0.0957, -0.1437, -0.1852, -0.2217, -0.2882, -0.3432, -0.4315", \
            "0.1158, 0.0848, 0.0540, -0.0032, -0.0625, -0.1120, -0.1550, -0.1932, -0.2637, -0.3230, -0.4192", \
            "0.1440, 0.1128, 0.0820, 0.0248, -0.0355, -0.0857, -0.1297, -0.1690, -0.2420, -0.3035, -0.4052", \
            "0.1680, 0.1368, 0.1060, 0.0488, -0.0120, -0.0627, -0.1075, -0.1475, -0.2222, -0.2860, -0.3915", \
            "0.1893, 0.1583, 0.1275, 0.0700, 0.0090, -0.0425, -0.0875, -0.1282, -0.2045, -0.2695, -0.3780", \
            "0.2198, 0.1888, 0.1580, 0.1008, 0.0393, -0.0127, -0.0587, -0.1000, -0.1777, -0.2447, -0.3567", \
            "0.2465, 0.2155, 0.1850, 0.1280, 0.0663, 0.0138, -0.0327, -0.0745, -0.1535, -0.2217, -0.3365", \
            "0.2708, 0.2400, 0.2095, 0.1525, 0.0905, 0.0378, -0.0090, -0.0512, -0.1310, -0.2000, -0.3165", \
            "0.2820, 0.2513, 0.2208, 0.1640, 0.1023, 0.0490, 0.0023, -0.0402, -0.1202, -0.1897, -0.3072", \
            "0.2930, 0.2623, 0.2318, 0.1750, 0.1133, 0.0600, 0.0133, -0.0292, -0.1100, -0.1795, -0.2975" \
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
            "0.2113, 0.2668, 0.3233, 0.4465, 0.5445, 0.8360", \
            "0.1743, 0.2298, 0.2863, 0.4095, 0.5065, 0.7945", \
            "0.1385, 0.1943, 0.2500, 0.3693, 0.4628, 0.7425", \
            "0.1175, 0.1728, 0.2278, 0.3438, 0.4345, 0.7065", \
            "0.0803, 0.1348, 0.1885, 0.2990, 0.3845, 0.6423", \
            "0.0523, 0.1065, 0.1595, 0.2670, 0.3498, 0.5983", \
            "0.0158, 0.0698, 0.1223, 0.2273, 0.3070, 0.5458", \
            "-0.0130, 0.0408, 0.0930, 0.1963, 0.2745, 0.5070" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.6000, 0.8000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "0.1965, 0.2278, 0.2593, 0.3215, 0.3920, 0.4553, 0.5615, 0.7395, 0.8808", \
            "0.1575, 0.1888, 0.2203, 0.2828, 0.3535, 0.4168, 0.5233, 0.7003, 0.8400", \
            "0.0970, 0.1283, 0.1603, 0.2233, 0.2943, 0.3583, 0.4655, 0.6420, 0.7798", \
            "0.0545, 0.0858, 0.1178, 0.1808, 0.2518, 0.3160, 0.4235, 0.6010, 0.7385", \
            "0.0108, 0.0420, 0.0738, 0.1363, 0.2070, 0.2715, 0.3793, 0.5578, 0.6960", \
            "-0.0247, 0.0065, 0.0383, 0.1003, 0.1705, 0.2348, 0.3428, 0.5220, 0.6613", \
            "-0.0817, -0.0505, -0.0190, 0.0420, 0.1118, 0.1758, 0.2835, 0.4640, 0.6043", \
            "-0.1197, -0.0885, -0.0572, 0.0035, 0.0728, 0.1363, 0.2440, 0.4248, 0.5660", \
            "-0.1527, -0.1215, -0.0902, -0.0300, 0.0388, 0.1023, 0.2098, 0.3908, 0.5323", \
            "-0.1820, -0.1507, -0.1195, -0.0595, 0.0088, 0.0723, 0.1793, 0.3603, 0.5023", \
            "-0.2085, -0.1772, -0.1462, -0.0865, -0.0182, 0.0448, 0.1515, 0.3325, 0.4748" \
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
            "0.2263, 0.2823, 0.3353, 0.4550, 0.5538, 0.8698", \
            "0.1890, 0.2453, 0.2983, 0.4180, 0.5160, 0.8305", \
            "0.1533, 0.2093, 0.2623, 0.3790, 0.4745, 0.7825", \
            "0.1325, 0.1883, 0.2405, 0.3553, 0.4485, 0.7503", \
            "0.0953, 0.1508, 0.2023, 0.3135, 0.4033, 0.6943", \
            "0.0675, 0.1228, 0.1740, 0.2835, 0.3713, 0.6560", \
            "0.0310, 0.0863, 0.1373, 0.2458, 0.3318, 0.6098", \
            "0.0023, 0.0573, 0.1083, 0.2163, 0.3013, 0.5745" \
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
            "-0.1747, -0.2307, -0.2840, -0.3992, -0.4907, -0.7747", \
            "-0.1465, -0.2025, -0.2555, -0.3700, -0.4607, -0.7445", \
            "-0.1017, -0.1575, -0.2092, -0.3195, -0.4067, -0.6840", \
            "-0.0690, -0.1245, -0.1755, -0.2840, -0.3692, -0.6417", \
            "-0.0450, -0.1002, -0.1512, -0.2587, -0.3432, -0.6127", \
            "-0.0142, -0.0692, -0.1202, -0.2275, -0.3112, -0.5777", \
            "0.0108, -0.0442, -0.0952, -0.2022, -0.2857, -0.5502" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.7000, 0.8000, 0.9750, 1.1500, 1.3250, 1.5000, 1.7518, 2.0037, 2.2555, 2.5074");
          values ( \
            "0.1725, 0.2008, 0.2468, 0.2943, 0.3433, 0.3920, 0.4368, 0.5148, 0.5818, 0.6410, 0.6948, 0.7438, 0.8210, 0.8895, 0.9513, 1.0073, 1.0800, 1.1453, 1.2048, 1.2598" \
          );
        }
      }
    }
  }
}
