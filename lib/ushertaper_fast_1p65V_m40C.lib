/* ushertaper leaf slices, SG13G2, corner ff165 (mos_ff, 1.65 V, -40 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_fast_1p65V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_voltage : 1.65;
  nom_temperature : -40;
  operating_conditions (ff165_op) {
    process : 1;
    voltage : 1.65;
    temperature : -40;
  }
  default_operating_conditions : ff165_op;
  voltage_map (VDD, 1.65);
  voltage_map (VSS, 0);
  voltage_map (VBN, 0);
  lu_table_template (ut_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.001000, 0.004000, 0.010000, 0.023400, 0.064800, 0.180000, 0.640000");
  }
  power_lut_template (ut_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.001000, 0.004000, 0.010000, 0.023400, 0.064800, 0.180000, 0.640000");
  }
  cell (ut_inv_1) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 133.3311;
    leakage_power () { when : "!A"; value : 203.1183; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 63.5438; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004769;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0127, 0.0174, 0.0254, 0.0432, 0.0976, 0.2484, 0.8501", \
            "0.0220, 0.0316, 0.0463, 0.0701, 0.1251, 0.2758, 0.8775", \
            "0.0270, 0.0392, 0.0579, 0.0887, 0.1529, 0.3033, 0.9048", \
            "0.0334, 0.0495, 0.0737, 0.1140, 0.1997, 0.3592, 0.9598", \
            "0.0414, 0.0624, 0.0945, 0.1476, 0.2614, 0.4679, 1.0712", \
            "0.0506, 0.0780, 0.1204, 0.1910, 0.3421, 0.6202, 1.2958", \
            "0.0608, 0.0956, 0.1513, 0.2449, 0.4465, 0.8173, 1.7169" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0121, 0.0164, 0.0233, 0.0385, 0.0848, 0.2135, 0.7268", \
            "0.0210, 0.0300, 0.0433, 0.0650, 0.1128, 0.2414, 0.7547", \
            "0.0255, 0.0371, 0.0544, 0.0827, 0.1410, 0.2694, 0.7824", \
            "0.0311, 0.0464, 0.0694, 0.1068, 0.1850, 0.3261, 0.8384", \
            "0.0374, 0.0576, 0.0882, 0.1385, 0.2438, 0.4317, 0.9514", \
            "0.0429, 0.0696, 0.1104, 0.1781, 0.3204, 0.5758, 1.1793", \
            "0.0462, 0.0803, 0.1340, 0.2245, 0.4169, 0.7639, 1.5845" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0094, 0.0137, 0.0244, 0.0508, 0.1324, 0.3594, 1.2663", \
            "0.0219, 0.0294, 0.0411, 0.0613, 0.1334, 0.3594, 1.2663", \
            "0.0309, 0.0403, 0.0548, 0.0798, 0.1441, 0.3594, 1.2663", \
            "0.0465, 0.0586, 0.0772, 0.1090, 0.1788, 0.3693, 1.2663", \
            "0.0738, 0.0897, 0.1142, 0.1551, 0.2456, 0.4261, 1.2663", \
            "0.1233, 0.1433, 0.1764, 0.2305, 0.3473, 0.5713, 1.3152", \
            "0.2158, 0.2422, 0.2827, 0.3559, 0.5108, 0.8009, 1.5578" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0079, 0.0113, 0.0196, 0.0405, 0.1057, 0.2870, 1.0109", \
            "0.0202, 0.0264, 0.0358, 0.0519, 0.1074, 0.2870, 1.0109", \
            "0.0296, 0.0376, 0.0495, 0.0695, 0.1192, 0.2870, 1.0109", \
            "0.0457, 0.0565, 0.0724, 0.0981, 0.1549, 0.3002, 1.0109", \
            "0.0736, 0.0887, 0.1106, 0.1453, 0.2184, 0.3608, 1.0116", \
            "0.1235, 0.1449, 0.1749, 0.2233, 0.3207, 0.5016, 1.0737", \
            "0.2207, 0.2444, 0.2874, 0.3537, 0.4895, 0.7269, 1.3312" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.010427, 0.010558, 0.010816, 0.011106, 0.011355, 0.011476, 0.011534", \
            "0.013591, 0.013049, 0.012480, 0.011970, 0.011657, 0.011598, 0.011616", \
            "0.017380, 0.016511, 0.015442, 0.014217, 0.012911, 0.012165, 0.011814", \
            "0.025385, 0.024108, 0.022365, 0.020051, 0.016899, 0.014319, 0.012623", \
            "0.041892, 0.040152, 0.037582, 0.033760, 0.027651, 0.021219, 0.015609", \
            "0.075402, 0.073178, 0.069663, 0.063995, 0.053587, 0.040488, 0.025575", \
            "0.142981, 0.140256, 0.135747, 0.127971, 0.112114, 0.088709, 0.055556" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.002580, -0.002338, -0.002019, -0.001726, -0.001504, -0.001402, -0.001357", \
            "0.000173, -0.000375, -0.000875, -0.001220, -0.001350, -0.001342, -0.001322", \
            "0.003856, 0.002892, 0.001766, 0.000629, -0.000381, -0.000896, -0.001157", \
            "0.011767, 0.010313, 0.008340, 0.005854, 0.002919, 0.000832, -0.000493", \
            "0.028210, 0.026217, 0.023253, 0.018888, 0.012396, 0.006556, 0.001951", \
            "0.061683, 0.059129, 0.055086, 0.048516, 0.036659, 0.023246, 0.010175", \
            "0.129234, 0.126141, 0.120973, 0.111995, 0.093563, 0.067346, 0.035482" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 266.6542;
    leakage_power () { when : "!A"; value : 406.2646; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 127.0437; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.009201;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0108, 0.0138, 0.0182, 0.0272, 0.0546, 0.1304, 0.4322", \
            "0.0183, 0.0240, 0.0332, 0.0489, 0.0823, 0.1578, 0.4596", \
            "0.0222, 0.0296, 0.0413, 0.0613, 0.1047, 0.1856, 0.4869", \
            "0.0272, 0.0368, 0.0521, 0.0782, 0.1351, 0.2393, 0.5424", \
            "0.0333, 0.0458, 0.0659, 0.1004, 0.1754, 0.3148, 0.6546", \
            "0.0400, 0.0562, 0.0825, 0.1281, 0.2279, 0.4131, 0.8644", \
            "0.0475, 0.0679, 0.1017, 0.1613, 0.2941, 0.5409, 1.1474" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0104, 0.0131, 0.0171, 0.0248, 0.0482, 0.1128, 0.3702", \
            "0.0174, 0.0229, 0.0314, 0.0458, 0.0761, 0.1407, 0.3981", \
            "0.0209, 0.0280, 0.0390, 0.0576, 0.0972, 0.1689, 0.4259", \
            "0.0251, 0.0343, 0.0489, 0.0736, 0.1262, 0.2210, 0.4822", \
            "0.0294, 0.0415, 0.0609, 0.0938, 0.1646, 0.2926, 0.5961", \
            "0.0331, 0.0485, 0.0741, 0.1179, 0.2131, 0.3864, 0.7979", \
            "0.0339, 0.0533, 0.0859, 0.1443, 0.2720, 0.5063, 1.0666" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0083, 0.0101, 0.0147, 0.0270, 0.0680, 0.1823, 0.6385", \
            "0.0190, 0.0234, 0.0306, 0.0433, 0.0753, 0.1823, 0.6385", \
            "0.0273, 0.0329, 0.0418, 0.0576, 0.0930, 0.1881, 0.6385", \
            "0.0417, 0.0489, 0.0607, 0.0808, 0.1261, 0.2170, 0.6385", \
            "0.0673, 0.0770, 0.0925, 0.1189, 0.1770, 0.2896, 0.6638", \
            "0.1154, 0.1272, 0.1476, 0.1826, 0.2590, 0.4041, 0.7853", \
            "0.2068, 0.2220, 0.2472, 0.2923, 0.3940, 0.5844, 1.0692" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0068, 0.0085, 0.0120, 0.0216, 0.0543, 0.1456, 0.5101", \
            "0.0178, 0.0215, 0.0274, 0.0376, 0.0625, 0.1457, 0.5101", \
            "0.0264, 0.0313, 0.0389, 0.0517, 0.0805, 0.1532, 0.5101", \
            "0.0413, 0.0481, 0.0583, 0.0753, 0.1119, 0.1839, 0.5106", \
            "0.0679, 0.0770, 0.0913, 0.1145, 0.1632, 0.2541, 0.5424", \
            "0.1173, 0.1289, 0.1479, 0.1804, 0.2477, 0.3665, 0.6711", \
            "0.2138, 0.2247, 0.2482, 0.2943, 0.3882, 0.5503, 0.9436" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.019416, 0.019447, 0.019729, 0.020252, 0.020902, 0.021295, 0.021038", \
            "0.026297, 0.025530, 0.024536, 0.023383, 0.022245, 0.021806, 0.021665", \
            "0.034126, 0.032992, 0.031363, 0.029147, 0.026131, 0.023833, 0.022523", \
            "0.050399, 0.048839, 0.046428, 0.042755, 0.036775, 0.030576, 0.025427", \
            "0.083711, 0.081677, 0.078359, 0.072873, 0.062657, 0.049729, 0.035293", \
            "0.151104, 0.148472, 0.144228, 0.136656, 0.121036, 0.097832, 0.065126", \
            "0.286430, 0.283511, 0.278124, 0.268415, 0.246424, 0.209398, 0.145992" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.006459, -0.006229, -0.005767, -0.005141, -0.004499, -0.004152, -0.003987", \
            "-0.000213, -0.001023, -0.002010, -0.003001, -0.003717, -0.003861, -0.003831", \
            "0.007454, 0.006189, 0.004400, 0.002092, -0.000591, -0.002293, -0.003212", \
            "0.023610, 0.021829, 0.019082, 0.014939, 0.008707, 0.003218, -0.000857", \
            "0.056837, 0.054510, 0.050700, 0.044382, 0.032825, 0.019726, 0.007237", \
            "0.124139, 0.121230, 0.116313, 0.107606, 0.089514, 0.063644, 0.032366", \
            "0.259512, 0.256134, 0.250094, 0.238871, 0.213536, 0.170620, 0.103292" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 399.9872;
    leakage_power () { when : "!A"; value : 609.4110; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 190.5634; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.013449;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0108, 0.0129, 0.0162, 0.0222, 0.0407, 0.0915, 0.2934", \
            "0.0183, 0.0223, 0.0289, 0.0408, 0.0671, 0.1190, 0.3208", \
            "0.0222, 0.0273, 0.0358, 0.0509, 0.0847, 0.1468, 0.3482", \
            "0.0272, 0.0338, 0.0449, 0.0646, 0.1087, 0.1914, 0.4040", \
            "0.0332, 0.0418, 0.0565, 0.0825, 0.1407, 0.2501, 0.5159", \
            "0.0399, 0.0510, 0.0701, 0.1043, 0.1817, 0.3270, 0.6857", \
            "0.0472, 0.0614, 0.0850, 0.1298, 0.2322, 0.4262, 0.9049" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0104, 0.0123, 0.0154, 0.0206, 0.0365, 0.0798, 0.2525", \
            "0.0175, 0.0213, 0.0276, 0.0385, 0.0624, 0.1078, 0.2804", \
            "0.0210, 0.0259, 0.0340, 0.0482, 0.0792, 0.1357, 0.3083", \
            "0.0253, 0.0316, 0.0423, 0.0610, 0.1022, 0.1778, 0.3649", \
            "0.0296, 0.0380, 0.0520, 0.0770, 0.1323, 0.2339, 0.4762", \
            "0.0334, 0.0438, 0.0622, 0.0956, 0.1695, 0.3071, 0.6365", \
            "0.0344, 0.0475, 0.0713, 0.1144, 0.2131, 0.3989, 0.8462" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0083, 0.0095, 0.0122, 0.0199, 0.0470, 0.1233, 0.4281", \
            "0.0189, 0.0220, 0.0272, 0.0366, 0.0584, 0.1248, 0.4281", \
            "0.0272, 0.0311, 0.0376, 0.0493, 0.0765, 0.1364, 0.4281", \
            "0.0417, 0.0468, 0.0551, 0.0702, 0.1047, 0.1722, 0.4332", \
            "0.0673, 0.0742, 0.0851, 0.1052, 0.1497, 0.2366, 0.4818", \
            "0.1153, 0.1225, 0.1375, 0.1638, 0.2232, 0.3356, 0.6261", \
            "0.2069, 0.2166, 0.2334, 0.2674, 0.3462, 0.4953, 0.8720" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0068, 0.0080, 0.0102, 0.0161, 0.0377, 0.0988, 0.3429", \
            "0.0179, 0.0204, 0.0247, 0.0323, 0.0499, 0.1010, 0.3429", \
            "0.0264, 0.0298, 0.0354, 0.0451, 0.0671, 0.1137, 0.3429", \
            "0.0414, 0.0460, 0.0537, 0.0667, 0.0949, 0.1497, 0.3508", \
            "0.0679, 0.0740, 0.0849, 0.1026, 0.1411, 0.2115, 0.4037", \
            "0.1172, 0.1242, 0.1392, 0.1642, 0.2174, 0.3119, 0.5473", \
            "0.2138, 0.2213, 0.2388, 0.2714, 0.3452, 0.4768, 0.7849" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.029298, 0.029299, 0.029525, 0.030126, 0.031140, 0.031906, 0.032324", \
            "0.039694, 0.038855, 0.037643, 0.036021, 0.034043, 0.032974, 0.032736", \
            "0.051445, 0.050239, 0.048354, 0.045495, 0.041055, 0.036980, 0.034271", \
            "0.075832, 0.074223, 0.071512, 0.067056, 0.058974, 0.049419, 0.040062", \
            "0.125711, 0.123636, 0.119984, 0.113632, 0.100704, 0.082437, 0.058889", \
            "0.226595, 0.223864, 0.219290, 0.210763, 0.192035, 0.161490, 0.112745", \
            "0.429163, 0.426177, 0.420700, 0.409702, 0.384486, 0.338380, 0.250519" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.008854, -0.008635, -0.008156, -0.007329, -0.006252, -0.005563, -0.005207", \
            "0.000561, -0.000310, -0.001533, -0.003023, -0.004464, -0.004958, -0.004960", \
            "0.012052, 0.010722, 0.008653, 0.005604, 0.001369, -0.001839, -0.003738", \
            "0.036244, 0.034399, 0.031343, 0.026304, 0.017543, 0.008522, 0.000926", \
            "0.085983, 0.083597, 0.079454, 0.072151, 0.057363, 0.037830, 0.016490", \
            "0.186730, 0.183757, 0.178494, 0.168749, 0.147029, 0.112080, 0.062697", \
            "0.389352, 0.385927, 0.379619, 0.367316, 0.338092, 0.284600, 0.187098" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 533.3311;
    leakage_power () { when : "!A"; value : 812.5458; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 254.1165; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.017884;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0104, 0.0120, 0.0148, 0.0195, 0.0334, 0.0716, 0.2231", \
            "0.0174, 0.0205, 0.0260, 0.0357, 0.0578, 0.0991, 0.2505", \
            "0.0211, 0.0251, 0.0320, 0.0444, 0.0726, 0.1255, 0.2780", \
            "0.0258, 0.0310, 0.0400, 0.0562, 0.0929, 0.1627, 0.3339", \
            "0.0313, 0.0382, 0.0499, 0.0713, 0.1198, 0.2119, 0.4385", \
            "0.0376, 0.0462, 0.0614, 0.0895, 0.1540, 0.2762, 0.5796", \
            "0.0443, 0.0551, 0.0742, 0.1106, 0.1956, 0.3587, 0.7627" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0100, 0.0115, 0.0140, 0.0183, 0.0302, 0.0628, 0.1923", \
            "0.0167, 0.0197, 0.0248, 0.0338, 0.0540, 0.0908, 0.2202", \
            "0.0200, 0.0238, 0.0304, 0.0421, 0.0682, 0.1163, 0.2482", \
            "0.0238, 0.0289, 0.0375, 0.0529, 0.0875, 0.1516, 0.3049", \
            "0.0278, 0.0343, 0.0456, 0.0662, 0.1126, 0.1987, 0.4055", \
            "0.0310, 0.0391, 0.0541, 0.0810, 0.1430, 0.2593, 0.5397", \
            "0.0315, 0.0416, 0.0607, 0.0954, 0.1775, 0.3340, 0.7145" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0079, 0.0089, 0.0108, 0.0162, 0.0360, 0.0933, 0.3222", \
            "0.0183, 0.0206, 0.0248, 0.0324, 0.0504, 0.0972, 0.3222", \
            "0.0264, 0.0294, 0.0346, 0.0442, 0.0667, 0.1122, 0.3222", \
            "0.0405, 0.0446, 0.0514, 0.0637, 0.0921, 0.1485, 0.3357", \
            "0.0656, 0.0710, 0.0801, 0.0962, 0.1337, 0.2058, 0.3970", \
            "0.1139, 0.1197, 0.1304, 0.1527, 0.2021, 0.2963, 0.5390", \
            "0.2061, 0.2103, 0.2267, 0.2533, 0.3186, 0.4433, 0.7581" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0066, 0.0075, 0.0090, 0.0133, 0.0289, 0.0747, 0.2580", \
            "0.0172, 0.0193, 0.0227, 0.0290, 0.0435, 0.0795, 0.2579", \
            "0.0256, 0.0283, 0.0329, 0.0409, 0.0591, 0.0953, 0.2584", \
            "0.0403, 0.0438, 0.0501, 0.0611, 0.0848, 0.1303, 0.2749", \
            "0.0667, 0.0717, 0.0800, 0.0952, 0.1273, 0.1867, 0.3397", \
            "0.1154, 0.1210, 0.1331, 0.1530, 0.1986, 0.2791, 0.4760", \
            "0.2120, 0.2182, 0.2310, 0.2563, 0.3189, 0.4320, 0.6933" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.038300, 0.038252, 0.038415, 0.039044, 0.040349, 0.041506, 0.042207", \
            "0.052529, 0.051595, 0.050174, 0.048137, 0.045332, 0.043464, 0.042884", \
            "0.068336, 0.067033, 0.064913, 0.061510, 0.055790, 0.049919, 0.045507", \
            "0.101012, 0.099310, 0.096336, 0.091249, 0.081413, 0.068785, 0.054978", \
            "0.167680, 0.165520, 0.161601, 0.154552, 0.139488, 0.116652, 0.084414", \
            "0.302395, 0.299676, 0.294650, 0.285521, 0.264280, 0.227801, 0.164835", \
            "0.572727, 0.569631, 0.564013, 0.552212, 0.524291, 0.471423, 0.363099" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.012733, -0.012513, -0.012047, -0.011093, -0.009604, -0.008512, -0.007909", \
            "0.000263, -0.000698, -0.002147, -0.004112, -0.006354, -0.007374, -0.007482", \
            "0.015742, 0.014316, 0.011990, 0.008315, 0.002602, -0.002284, -0.005424", \
            "0.048175, 0.046221, 0.042891, 0.037139, 0.026262, 0.013755, 0.002210", \
            "0.114682, 0.112188, 0.107768, 0.099689, 0.082403, 0.057242, 0.026805", \
            "0.249216, 0.246160, 0.240591, 0.230055, 0.205600, 0.163553, 0.097125", \
            "0.519634, 0.516128, 0.509558, 0.496492, 0.464411, 0.402979, 0.280168" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 799.9959;
    leakage_power () { when : "!A"; value : 1218.8220; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 381.1698; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.026564;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0103, 0.0115, 0.0135, 0.0170, 0.0264, 0.0520, 0.1532", \
            "0.0173, 0.0195, 0.0233, 0.0306, 0.0475, 0.0795, 0.1806", \
            "0.0210, 0.0237, 0.0286, 0.0378, 0.0594, 0.1010, 0.2083", \
            "0.0257, 0.0292, 0.0356, 0.0476, 0.0757, 0.1301, 0.2640", \
            "0.0312, 0.0359, 0.0441, 0.0599, 0.0970, 0.1687, 0.3483", \
            "0.0374, 0.0432, 0.0541, 0.0747, 0.1236, 0.2190, 0.4577", \
            "0.0440, 0.0513, 0.0650, 0.0908, 0.1553, 0.2820, 0.6002" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0101, 0.0111, 0.0129, 0.0162, 0.0242, 0.0461, 0.1327", \
            "0.0167, 0.0188, 0.0224, 0.0292, 0.0447, 0.0738, 0.1606", \
            "0.0199, 0.0226, 0.0273, 0.0360, 0.0561, 0.0942, 0.1887", \
            "0.0238, 0.0272, 0.0334, 0.0449, 0.0715, 0.1220, 0.2439", \
            "0.0278, 0.0321, 0.0402, 0.0554, 0.0910, 0.1588, 0.3236", \
            "0.0309, 0.0365, 0.0468, 0.0667, 0.1141, 0.2053, 0.4284", \
            "0.0315, 0.0382, 0.0512, 0.0767, 0.1390, 0.2611, 0.5634" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0085, 0.0097, 0.0130, 0.0254, 0.0636, 0.2164", \
            "0.0181, 0.0197, 0.0226, 0.0283, 0.0419, 0.0716, 0.2164", \
            "0.0262, 0.0282, 0.0319, 0.0389, 0.0559, 0.0898, 0.2196", \
            "0.0404, 0.0431, 0.0479, 0.0570, 0.0786, 0.1218, 0.2445", \
            "0.0654, 0.0693, 0.0758, 0.0878, 0.1161, 0.1716, 0.3170", \
            "0.1137, 0.1171, 0.1258, 0.1407, 0.1788, 0.2516, 0.4397", \
            "0.2060, 0.2079, 0.2198, 0.2380, 0.2866, 0.3853, 0.6303" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0065, 0.0072, 0.0083, 0.0108, 0.0205, 0.0511, 0.1735", \
            "0.0172, 0.0186, 0.0211, 0.0257, 0.0366, 0.0599, 0.1735", \
            "0.0255, 0.0274, 0.0307, 0.0367, 0.0505, 0.0780, 0.1782", \
            "0.0402, 0.0428, 0.0472, 0.0554, 0.0738, 0.1088, 0.2051", \
            "0.0666, 0.0699, 0.0757, 0.0870, 0.1126, 0.1591, 0.2770", \
            "0.1153, 0.1194, 0.1271, 0.1426, 0.1776, 0.2420, 0.3958", \
            "0.2118, 0.2162, 0.2232, 0.2410, 0.2906, 0.3805, 0.5892" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.057170, 0.057123, 0.057179, 0.057619, 0.059365, 0.061342, 0.062783", \
            "0.078968, 0.077951, 0.076276, 0.073605, 0.069376, 0.065731, 0.064119", \
            "0.102803, 0.101427, 0.099042, 0.094903, 0.087122, 0.077882, 0.069482", \
            "0.151902, 0.150095, 0.146886, 0.141021, 0.128576, 0.110637, 0.087797", \
            "0.251902, 0.249680, 0.245576, 0.237666, 0.219610, 0.189504, 0.141306", \
            "0.453900, 0.451138, 0.445840, 0.435876, 0.411442, 0.366119, 0.278801", \
            "0.859171, 0.856005, 0.850179, 0.837997, 0.806680, 0.743574, 0.603009" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.018975, -0.018763, -0.018335, -0.017307, -0.015182, -0.013207, -0.011959", \
            "0.000826, -0.000198, -0.001880, -0.004488, -0.008188, -0.010559, -0.011121", \
            "0.024102, 0.022614, 0.020040, 0.015602, 0.007558, -0.000732, -0.006950", \
            "0.072778, 0.070758, 0.067182, 0.060589, 0.046747, 0.028033, 0.007943", \
            "0.172517, 0.169962, 0.165309, 0.156337, 0.135717, 0.101810, 0.053540", \
            "0.374222, 0.371125, 0.365297, 0.353831, 0.325824, 0.273583, 0.177373", \
            "0.779609, 0.776061, 0.769167, 0.755345, 0.719644, 0.647117, 0.485062" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1066.6920;
    leakage_power () { when : "!A"; value : 1625.1279; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 508.2561; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.035244;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0104, 0.0113, 0.0129, 0.0158, 0.0229, 0.0422, 0.1183", \
            "0.0174, 0.0191, 0.0221, 0.0279, 0.0418, 0.0688, 0.1458", \
            "0.0212, 0.0232, 0.0271, 0.0344, 0.0520, 0.0869, 0.1735", \
            "0.0259, 0.0286, 0.0335, 0.0431, 0.0661, 0.1114, 0.2252", \
            "0.0315, 0.0350, 0.0414, 0.0539, 0.0843, 0.1442, 0.2955", \
            "0.0378, 0.0421, 0.0505, 0.0667, 0.1067, 0.1862, 0.3872", \
            "0.0445, 0.0499, 0.0605, 0.0808, 0.1328, 0.2385, 0.5063" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0102, 0.0110, 0.0124, 0.0151, 0.0213, 0.0379, 0.1030", \
            "0.0169, 0.0185, 0.0213, 0.0267, 0.0396, 0.0641, 0.1309", \
            "0.0202, 0.0222, 0.0258, 0.0328, 0.0494, 0.0814, 0.1591", \
            "0.0241, 0.0267, 0.0314, 0.0406, 0.0626, 0.1049, 0.2088", \
            "0.0281, 0.0314, 0.0378, 0.0498, 0.0790, 0.1358, 0.2757", \
            "0.0314, 0.0355, 0.0434, 0.0592, 0.0980, 0.1743, 0.3635", \
            "0.0320, 0.0371, 0.0470, 0.0674, 0.1175, 0.2193, 0.4752" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0083, 0.0092, 0.0115, 0.0203, 0.0487, 0.1635", \
            "0.0182, 0.0193, 0.0216, 0.0260, 0.0370, 0.0598, 0.1636", \
            "0.0263, 0.0278, 0.0307, 0.0362, 0.0498, 0.0780, 0.1712", \
            "0.0405, 0.0425, 0.0463, 0.0535, 0.0710, 0.1066, 0.2023", \
            "0.0656, 0.0686, 0.0736, 0.0828, 0.1063, 0.1521, 0.2735", \
            "0.1139, 0.1165, 0.1233, 0.1346, 0.1651, 0.2265, 0.3830", \
            "0.2061, 0.2075, 0.2157, 0.2307, 0.2695, 0.3514, 0.5570" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0065, 0.0071, 0.0079, 0.0096, 0.0166, 0.0393, 0.1312", \
            "0.0173, 0.0183, 0.0203, 0.0240, 0.0328, 0.0510, 0.1317", \
            "0.0257, 0.0271, 0.0297, 0.0344, 0.0458, 0.0684, 0.1407", \
            "0.0404, 0.0423, 0.0458, 0.0524, 0.0675, 0.0967, 0.1734", \
            "0.0668, 0.0691, 0.0737, 0.0831, 0.1039, 0.1433, 0.2416", \
            "0.1156, 0.1187, 0.1238, 0.1366, 0.1661, 0.2204, 0.3504", \
            "0.2122, 0.2155, 0.2210, 0.2344, 0.2735, 0.3497, 0.5292" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.076048, 0.075939, 0.075776, 0.076259, 0.078169, 0.080895, 0.083144", \
            "0.105635, 0.104543, 0.102688, 0.099530, 0.094042, 0.088570, 0.085487", \
            "0.137559, 0.136127, 0.133563, 0.128898, 0.119448, 0.107115, 0.094331", \
            "0.203090, 0.201239, 0.197941, 0.191474, 0.177113, 0.154673, 0.123107", \
            "0.336412, 0.334158, 0.329957, 0.321443, 0.301373, 0.265462, 0.203132", \
            "0.605626, 0.602849, 0.597455, 0.586771, 0.560172, 0.508489, 0.400983", \
            "1.145735, 1.142564, 1.136622, 1.124257, 1.090180, 1.020575, 0.854750" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.025179, -0.024982, -0.024609, -0.023591, -0.021042, -0.018179, -0.016132", \
            "0.001468, 0.000409, -0.001419, -0.004471, -0.009443, -0.013369, -0.014715", \
            "0.032524, 0.031005, 0.028291, 0.023361, 0.013549, 0.001988, -0.007848", \
            "0.097405, 0.095355, 0.091646, 0.084532, 0.068634, 0.044707, 0.015782", \
            "0.230317, 0.227740, 0.222964, 0.213464, 0.190610, 0.150161, 0.085266", \
            "0.499123, 0.496013, 0.490085, 0.478068, 0.447731, 0.388176, 0.267351", \
            "1.039381, 1.035822, 1.028803, 1.014537, 0.976562, 0.896204, 0.704595" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1599.9654;
    leakage_power () { when : "!A"; value : 2437.6275; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 762.3033; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.052601;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0107, 0.0113, 0.0124, 0.0145, 0.0196, 0.0326, 0.0836", \
            "0.0179, 0.0190, 0.0211, 0.0252, 0.0355, 0.0565, 0.1111", \
            "0.0218, 0.0232, 0.0258, 0.0310, 0.0441, 0.0709, 0.1386", \
            "0.0268, 0.0285, 0.0319, 0.0387, 0.0557, 0.0905, 0.1802", \
            "0.0326, 0.0350, 0.0394, 0.0483, 0.0707, 0.1165, 0.2349", \
            "0.0392, 0.0421, 0.0478, 0.0592, 0.0886, 0.1495, 0.3067", \
            "0.0463, 0.0499, 0.0570, 0.0714, 0.1094, 0.1898, 0.3992" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0105, 0.0110, 0.0120, 0.0140, 0.0185, 0.0297, 0.0734", \
            "0.0174, 0.0185, 0.0205, 0.0244, 0.0340, 0.0531, 0.1014", \
            "0.0209, 0.0222, 0.0248, 0.0297, 0.0422, 0.0670, 0.1286", \
            "0.0250, 0.0267, 0.0300, 0.0365, 0.0529, 0.0858, 0.1680", \
            "0.0292, 0.0314, 0.0358, 0.0443, 0.0660, 0.1099, 0.2205", \
            "0.0328, 0.0356, 0.0409, 0.0523, 0.0806, 0.1394, 0.2886", \
            "0.0338, 0.0372, 0.0438, 0.0582, 0.0948, 0.1723, 0.3735" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0081, 0.0088, 0.0102, 0.0156, 0.0340, 0.1107", \
            "0.0183, 0.0191, 0.0206, 0.0237, 0.0318, 0.0488, 0.1130", \
            "0.0266, 0.0276, 0.0296, 0.0334, 0.0434, 0.0646, 0.1260", \
            "0.0410, 0.0423, 0.0449, 0.0500, 0.0629, 0.0897, 0.1625", \
            "0.0665, 0.0685, 0.0715, 0.0783, 0.0953, 0.1307, 0.2238", \
            "0.1148, 0.1164, 0.1210, 0.1287, 0.1517, 0.1983, 0.3195", \
            "0.2065, 0.2075, 0.2122, 0.2245, 0.2522, 0.3134, 0.4743" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0065, 0.0069, 0.0075, 0.0086, 0.0130, 0.0276, 0.0891", \
            "0.0176, 0.0183, 0.0196, 0.0222, 0.0288, 0.0425, 0.0923", \
            "0.0261, 0.0270, 0.0288, 0.0323, 0.0407, 0.0579, 0.1061", \
            "0.0410, 0.0423, 0.0446, 0.0493, 0.0609, 0.0833, 0.1421", \
            "0.0675, 0.0691, 0.0724, 0.0789, 0.0948, 0.1254, 0.2018", \
            "0.1168, 0.1188, 0.1220, 0.1310, 0.1523, 0.1957, 0.2987", \
            "0.2135, 0.2156, 0.2193, 0.2278, 0.2553, 0.3149, 0.4583" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.113775, 0.113702, 0.113355, 0.113594, 0.115503, 0.119401, 0.123569", \
            "0.159664, 0.158474, 0.156319, 0.152394, 0.144705, 0.135675, 0.128783", \
            "0.208029, 0.206507, 0.203678, 0.198259, 0.186150, 0.168254, 0.146339", \
            "0.306522, 0.304630, 0.301156, 0.293956, 0.276822, 0.247015, 0.199172", \
            "0.506453, 0.504174, 0.499846, 0.490715, 0.467813, 0.423558, 0.336501", \
            "0.909871, 0.907089, 0.901621, 0.890134, 0.861110, 0.800006, 0.660446", \
            "1.719399, 1.716231, 1.710159, 1.697487, 1.660593, 1.581310, 1.378080" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.037471, -0.037320, -0.037033, -0.036112, -0.033196, -0.028760, -0.024816", \
            "0.003003, 0.001897, -0.000107, -0.003745, -0.010749, -0.017918, -0.021661", \
            "0.049560, 0.048015, 0.045149, 0.039623, 0.027341, 0.009986, -0.007930", \
            "0.146713, 0.144649, 0.140807, 0.133105, 0.114517, 0.082598, 0.036370", \
            "0.345777, 0.343200, 0.338318, 0.328249, 0.302579, 0.252877, 0.159178", \
            "0.748529, 0.745419, 0.739416, 0.726774, 0.693538, 0.624028, 0.465359", \
            "1.558174, 1.554622, 1.547469, 1.532759, 1.492085, 1.401362, 1.166745" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 2133.3518;
    leakage_power () { when : "!A"; value : 3250.2360; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1016.4676; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.069962;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.640000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0110, 0.0115, 0.0123, 0.0140, 0.0181, 0.0280, 0.0665", \
            "0.0185, 0.0193, 0.0209, 0.0241, 0.0324, 0.0497, 0.0940", \
            "0.0226, 0.0236, 0.0256, 0.0296, 0.0401, 0.0621, 0.1193", \
            "0.0279, 0.0292, 0.0318, 0.0370, 0.0505, 0.0791, 0.1542", \
            "0.0342, 0.0360, 0.0393, 0.0460, 0.0638, 0.1015, 0.2004", \
            "0.0413, 0.0434, 0.0477, 0.0565, 0.0797, 0.1294, 0.2609", \
            "0.0490, 0.0517, 0.0570, 0.0681, 0.0976, 0.1627, 0.3378" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0108, 0.0112, 0.0120, 0.0135, 0.0172, 0.0258, 0.0589", \
            "0.0181, 0.0189, 0.0204, 0.0234, 0.0312, 0.0471, 0.0870", \
            "0.0217, 0.0227, 0.0247, 0.0285, 0.0385, 0.0591, 0.1113", \
            "0.0261, 0.0274, 0.0299, 0.0350, 0.0481, 0.0752, 0.1446", \
            "0.0307, 0.0324, 0.0357, 0.0422, 0.0596, 0.0957, 0.1890", \
            "0.0348, 0.0369, 0.0409, 0.0495, 0.0722, 0.1202, 0.2458", \
            "0.0364, 0.0389, 0.0439, 0.0548, 0.0835, 0.1473, 0.3157" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0080, 0.0085, 0.0096, 0.0135, 0.0267, 0.0844", \
            "0.0186, 0.0192, 0.0203, 0.0227, 0.0290, 0.0429, 0.0893", \
            "0.0271, 0.0278, 0.0293, 0.0322, 0.0401, 0.0572, 0.1052", \
            "0.0418, 0.0428, 0.0447, 0.0484, 0.0587, 0.0805, 0.1407", \
            "0.0680, 0.0692, 0.0714, 0.0767, 0.0900, 0.1188, 0.1958", \
            "0.1161, 0.1172, 0.1210, 0.1270, 0.1445, 0.1828, 0.2835", \
            "0.2073, 0.2080, 0.2123, 0.2221, 0.2438, 0.2931, 0.4269" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0067, 0.0069, 0.0074, 0.0083, 0.0113, 0.0219, 0.0683", \
            "0.0179, 0.0184, 0.0195, 0.0215, 0.0268, 0.0380, 0.0741", \
            "0.0266, 0.0273, 0.0287, 0.0313, 0.0382, 0.0522, 0.0907", \
            "0.0419, 0.0427, 0.0446, 0.0483, 0.0574, 0.0760, 0.1247", \
            "0.0686, 0.0701, 0.0724, 0.0774, 0.0900, 0.1155, 0.1796", \
            "0.1184, 0.1197, 0.1221, 0.1290, 0.1463, 0.1817, 0.2697", \
            "0.2154, 0.2168, 0.2195, 0.2255, 0.2460, 0.2956, 0.4182" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.151660, 0.151496, 0.151259, 0.150992, 0.152816, 0.157479, 0.163581", \
            "0.214927, 0.213614, 0.211187, 0.206615, 0.196914, 0.184368, 0.172953", \
            "0.280370, 0.278751, 0.275692, 0.269622, 0.255272, 0.232211, 0.201020", \
            "0.412261, 0.410317, 0.406611, 0.398947, 0.379657, 0.343718, 0.280649", \
            "0.678793, 0.676498, 0.672066, 0.662586, 0.637766, 0.587027, 0.478929", \
            "1.215958, 1.213138, 1.207607, 1.195800, 1.165265, 1.097689, 0.932811", \
            "2.294127, 2.290992, 2.284920, 2.272067, 2.234249, 2.148811, 1.917152" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.049630, -0.049535, -0.049319, -0.048563, -0.045577, -0.039933, -0.033901", \
            "0.004893, 0.003750, 0.001635, -0.002380, -0.010909, -0.021206, -0.028140", \
            "0.066823, 0.065269, 0.062320, 0.056449, 0.042536, 0.020438, -0.005967", \
            "0.195956, 0.193906, 0.190021, 0.182023, 0.161781, 0.124125, 0.061966", \
            "0.460744, 0.458195, 0.453295, 0.442982, 0.415615, 0.359703, 0.242705", \
            "0.996808, 0.993716, 0.987715, 0.974815, 0.939977, 0.863874, 0.677439", \
            "2.074958, 2.071426, 2.064216, 2.049432, 2.007324, 1.909875, 1.644933" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 67.3542;
    leakage_power () { when : "!A"; value : 93.4283; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 41.2800; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002821;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.625153;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0156, 0.0236, 0.0392, 0.0738, 0.1800, 0.4753, 1.6541", \
            "0.0278, 0.0435, 0.0658, 0.1018, 0.2079, 0.5032, 1.6820", \
            "0.0344, 0.0544, 0.0833, 0.1291, 0.2360, 0.5311, 1.7097", \
            "0.0432, 0.0694, 0.1072, 0.1682, 0.2930, 0.5874, 1.7655", \
            "0.0543, 0.0889, 0.1390, 0.2200, 0.3895, 0.7015, 1.8780", \
            "0.0678, 0.1134, 0.1800, 0.2878, 0.5154, 0.9227, 2.1046", \
            "0.0837, 0.1431, 0.2313, 0.3750, 0.6792, 1.2329, 2.5615" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0148, 0.0221, 0.0360, 0.0667, 0.1611, 0.4236, 1.4716", \
            "0.0260, 0.0405, 0.0612, 0.0942, 0.1885, 0.4509, 1.4989", \
            "0.0317, 0.0505, 0.0774, 0.1199, 0.2160, 0.4782, 1.5260", \
            "0.0390, 0.0638, 0.0993, 0.1558, 0.2720, 0.5334, 1.5806", \
            "0.0471, 0.0802, 0.1276, 0.2034, 0.3606, 0.6453, 1.6907", \
            "0.0547, 0.0984, 0.1621, 0.2643, 0.4765, 0.8550, 1.9124", \
            "0.0591, 0.1159, 0.2007, 0.3382, 0.6254, 1.1397, 2.3609" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0113, 0.0212, 0.0440, 0.0953, 0.2539, 0.6951, 2.4569", \
            "0.0259, 0.0380, 0.0559, 0.0986, 0.2539, 0.6951, 2.4569", \
            "0.0360, 0.0513, 0.0739, 0.1132, 0.2549, 0.6951, 2.4569", \
            "0.0534, 0.0730, 0.1019, 0.1501, 0.2748, 0.6951, 2.4569", \
            "0.0831, 0.1090, 0.1467, 0.2090, 0.3441, 0.7134, 2.4570", \
            "0.1360, 0.1704, 0.2202, 0.3014, 0.4782, 0.8263, 2.4570", \
            "0.2344, 0.2775, 0.3448, 0.4522, 0.6825, 1.1180, 2.5537" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0098, 0.0179, 0.0369, 0.0800, 0.2132, 0.5839, 2.0639", \
            "0.0241, 0.0344, 0.0497, 0.0843, 0.2132, 0.5839, 2.0639", \
            "0.0347, 0.0477, 0.0670, 0.0997, 0.2154, 0.5839, 2.0639", \
            "0.0525, 0.0701, 0.0948, 0.1358, 0.2377, 0.5839, 2.0639", \
            "0.0834, 0.1074, 0.1407, 0.1939, 0.3094, 0.6085, 2.0639", \
            "0.1377, 0.1710, 0.2170, 0.2884, 0.4386, 0.7289, 2.0649", \
            "0.2395, 0.2811, 0.3457, 0.4446, 0.6451, 1.0150, 2.1871" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.006202, 0.006371, 0.006543, 0.006677, 0.006765, 0.006801, 0.006831", \
            "0.007502, 0.007181, 0.006939, 0.006816, 0.006800, 0.006824, 0.006848", \
            "0.009233, 0.008634, 0.008046, 0.007519, 0.007121, 0.006955, 0.006880", \
            "0.013001, 0.012022, 0.010908, 0.009674, 0.008351, 0.007526, 0.007078", \
            "0.020925, 0.019479, 0.017620, 0.015274, 0.012167, 0.009605, 0.007854", \
            "0.037203, 0.035217, 0.032428, 0.028476, 0.022405, 0.016157, 0.010676", \
            "0.070253, 0.067674, 0.063808, 0.057804, 0.047273, 0.034445, 0.020081" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.001303, -0.001096, -0.000921, -0.000802, -0.000727, -0.000696, -0.000682", \
            "-0.000182, -0.000484, -0.000665, -0.000726, -0.000713, -0.000691, -0.000678", \
            "0.001518, 0.000883, 0.000312, -0.000133, -0.000437, -0.000572, -0.000636", \
            "0.005280, 0.004216, 0.003015, 0.001799, 0.000631, -0.000065, -0.000458", \
            "0.013223, 0.011670, 0.009626, 0.007089, 0.004050, 0.001770, 0.000240", \
            "0.029527, 0.027450, 0.024438, 0.020067, 0.013585, 0.007627, 0.002756", \
            "0.062587, 0.059969, 0.055913, 0.049402, 0.037723, 0.024421, 0.011125" );
        }
      }
    }
  }
  cell (ut_tap) {
    area : 3.6288;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 0.0000;
    dont_touch : true;
    dont_use : true;
  }
  cell (ut_capl) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 0.0000;
    dont_touch : true;
    dont_use : true;
  }
  cell (ut_capr) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 0.0000;
    dont_touch : true;
    dont_use : true;
  }
  cell (ut_fill) {
    area : 1.8144;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 0.0000;
    dont_touch : true;
    dont_use : true;
  }
  cell (ut_tie) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 788.7825;
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
  }
}
