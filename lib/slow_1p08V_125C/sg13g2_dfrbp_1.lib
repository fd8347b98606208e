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
            "0.2788, 0.3003, 0.3306, 0.3819, 0.4972, 0.7130, 1.0580, 1.5756", \
            "0.2926, 0.3141, 0.3445, 0.3957, 0.5110, 0.7268, 1.0719, 1.5894", \
            "0.3153, 0.3368, 0.3672, 0.4185, 0.5337, 0.7495, 1.0946, 1.6121", \
            "0.3575, 0.3790, 0.4093, 0.4606, 0.5759, 0.7917, 1.1367, 1.6542", \
            "0.4224, 0.4439, 0.4743, 0.5256, 0.6408, 0.8566, 1.2017, 1.7192", \
            "0.5151, 0.5367, 0.5669, 0.6183, 0.7335, 0.9493, 1.2944, 1.8119", \
            "0.6309, 0.6525, 0.6828, 0.7340, 0.8493, 1.0652, 1.4102, 1.9278", \
            "0.7538, 0.7755, 0.8057, 0.8570, 0.9723, 1.1881, 1.5332, 2.0508" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0296, 0.0494, 0.0879, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0296, 0.0494, 0.0879, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0296, 0.0494, 0.0879, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0296, 0.0494, 0.0879, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0297, 0.0494, 0.0879, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0297, 0.0495, 0.0879, 0.1589, 0.3225, 0.6309, 1.1248, 1.8660", \
            "0.0299, 0.0495, 0.0879, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660", \
            "0.0305, 0.0499, 0.0881, 0.1590, 0.3226, 0.6309, 1.1248, 1.8660" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2512, 0.2708, 0.2977, 0.3418, 0.4398, 0.6232, 0.9165, 1.3561", \
            "0.2650, 0.2846, 0.3116, 0.3556, 0.4537, 0.6371, 0.9303, 1.3699", \
            "0.2878, 0.3074, 0.3344, 0.3784, 0.4765, 0.6599, 0.9531, 1.3927", \
            "0.3303, 0.3499, 0.3768, 0.4208, 0.5189, 0.7023, 0.9955, 1.4352", \
            "0.3938, 0.4134, 0.4403, 0.4844, 0.5824, 0.7658, 1.0590, 1.4988", \
            "0.4815, 0.5011, 0.5280, 0.5720, 0.6701, 0.8535, 1.1467, 1.5865", \
            "0.5846, 0.6042, 0.6311, 0.6752, 0.7732, 0.9566, 1.2499, 1.6896", \
            "0.6874, 0.7070, 0.7339, 0.7780, 0.8760, 1.0595, 1.3527, 1.7924" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5049, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5049, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2592, 0.5049, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5050, 0.8987, 1.4894", \
            "0.0244, 0.0419, 0.0729, 0.1291, 0.2593, 0.5050, 0.8987, 1.4894" \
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
            "0.3815, 0.4024, 0.4299, 0.4742, 0.5725, 0.7559, 1.0491, 1.4887", \
            "0.3951, 0.4161, 0.4436, 0.4879, 0.5861, 0.7696, 1.0627, 1.5024", \
            "0.4177, 0.4386, 0.4661, 0.5104, 0.6087, 0.7921, 1.0853, 1.5249", \
            "0.4619, 0.4828, 0.5103, 0.5547, 0.6529, 0.8363, 1.1295, 1.5692", \
            "0.5325, 0.5534, 0.5809, 0.6252, 0.7235, 0.9069, 1.2001, 1.6397", \
            "0.6779, 0.6974, 0.7243, 0.7683, 0.8665, 1.0501, 1.3436, 1.7836", \
            "0.8624, 0.8819, 0.9088, 0.9529, 1.0511, 1.2348, 1.5284, 1.9686", \
            "1.0548, 1.0743, 1.1013, 1.1454, 1.2437, 1.4274, 1.7211, 2.1614" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0289, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0289, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0289, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0289, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0289, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0290, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0290, 0.0454, 0.0751, 0.1304, 0.2599, 0.5051, 0.8987, 1.4894", \
            "0.0291, 0.0455, 0.0752, 0.1305, 0.2599, 0.5051, 0.8987, 1.4894" \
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
            "0.1938, 0.2253, 0.2650, 0.3222, 0.4395, 0.6558, 1.0011, 1.5188", \
            "0.2076, 0.2392, 0.2788, 0.3361, 0.4534, 0.6697, 1.0150, 1.5327", \
            "0.2304, 0.2620, 0.3016, 0.3589, 0.4762, 0.6924, 1.0377, 1.5554", \
            "0.2729, 0.3044, 0.3440, 0.4013, 0.5185, 0.7348, 1.0801, 1.5978", \
            "0.3364, 0.3679, 0.4075, 0.4648, 0.5820, 0.7983, 1.1437, 1.6614", \
            "0.4240, 0.4556, 0.4952, 0.5525, 0.6697, 0.8860, 1.2314, 1.7491", \
            "0.5272, 0.5587, 0.5983, 0.6556, 0.7729, 0.9892, 1.3345, 1.8522", \
            "0.6302, 0.6615, 0.7010, 0.7583, 0.8756, 1.0919, 1.4372, 1.9550" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0392, 0.0667, 0.1061, 0.1716, 0.3279, 0.6336, 1.1273, 1.8685", \
            "0.0392, 0.0667, 0.1061, 0.1716, 0.3279, 0.6336, 1.1273, 1.8685", \
            "0.0392, 0.0667, 0.1061, 0.1716, 0.3279, 0.6336, 1.1273, 1.8685", \
            "0.0391, 0.0667, 0.1061, 0.1715, 0.3279, 0.6336, 1.1273, 1.8685", \
            "0.0391, 0.0667, 0.1061, 0.1716, 0.3279, 0.6336, 1.1273, 1.8685", \
            "0.0392, 0.0668, 0.1061, 0.1716, 0.3279, 0.6335, 1.1273, 1.8685", \
            "0.0391, 0.0668, 0.1062, 0.1717, 0.3280, 0.6335, 1.1273, 1.8685", \
            "0.0390, 0.0666, 0.1060, 0.1716, 0.3280, 0.6336, 1.1273, 1.8685" \
          );
        }
        cell_fall (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.2125, 0.2508, 0.2959, 0.3543, 0.4609, 0.6464, 0.9400, 1.3800", \
            "0.2263, 0.2647, 0.3097, 0.3681, 0.4747, 0.6603, 0.9539, 1.3938", \
            "0.2490, 0.2874, 0.3324, 0.3909, 0.4975, 0.6830, 0.9766, 1.4166", \
            "0.2911, 0.3295, 0.3745, 0.4330, 0.5396, 0.7251, 1.0188, 1.4587", \
            "0.3561, 0.3944, 0.4394, 0.4979, 0.6046, 0.7901, 1.0838, 1.5237", \
            "0.4488, 0.4869, 0.5319, 0.5905, 0.6973, 0.8829, 1.1766, 1.6166", \
            "0.5641, 0.6025, 0.6476, 0.7062, 0.8131, 0.9988, 1.2925, 1.7325", \
            "0.6850, 0.7247, 0.7704, 0.8294, 0.9364, 1.1223, 1.4160, 1.8560" \
          );
        }
        fall_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0497, 0.0781, 0.1125, 0.1623, 0.2783, 0.5140, 0.9045, 1.4947", \
            "0.0498, 0.0781, 0.1125, 0.1623, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0498, 0.0782, 0.1125, 0.1623, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0498, 0.0782, 0.1126, 0.1623, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0500, 0.0784, 0.1127, 0.1624, 0.2784, 0.5140, 0.9045, 1.4947", \
            "0.0504, 0.0787, 0.1131, 0.1626, 0.2785, 0.5141, 0.9045, 1.4947", \
            "0.0522, 0.0800, 0.1138, 0.1630, 0.2786, 0.5141, 0.9046, 1.4947", \
            "0.0569, 0.0834, 0.1161, 0.1643, 0.2791, 0.5143, 0.9046, 1.4947" \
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
            "0.3103, 0.3519, 0.3997, 0.4632, 0.5846, 0.8019, 1.1476, 1.6655", \
            "0.3239, 0.3655, 0.4133, 0.4768, 0.5982, 0.8156, 1.1612, 1.6791", \
            "0.3464, 0.3881, 0.4358, 0.4994, 0.6207, 0.8381, 1.1838, 1.7017", \
            "0.3907, 0.4323, 0.4801, 0.5436, 0.6650, 0.8824, 1.2280, 1.7459", \
            "0.4752, 0.5058, 0.5506, 0.6141, 0.7355, 0.9529, 1.2986, 1.8165", \
            "0.6212, 0.6519, 0.6902, 0.7461, 0.8632, 1.0798, 1.4254, 1.9433", \
            "0.8051, 0.8362, 0.8746, 0.9306, 1.0477, 1.2644, 1.6101, 2.1283", \
            "0.9967, 1.0284, 1.0671, 1.1232, 1.2404, 1.4571, 1.8029, 2.3212" \
          );
        }
        rise_transition (lutra_delay) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.5000, 2.5074");
          index_2 ("0.00100, 0.00500, 0.01170, 0.02340, 0.05000, 0.10000, 0.18000, 0.30000");
          values ( \
            "0.0580, 0.0880, 0.1264, 0.1881, 0.3382, 0.6395, 1.1320, 1.8729", \
            "0.0580, 0.0880, 0.1264, 0.1881, 0.3382, 0.6395, 1.1320, 1.8729", \
            "0.0580, 0.0880, 0.1264, 0.1881, 0.3382, 0.6395, 1.1320, 1.8729", \
            "0.0580, 0.0880, 0.1264, 0.1881, 0.3382, 0.6395, 1.1320, 1.8729", \
            "0.0580, 0.0880, 0.1264, 0.1881, 0.3382, 0.6395, 1.1320, 1.8729", \
            "0.0582, 0.0881, 0.1265, 0.1882, 0.3383, 0.6396, 1.1320, 1.8729", \
            "0.0587, 0.0885, 0.1268, 0.1883, 0.3382, 0.6394, 1.1319, 1.8729", \
            "0.0595, 0.0892, 0.1272, 0.1886, 0.3384, 0.6394, 1.1318, 1.8728" \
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
            "0.1718, 0.1738, 0.1883, 0.2468, 0.3028, 0.3518, 0.3953, 0.4343, 0.5028, 0.5548, 0.6013, 0.6820, 0.7328, 0.7788, 0.8605" \
          );
        }
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.2000, 0.3000, 0.4000, 0.6000, 0.8000, 0.9750, 1.1500, 1.5000, 2.0037, 2.5074");
          values ( \
            "0.2408, 0.2395, 0.2378, 0.2573, 0.2990, 0.3350, 0.3930, 0.4390, 0.4730, 0.5030, 0.5543, 0.6145, 0.6640" \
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
          index_1 ("0.0186, 0.0593, 0.1000, 0.1375, 0.1750, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.4750, 0.6500, 1.0000, 1.7537, 2.5074");
          values ( \
            "-0.0595, -0.0865, -0.1122, -0.1517, -0.1885, -0.2180, -0.2632, -0.3300, -0.3747", \
            "-0.0500, -0.0770, -0.1032, -0.1440, -0.1810, -0.2107, -0.2572, -0.3255, -0.3722", \
            "-0.0405, -0.0677, -0.0940, -0.1367, -0.1740, -0.2040, -0.2510, -0.3207, -0.3690", \
            "-0.0342, -0.0612, -0.0880, -0.1325, -0.1710, -0.2012, -0.2487, -0.3200, -0.3692", \
            "-0.0300, -0.0570, -0.0837, -0.1302, -0.1717, -0.2027, -0.2510, -0.3235, -0.3742", \
            "-0.0235, -0.0505, -0.0772, -0.1260, -0.1720, -0.2077, -0.2600, -0.3352, -0.3882", \
            "-0.0125, -0.0395, -0.0665, -0.1160, -0.1647, -0.2047, -0.2680, -0.3585, -0.4167", \
            "0.0108, -0.0162, -0.0430, -0.0932, -0.1440, -0.1855, -0.2537, -0.3625, -0.4422", \
            "0.0300, 0.0030, -0.0237, -0.0737, -0.1252, -0.1672, -0.2365, -0.3480, -0.4320", \
            "0.0563, 0.0295, 0.0030, -0.0470, -0.0990, -0.1415, -0.2110, -0.3237, -0.4100", \
            "0.0785, 0.0518, 0.0253, -0.0245, -0.0767, -0.1195, -0.1890, -0.3022, -0.3890" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.0593, 0.1000, 0.1750, 0.2500, 0.3250, 0.4000, 0.5000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.3440, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.3875, 0.4750, 0.6500, 0.8250, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "-0.0265, -0.0585, -0.0895, -0.1425, -0.1682, -0.1900, -0.2252, -0.2535, -0.2775, -0.3200, -0.3547, -0.4102", \
            "-0.0112, -0.0425, -0.0735, -0.1277, -0.1547, -0.1777, -0.2152, -0.2452, -0.2705, -0.3152, -0.3515, -0.4097", \
            "0.0033, -0.0277, -0.0585, -0.1140, -0.1417, -0.1662, -0.2067, -0.2395, -0.2670, -0.3147, -0.3532, -0.4145", \
            "0.0278, -0.0032, -0.0337, -0.0900, -0.1190, -0.1450, -0.1890, -0.2260, -0.2575, -0.3127, -0.3565, -0.4250", \
            "0.0483, 0.0170, -0.0135, -0.0700, -0.0997, -0.1262, -0.1722, -0.2115, -0.2452, -0.3060, -0.3550, -0.4320", \
            "0.0658, 0.0345, 0.0040, -0.0527, -0.0830, -0.1100, -0.1572, -0.1975, -0.2330, -0.2972, -0.3497, -0.4335", \
            "0.0813, 0.0500, 0.0195, -0.0375, -0.0680, -0.0952, -0.1432, -0.1847, -0.2210, -0.2875, -0.3425, -0.4312", \
            "0.0998, 0.0683, 0.0378, -0.0192, -0.0500, -0.0775, -0.1265, -0.1687, -0.2062, -0.2747, -0.3322, -0.4252", \
            "0.1160, 0.0845, 0.0540, -0.0030, -0.0340, -0.0620, -0.1112, -0.1542, -0.1925, -0.2630, -0.3220, -0.4187", \
            "0.1443, 0.1128, 0.0820, 0.0250, -0.0065, -0.0347, -0.0847, -0.1287, -0.1680, -0.2412, -0.3030, -0.4045", \
            "0.1683, 0.1368, 0.1060, 0.0490, 0.0175, -0.0112, -0.0620, -0.1065, -0.1465, -0.2215, -0.2852, -0.3907", \
            "0.1895, 0.1580, 0.1273, 0.0703, 0.0385, 0.0098, -0.0415, -0.0867, -0.1272, -0.2035, -0.2685, -0.3770", \
            "0.2200, 0.1888, 0.1580, 0.1010, 0.0693, 0.0400, -0.0117, -0.0575, -0.0987, -0.1767, -0.2435, -0.3555", \
            "0.2468, 0.2158, 0.1848, 0.1283, 0.0963, 0.0670, 0.0148, -0.0315, -0.0732, -0.1522, -0.2202, -0.3350", \
            "0.2710, 0.2400, 0.2093, 0.1528, 0.1208, 0.0915, 0.0388, -0.0077, -0.0497, -0.1297, -0.1985, -0.3150", \
            "0.2823, 0.2515, 0.2208, 0.1643, 0.1323, 0.1030, 0.0503, 0.0035, -0.0387, -0.1187, -0.1882, -0.3055", \
            "0.2933, 0.2623, 0.2318, 0.1753, 0.1435, 0.1140, 0.0613, 0.0145, -0.0280, -0.1085, -0.1780, -0.2960" \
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
            "0.2115, 0.2673, 0.3233, 0.3883, 0.4463, 0.5443, 0.7080, 0.8358", \
            "0.1740, 0.2298, 0.2860, 0.3513, 0.4090, 0.5058, 0.6678, 0.7940", \
            "0.1380, 0.1940, 0.2495, 0.3128, 0.3683, 0.4620, 0.6190, 0.7418", \
            "0.1268, 0.1825, 0.2375, 0.3000, 0.3545, 0.4465, 0.6013, 0.7223", \
            "0.1175, 0.1728, 0.2275, 0.2893, 0.3430, 0.4338, 0.5863, 0.7060", \
            "0.0805, 0.1353, 0.1885, 0.2475, 0.2985, 0.3843, 0.5285, 0.6423", \
            "0.0658, 0.1205, 0.1733, 0.2313, 0.2815, 0.3655, 0.5070, 0.6185", \
            "0.0525, 0.1070, 0.1595, 0.2170, 0.2668, 0.3495, 0.4885, 0.5983", \
            "0.0333, 0.0878, 0.1398, 0.1965, 0.2453, 0.3265, 0.4625, 0.5698", \
            "0.0165, 0.0708, 0.1225, 0.1788, 0.2270, 0.3068, 0.4405, 0.5458", \
            "0.0013, 0.0555, 0.1073, 0.1630, 0.2108, 0.2895, 0.4215, 0.5253", \
            "-0.0122, 0.0418, 0.0935, 0.1488, 0.1963, 0.2745, 0.4048, 0.5073" \
          );
        }
        fall_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.5000, 0.6000, 0.8000, 1.0000, 1.2000, 1.5269, 1.8537, 2.1806, 2.5074");
          index_2 ("0.0186, 0.0538, 0.0890, 0.1241, 0.1593, 0.2296, 0.3000, 0.4750, 0.6500, 1.0000, 1.3769, 1.7537, 2.5074");
          values ( \
            "0.1968, 0.2123, 0.2283, 0.2440, 0.2600, 0.2913, 0.3218, 0.3920, 0.4550, 0.5615, 0.6570, 0.7398, 0.8808", \
            "0.1578, 0.1733, 0.1893, 0.2050, 0.2210, 0.2523, 0.2828, 0.3533, 0.4168, 0.5230, 0.6180, 0.7003, 0.8398", \
            "0.0970, 0.1128, 0.1285, 0.1445, 0.1605, 0.1923, 0.2230, 0.2938, 0.3578, 0.4650, 0.5600, 0.6418, 0.7795", \
            "0.0545, 0.0703, 0.0860, 0.1023, 0.1183, 0.1498, 0.1805, 0.2513, 0.3155, 0.4230, 0.5185, 0.6005, 0.7383", \
            "0.0313, 0.0470, 0.0628, 0.0788, 0.0948, 0.1265, 0.1570, 0.2278, 0.2920, 0.3995, 0.4955, 0.5778, 0.7158", \
            "0.0108, 0.0265, 0.0423, 0.0583, 0.0743, 0.1058, 0.1363, 0.2068, 0.2710, 0.3788, 0.4750, 0.5575, 0.6958", \
            "-0.0247, -0.0090, 0.0068, 0.0228, 0.0385, 0.0698, 0.1000, 0.1700, 0.2343, 0.3423, 0.4388, 0.5218, 0.6608", \
            "-0.0550, -0.0392, -0.0235, -0.0077, 0.0080, 0.0390, 0.0690, 0.1388, 0.2028, 0.3108, 0.4075, 0.4908, 0.6308", \
            "-0.0817, -0.0660, -0.0502, -0.0345, -0.0187, 0.0120, 0.0418, 0.1113, 0.1750, 0.2830, 0.3800, 0.4635, 0.6040", \
            "-0.1197, -0.1040, -0.0882, -0.0727, -0.0570, -0.0262, 0.0033, 0.0720, 0.1358, 0.2435, 0.3405, 0.4243, 0.5655", \
            "-0.1527, -0.1372, -0.1215, -0.1057, -0.0902, -0.0595, -0.0302, 0.0383, 0.1015, 0.2090, 0.3060, 0.3900, 0.5318", \
            "-0.1822, -0.1665, -0.1507, -0.1352, -0.1195, -0.0890, -0.0600, 0.0083, 0.0713, 0.1785, 0.2755, 0.3595, 0.5018", \
            "-0.2087, -0.1930, -0.1775, -0.1617, -0.1462, -0.1157, -0.0867, -0.0187, 0.0438, 0.1508, 0.2478, 0.3318, 0.4743" \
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
            "0.2260, 0.2820, 0.3353, 0.4550, 0.5535, 0.7260, 0.8698", \
            "0.1885, 0.2445, 0.2978, 0.4175, 0.5155, 0.6870, 0.8300", \
            "0.1528, 0.2088, 0.2615, 0.3783, 0.4738, 0.6415, 0.7818", \
            "0.1320, 0.1878, 0.2403, 0.3545, 0.4478, 0.6118, 0.7498", \
            "0.0953, 0.1508, 0.2023, 0.3133, 0.4030, 0.5608, 0.6940", \
            "0.0675, 0.1228, 0.1740, 0.2835, 0.3710, 0.5255, 0.6558", \
            "0.0315, 0.0865, 0.1375, 0.2458, 0.3318, 0.4823, 0.6095", \
            "0.0028, 0.0578, 0.1088, 0.2163, 0.3013, 0.4495, 0.5745" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (lutra_constraint) {
          index_1 ("0.0186, 0.1000, 0.2500, 0.4000, 0.8000, 1.2000, 1.8537, 2.5074");
          index_2 ("0.0186, 0.0890, 0.1593, 0.3000, 0.6500, 1.0000, 2.5074");
          values ( \
            "-0.1747, -0.2035, -0.2307, -0.2840, -0.3992, -0.4905, -0.7747", \
            "-0.1460, -0.1747, -0.2020, -0.2552, -0.3695, -0.4602, -0.7442", \
            "-0.1190, -0.1477, -0.1750, -0.2272, -0.3387, -0.4275, -0.7072", \
            "-0.1015, -0.1302, -0.1570, -0.2090, -0.3190, -0.4062, -0.6830", \
            "-0.0690, -0.0977, -0.1242, -0.1755, -0.2832, -0.3687, -0.6407", \
            "-0.0452, -0.0737, -0.1002, -0.1512, -0.2585, -0.3427, -0.6120", \
            "-0.0145, -0.0430, -0.0695, -0.1202, -0.2272, -0.3107, -0.5770", \
            "0.0103, -0.0182, -0.0447, -0.0952, -0.2020, -0.2855, -0.5497" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (lutra_pulse) {
          index_1 ("0.0186, 0.0500, 0.1000, 0.1500, 0.2000, 0.2500, 0.3000, 0.4000, 0.5000, 0.6000, 0.7000, 0.8000, 0.9750, 1.1500, 1.3250, 1.5000, 1.7518, 2.0037, 2.2555, 2.5074");
          values ( \
            "0.1730, 0.2013, 0.2475, 0.2950, 0.3438, 0.3928, 0.4373, 0.5155, 0.5823, 0.6415, 0.6953, 0.7443, 0.8215, 0.8903, 0.9518, 1.0080, 1.0808, 1.1463, 1.2060, 1.2608" \
          );
        }
      }
    }
  }
}
