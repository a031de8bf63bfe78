/* ushertaper leaf slices, SG13G2, corner ss135 (mos_ss, 1.35 V, 125 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_slow_1p35V_125C) {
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
  nom_voltage : 1.35;
  nom_temperature : 125;
  operating_conditions (ss135_op) {
    process : 1;
    voltage : 1.35;
    temperature : 125;
  }
  default_operating_conditions : ss135_op;
  voltage_map (VDD, 1.35);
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
    cell_leakage_power : 466.6950;
    leakage_power () { when : "!A"; value : 202.2584; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 731.1317; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004395;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.552330;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0222, 0.0317, 0.0499, 0.0897, 0.2117, 0.5503, 1.9021", \
            "0.0421, 0.0581, 0.0804, 0.1202, 0.2425, 0.5814, 1.9334", \
            "0.0525, 0.0739, 0.1045, 0.1513, 0.2734, 0.6123, 1.9644", \
            "0.0663, 0.0951, 0.1374, 0.2033, 0.3360, 0.6747, 2.0267", \
            "0.0839, 0.1227, 0.1804, 0.2728, 0.4553, 0.8005, 2.1518", \
            "0.1051, 0.1574, 0.2355, 0.3624, 0.6216, 1.0527, 2.4028", \
            "0.1293, 0.1987, 0.3040, 0.4769, 0.8364, 1.4562, 2.9071" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0211, 0.0293, 0.0451, 0.0796, 0.1851, 0.4783, 1.6488", \
            "0.0400, 0.0547, 0.0753, 0.1102, 0.2160, 0.5094, 1.6799", \
            "0.0500, 0.0697, 0.0980, 0.1412, 0.2469, 0.5403, 1.7108", \
            "0.0631, 0.0900, 0.1292, 0.1900, 0.3097, 0.6026, 1.7730", \
            "0.0795, 0.1161, 0.1701, 0.2556, 0.4244, 0.7285, 1.8979", \
            "0.0981, 0.1479, 0.2221, 0.3409, 0.5809, 0.9796, 2.1485", \
            "0.1171, 0.1842, 0.2848, 0.4487, 0.7848, 1.3581, 2.6534" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0148, 0.0277, 0.0536, 0.1115, 0.2904, 0.7881, 2.7758", \
            "0.0322, 0.0431, 0.0613, 0.1124, 0.2904, 0.7881, 2.7758", \
            "0.0447, 0.0595, 0.0808, 0.1233, 0.2904, 0.7881, 2.7758", \
            "0.0646, 0.0849, 0.1143, 0.1603, 0.3021, 0.7882, 2.7758", \
            "0.0972, 0.1247, 0.1654, 0.2299, 0.3637, 0.7943, 2.7758", \
            "0.1520, 0.1890, 0.2447, 0.3345, 0.5154, 0.8840, 2.7758", \
            "0.2472, 0.2972, 0.3733, 0.4958, 0.7502, 1.1831, 2.8192" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0116, 0.0217, 0.0421, 0.0877, 0.2285, 0.6205, 2.1855", \
            "0.0279, 0.0368, 0.0506, 0.0892, 0.2285, 0.6205, 2.1855", \
            "0.0403, 0.0525, 0.0698, 0.1013, 0.2287, 0.6205, 2.1855", \
            "0.0604, 0.0775, 0.1019, 0.1394, 0.2437, 0.6205, 2.1855", \
            "0.0935, 0.1176, 0.1522, 0.2056, 0.3104, 0.6315, 2.1855", \
            "0.1487, 0.1835, 0.2325, 0.3082, 0.4574, 0.7330, 2.1856", \
            "0.2459, 0.2937, 0.3630, 0.4714, 0.6844, 1.0393, 2.2525" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.006593, 0.006812, 0.007013, 0.007160, 0.007254, 0.007278, 0.007194", \
            "0.006714, 0.006699, 0.006751, 0.006894, 0.007102, 0.007225, 0.007201", \
            "0.007196, 0.007054, 0.006951, 0.006936, 0.007059, 0.007194, 0.007201", \
            "0.008376, 0.008050, 0.007712, 0.007405, 0.007213, 0.007224, 0.007225", \
            "0.011040, 0.010448, 0.009748, 0.008961, 0.008087, 0.007583, 0.007353", \
            "0.016730, 0.015808, 0.014583, 0.013014, 0.010919, 0.009121, 0.007918", \
            "0.028532, 0.027227, 0.025344, 0.022622, 0.018441, 0.014087, 0.010082" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.001234, -0.001000, -0.000813, -0.000690, -0.000613, -0.000581, -0.000562", \
            "-0.001257, -0.001230, -0.001121, -0.000942, -0.000746, -0.000637, -0.000579", \
            "-0.000809, -0.000928, -0.000982, -0.000933, -0.000780, -0.000658, -0.000585", \
            "0.000347, 0.000023, -0.000293, -0.000541, -0.000646, -0.000618, -0.000573", \
            "0.002999, 0.002397, 0.001684, 0.000911, 0.000139, -0.000273, -0.000458", \
            "0.008687, 0.007752, 0.006492, 0.004871, 0.002795, 0.001161, 0.000082", \
            "0.020499, 0.019190, 0.017263, 0.014444, 0.010108, 0.005837, 0.002145" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 933.1517;
    leakage_power () { when : "!A"; value : 404.1050; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1462.1985; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.008454;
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
            "0.0189, 0.0237, 0.0331, 0.0534, 0.1148, 0.2845, 0.9612", \
            "0.0350, 0.0450, 0.0601, 0.0840, 0.1454, 0.3154, 0.9924", \
            "0.0430, 0.0563, 0.0767, 0.1095, 0.1764, 0.3463, 1.0234", \
            "0.0538, 0.0714, 0.0990, 0.1443, 0.2356, 0.4088, 1.0857", \
            "0.0672, 0.0909, 0.1280, 0.1900, 0.3187, 0.5348, 1.2111", \
            "0.0829, 0.1146, 0.1644, 0.2486, 0.4267, 0.7361, 1.4630", \
            "0.1006, 0.1419, 0.2082, 0.3218, 0.5651, 0.9992, 1.9631" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0181, 0.0224, 0.0306, 0.0481, 0.1012, 0.2480, 0.8338", \
            "0.0334, 0.0427, 0.0566, 0.0786, 0.1319, 0.2790, 0.8649", \
            "0.0412, 0.0535, 0.0723, 0.1026, 0.1630, 0.3099, 0.8958", \
            "0.0513, 0.0679, 0.0936, 0.1355, 0.2198, 0.3725, 0.9581", \
            "0.0634, 0.0859, 0.1210, 0.1790, 0.2981, 0.4979, 1.0833", \
            "0.0767, 0.1069, 0.1547, 0.2343, 0.4006, 0.6868, 1.3356", \
            "0.0887, 0.1288, 0.1933, 0.3017, 0.5317, 0.9356, 1.8268" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0108, 0.0169, 0.0298, 0.0588, 0.1485, 0.3980, 1.3944", \
            "0.0273, 0.0342, 0.0446, 0.0655, 0.1485, 0.3980, 1.3944", \
            "0.0381, 0.0474, 0.0615, 0.0842, 0.1549, 0.3980, 1.3944", \
            "0.0559, 0.0683, 0.0877, 0.1192, 0.1859, 0.4014, 1.3944", \
            "0.0854, 0.1022, 0.1286, 0.1723, 0.2621, 0.4466, 1.3945", \
            "0.1359, 0.1586, 0.1941, 0.2544, 0.3798, 0.5964, 1.4165", \
            "0.2270, 0.2568, 0.3044, 0.3855, 0.5590, 0.8641, 1.6212" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0085, 0.0132, 0.0234, 0.0462, 0.1168, 0.3132, 1.0975", \
            "0.0240, 0.0297, 0.0381, 0.0537, 0.1169, 0.3132, 1.0975", \
            "0.0348, 0.0426, 0.0542, 0.0728, 0.1249, 0.3132, 1.0975", \
            "0.0528, 0.0636, 0.0799, 0.1060, 0.1584, 0.3190, 1.0975", \
            "0.0827, 0.0981, 0.1211, 0.1580, 0.2319, 0.3701, 1.0975", \
            "0.1344, 0.1556, 0.1883, 0.2404, 0.3458, 0.5231, 1.1313", \
            "0.2267, 0.2543, 0.3000, 0.3753, 0.5248, 0.7786, 1.3590" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.011889, 0.012196, 0.012584, 0.012969, 0.013280, 0.013420, 0.013099", \
            "0.012420, 0.012349, 0.012331, 0.012453, 0.012828, 0.013199, 0.013304", \
            "0.013513, 0.013269, 0.013014, 0.012817, 0.012840, 0.013122, 0.013341", \
            "0.016048, 0.015565, 0.014961, 0.014276, 0.013567, 0.013327, 0.013391", \
            "0.021601, 0.020800, 0.019693, 0.018239, 0.016284, 0.014693, 0.013838", \
            "0.033249, 0.032076, 0.030325, 0.027736, 0.023705, 0.019517, 0.015841", \
            "0.057115, 0.055576, 0.053050, 0.049037, 0.041793, 0.033014, 0.022946" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.003660, -0.003298, -0.002890, -0.002534, -0.002274, -0.002158, -0.002102", \
            "-0.003390, -0.003419, -0.003356, -0.003120, -0.002684, -0.002350, -0.002160", \
            "-0.002350, -0.002573, -0.002780, -0.002875, -0.002704, -0.002405, -0.002179", \
            "0.000153, -0.000330, -0.000924, -0.001564, -0.002103, -0.002209, -0.002124", \
            "0.005688, 0.004882, 0.003755, 0.002274, 0.000388, -0.000966, -0.001686", \
            "0.017330, 0.016153, 0.014374, 0.011710, 0.007564, 0.003519, 0.000223", \
            "0.041224, 0.039660, 0.037138, 0.033020, 0.025504, 0.016497, 0.006923" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1399.7968;
    leakage_power () { when : "!A"; value : 606.3161; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2193.2775; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.012329;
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
            "0.0188, 0.0221, 0.0284, 0.0422, 0.0835, 0.1969, 0.6490", \
            "0.0349, 0.0419, 0.0531, 0.0718, 0.1140, 0.2277, 0.6801", \
            "0.0429, 0.0521, 0.0672, 0.0927, 0.1450, 0.2586, 0.7110", \
            "0.0536, 0.0659, 0.0861, 0.1209, 0.1943, 0.3213, 0.7734", \
            "0.0670, 0.0834, 0.1105, 0.1579, 0.2600, 0.4372, 0.8990", \
            "0.0827, 0.1046, 0.1409, 0.2048, 0.3447, 0.5954, 1.1511", \
            "0.1002, 0.1284, 0.1767, 0.2626, 0.4525, 0.7995, 1.5925" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0181, 0.0210, 0.0266, 0.0385, 0.0742, 0.1726, 0.5643", \
            "0.0334, 0.0399, 0.0502, 0.0675, 0.1049, 0.2034, 0.5954", \
            "0.0412, 0.0497, 0.0637, 0.0872, 0.1355, 0.2343, 0.6263", \
            "0.0513, 0.0628, 0.0817, 0.1141, 0.1819, 0.2972, 0.6886", \
            "0.0634, 0.0790, 0.1047, 0.1492, 0.2441, 0.4079, 0.8142", \
            "0.0767, 0.0976, 0.1324, 0.1932, 0.3247, 0.5571, 1.0676", \
            "0.0887, 0.1164, 0.1630, 0.2455, 0.4261, 0.7510, 1.4850" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0108, 0.0146, 0.0233, 0.0426, 0.1025, 0.2690, 0.9341", \
            "0.0273, 0.0320, 0.0398, 0.0531, 0.1039, 0.2690, 0.9341", \
            "0.0380, 0.0445, 0.0549, 0.0726, 0.1160, 0.2690, 0.9341", \
            "0.0558, 0.0644, 0.0786, 0.1029, 0.1541, 0.2834, 0.9341", \
            "0.0852, 0.0968, 0.1162, 0.1496, 0.2212, 0.3483, 0.9354", \
            "0.1357, 0.1509, 0.1775, 0.2231, 0.3222, 0.4976, 1.0051", \
            "0.2268, 0.2465, 0.2811, 0.3431, 0.4792, 0.7242, 1.2828" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0085, 0.0115, 0.0183, 0.0336, 0.0808, 0.2120, 0.7363", \
            "0.0240, 0.0279, 0.0342, 0.0448, 0.0829, 0.2120, 0.7363", \
            "0.0348, 0.0403, 0.0489, 0.0633, 0.0962, 0.2125, 0.7363", \
            "0.0527, 0.0604, 0.0724, 0.0927, 0.1346, 0.2300, 0.7363", \
            "0.0826, 0.0934, 0.1105, 0.1390, 0.1986, 0.3001, 0.7406", \
            "0.1343, 0.1484, 0.1728, 0.2137, 0.2982, 0.4429, 0.8230", \
            "0.2266, 0.2457, 0.2798, 0.3369, 0.4571, 0.6637, 1.1194" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.017990, 0.018310, 0.018781, 0.019341, 0.019910, 0.020208, 0.020272", \
            "0.018789, 0.018700, 0.018639, 0.018702, 0.019132, 0.019741, 0.020157", \
            "0.020436, 0.020164, 0.019829, 0.019485, 0.019320, 0.019636, 0.020093", \
            "0.024251, 0.023726, 0.022995, 0.022038, 0.020845, 0.020178, 0.020188", \
            "0.032584, 0.031739, 0.030450, 0.028561, 0.025705, 0.022976, 0.021130", \
            "0.050055, 0.048826, 0.046855, 0.043687, 0.038178, 0.031801, 0.025231", \
            "0.085836, 0.084217, 0.081524, 0.076798, 0.067477, 0.054929, 0.038834" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.004872, -0.004488, -0.003969, -0.003408, -0.002916, -0.002673, -0.002558", \
            "-0.004448, -0.004492, -0.004467, -0.004250, -0.003662, -0.003072, -0.002687", \
            "-0.002884, -0.003131, -0.003418, -0.003653, -0.003584, -0.003157, -0.002733", \
            "0.000875, 0.000358, -0.000367, -0.001284, -0.002292, -0.002692, -0.002617", \
            "0.009178, 0.008328, 0.007027, 0.005105, 0.002270, -0.000173, -0.001698", \
            "0.026633, 0.025402, 0.023422, 0.020180, 0.014487, 0.008135, 0.002149", \
            "0.062452, 0.060830, 0.058099, 0.053302, 0.043709, 0.030688, 0.014947" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1866.2879;
    leakage_power () { when : "!A"; value : 808.2058; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2924.3700; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.016390;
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
            "0.0181, 0.0205, 0.0254, 0.0358, 0.0670, 0.1522, 0.4913", \
            "0.0330, 0.0386, 0.0479, 0.0638, 0.0975, 0.1829, 0.5224", \
            "0.0404, 0.0478, 0.0602, 0.0817, 0.1268, 0.2139, 0.5533", \
            "0.0503, 0.0601, 0.0766, 0.1057, 0.1686, 0.2765, 0.6157", \
            "0.0626, 0.0756, 0.0977, 0.1371, 0.2237, 0.3773, 0.7414", \
            "0.0770, 0.0943, 0.1237, 0.1768, 0.2946, 0.5096, 0.9913", \
            "0.0924, 0.1150, 0.1540, 0.2249, 0.3842, 0.6796, 1.3669" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0174, 0.0196, 0.0239, 0.0330, 0.0599, 0.1338, 0.4275", \
            "0.0317, 0.0369, 0.0454, 0.0601, 0.0906, 0.1646, 0.4585", \
            "0.0389, 0.0457, 0.0572, 0.0770, 0.1187, 0.1955, 0.4894", \
            "0.0481, 0.0574, 0.0728, 0.1000, 0.1581, 0.2579, 0.5518", \
            "0.0592, 0.0716, 0.0926, 0.1297, 0.2105, 0.3525, 0.6778", \
            "0.0710, 0.0875, 0.1161, 0.1665, 0.2778, 0.4777, 0.9231", \
            "0.0813, 0.1036, 0.1411, 0.2091, 0.3616, 0.6393, 1.2761" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0100, 0.0127, 0.0190, 0.0335, 0.0784, 0.2033, 0.7024", \
            "0.0259, 0.0297, 0.0361, 0.0469, 0.0820, 0.2033, 0.7024", \
            "0.0363, 0.0414, 0.0500, 0.0649, 0.0977, 0.2052, 0.7024", \
            "0.0534, 0.0603, 0.0719, 0.0923, 0.1361, 0.2281, 0.7024", \
            "0.0818, 0.0914, 0.1069, 0.1349, 0.1958, 0.3032, 0.7136", \
            "0.1315, 0.1433, 0.1649, 0.2030, 0.2868, 0.4376, 0.8161", \
            "0.2205, 0.2363, 0.2647, 0.3161, 0.4304, 0.6399, 1.1215" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0080, 0.0101, 0.0149, 0.0264, 0.0618, 0.1602, 0.5534", \
            "0.0229, 0.0261, 0.0313, 0.0403, 0.0662, 0.1602, 0.5534", \
            "0.0334, 0.0377, 0.0449, 0.0571, 0.0829, 0.1634, 0.5534", \
            "0.0507, 0.0568, 0.0668, 0.0839, 0.1199, 0.1889, 0.5534", \
            "0.0799, 0.0885, 0.1026, 0.1267, 0.1777, 0.2656, 0.5705", \
            "0.1304, 0.1422, 0.1620, 0.1959, 0.2684, 0.3940, 0.6842", \
            "0.2220, 0.2377, 0.2639, 0.3115, 0.4149, 0.5934, 0.9897" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.023272, 0.023598, 0.024147, 0.024919, 0.025759, 0.026258, 0.026440", \
            "0.024516, 0.024395, 0.024287, 0.024285, 0.024697, 0.025506, 0.026208", \
            "0.026789, 0.026468, 0.026045, 0.025554, 0.025168, 0.025425, 0.026100", \
            "0.031977, 0.031390, 0.030520, 0.029305, 0.027643, 0.026464, 0.026283", \
            "0.043211, 0.042283, 0.040823, 0.038546, 0.034841, 0.030993, 0.027934", \
            "0.066637, 0.065317, 0.063171, 0.059492, 0.052681, 0.044257, 0.034673", \
            "0.114516, 0.112755, 0.109919, 0.104583, 0.093586, 0.077707, 0.055813" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.007329, -0.006906, -0.006273, -0.005497, -0.004726, -0.004317, -0.004121", \
            "-0.006563, -0.006634, -0.006655, -0.006486, -0.005815, -0.004968, -0.004343", \
            "-0.004393, -0.004684, -0.005060, -0.005442, -0.005543, -0.005058, -0.004417", \
            "0.000726, 0.000149, -0.000712, -0.001896, -0.003388, -0.004194, -0.004203", \
            "0.011913, 0.010994, 0.009522, 0.007210, 0.003488, -0.000096, -0.002632", \
            "0.035316, 0.034019, 0.031836, 0.028111, 0.021093, 0.012541, 0.003645", \
            "0.083231, 0.081517, 0.078579, 0.073228, 0.061985, 0.045453, 0.023594" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 2799.4187;
    leakage_power () { when : "!A"; value : 1212.2824; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 4386.5550; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.024323;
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
            "0.0179, 0.0195, 0.0228, 0.0299, 0.0510, 0.1081, 0.3345", \
            "0.0324, 0.0363, 0.0431, 0.0553, 0.0815, 0.1387, 0.3654", \
            "0.0397, 0.0448, 0.0538, 0.0701, 0.1060, 0.1697, 0.3963", \
            "0.0493, 0.0561, 0.0680, 0.0899, 0.1393, 0.2273, 0.4588", \
            "0.0613, 0.0704, 0.0862, 0.1157, 0.1830, 0.3068, 0.5847", \
            "0.0754, 0.0871, 0.1083, 0.1478, 0.2389, 0.4099, 0.8052", \
            "0.0903, 0.1061, 0.1335, 0.1863, 0.3088, 0.5418, 1.0980" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0173, 0.0188, 0.0217, 0.0279, 0.0462, 0.0956, 0.2918", \
            "0.0312, 0.0349, 0.0411, 0.0523, 0.0765, 0.1263, 0.3227", \
            "0.0383, 0.0430, 0.0514, 0.0664, 0.0995, 0.1574, 0.3536", \
            "0.0473, 0.0537, 0.0649, 0.0854, 0.1311, 0.2125, 0.4161", \
            "0.0581, 0.0666, 0.0818, 0.1097, 0.1728, 0.2874, 0.5427", \
            "0.0694, 0.0809, 0.1013, 0.1392, 0.2256, 0.3855, 0.7512", \
            "0.0793, 0.0944, 0.1213, 0.1720, 0.2896, 0.5103, 1.0278" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0097, 0.0115, 0.0154, 0.0251, 0.0550, 0.1384, 0.4713", \
            "0.0255, 0.0282, 0.0328, 0.0412, 0.0624, 0.1384, 0.4713", \
            "0.0358, 0.0393, 0.0455, 0.0568, 0.0818, 0.1460, 0.4713", \
            "0.0526, 0.0574, 0.0657, 0.0812, 0.1156, 0.1787, 0.4721", \
            "0.0810, 0.0875, 0.0988, 0.1196, 0.1671, 0.2536, 0.5074", \
            "0.1304, 0.1387, 0.1540, 0.1824, 0.2471, 0.3679, 0.6463", \
            "0.2192, 0.2304, 0.2507, 0.2867, 0.3764, 0.5427, 0.9333" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0092, 0.0122, 0.0198, 0.0434, 0.1092, 0.3716", \
            "0.0227, 0.0249, 0.0287, 0.0355, 0.0517, 0.1095, 0.3716", \
            "0.0330, 0.0360, 0.0413, 0.0506, 0.0709, 0.1185, 0.3716", \
            "0.0501, 0.0545, 0.0617, 0.0748, 0.1033, 0.1536, 0.3738", \
            "0.0790, 0.0848, 0.0951, 0.1138, 0.1541, 0.2254, 0.4153", \
            "0.1293, 0.1373, 0.1515, 0.1776, 0.2349, 0.3365, 0.5634", \
            "0.2207, 0.2308, 0.2487, 0.2863, 0.3667, 0.5114, 0.8361" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.034627, 0.034983, 0.035597, 0.036565, 0.037959, 0.038933, 0.039432", \
            "0.036623, 0.036479, 0.036309, 0.036189, 0.036484, 0.037548, 0.038861", \
            "0.040098, 0.039742, 0.039213, 0.038496, 0.037693, 0.037660, 0.038648", \
            "0.047965, 0.047325, 0.046304, 0.044728, 0.042250, 0.040019, 0.039139", \
            "0.064884, 0.063906, 0.062265, 0.059485, 0.054435, 0.048495, 0.042719", \
            "0.100093, 0.098726, 0.096331, 0.092064, 0.083372, 0.071320, 0.055843", \
            "0.171978, 0.170136, 0.167023, 0.161069, 0.147791, 0.126495, 0.093824" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.011010, -0.010565, -0.009825, -0.008745, -0.007420, -0.006598, -0.006179", \
            "-0.009723, -0.009815, -0.009892, -0.009817, -0.009126, -0.007849, -0.006660", \
            "-0.006415, -0.006739, -0.007211, -0.007808, -0.008281, -0.007860, -0.006801", \
            "0.001321, 0.000703, -0.000294, -0.001836, -0.004153, -0.005900, -0.006302", \
            "0.018157, 0.017200, 0.015557, 0.012761, 0.007656, 0.001909, -0.003022", \
            "0.053313, 0.051982, 0.049588, 0.045297, 0.036391, 0.024025, 0.009169", \
            "0.125236, 0.123469, 0.120313, 0.114350, 0.100843, 0.078797, 0.045415" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 3732.5880;
    leakage_power () { when : "!A"; value : 1616.3955; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 5848.7805; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.032256;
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
            "0.0179, 0.0191, 0.0216, 0.0270, 0.0430, 0.0861, 0.2561", \
            "0.0322, 0.0352, 0.0406, 0.0505, 0.0727, 0.1166, 0.2869", \
            "0.0395, 0.0434, 0.0504, 0.0636, 0.0938, 0.1476, 0.3178", \
            "0.0490, 0.0542, 0.0636, 0.0812, 0.1223, 0.1979, 0.3804", \
            "0.0610, 0.0679, 0.0803, 0.1039, 0.1596, 0.2649, 0.5052", \
            "0.0749, 0.0838, 0.1004, 0.1320, 0.2072, 0.3515, 0.6931", \
            "0.0897, 0.1017, 0.1229, 0.1648, 0.2659, 0.4616, 0.9376" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0173, 0.0184, 0.0206, 0.0254, 0.0393, 0.0766, 0.2239", \
            "0.0312, 0.0339, 0.0389, 0.0480, 0.0684, 0.1073, 0.2549", \
            "0.0381, 0.0418, 0.0483, 0.0606, 0.0884, 0.1381, 0.2858", \
            "0.0471, 0.0520, 0.0608, 0.0774, 0.1156, 0.1854, 0.3484", \
            "0.0578, 0.0643, 0.0762, 0.0987, 0.1511, 0.2489, 0.4710", \
            "0.0690, 0.0778, 0.0939, 0.1241, 0.1958, 0.3313, 0.6477", \
            "0.0788, 0.0902, 0.1114, 0.1520, 0.2487, 0.4352, 0.8794" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0096, 0.0109, 0.0137, 0.0209, 0.0434, 0.1059, 0.3558", \
            "0.0253, 0.0274, 0.0310, 0.0378, 0.0536, 0.1071, 0.3558", \
            "0.0355, 0.0382, 0.0431, 0.0523, 0.0731, 0.1188, 0.3558", \
            "0.0524, 0.0560, 0.0625, 0.0750, 0.1037, 0.1566, 0.3617", \
            "0.0807, 0.0857, 0.0942, 0.1113, 0.1507, 0.2244, 0.4132", \
            "0.1300, 0.1363, 0.1482, 0.1708, 0.2245, 0.3266, 0.5659", \
            "0.2188, 0.2276, 0.2416, 0.2729, 0.3453, 0.4854, 0.8209" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0088, 0.0109, 0.0166, 0.0344, 0.0837, 0.2806", \
            "0.0226, 0.0243, 0.0273, 0.0328, 0.0453, 0.0856, 0.2806", \
            "0.0329, 0.0352, 0.0394, 0.0470, 0.0640, 0.0984, 0.2806", \
            "0.0500, 0.0533, 0.0591, 0.0697, 0.0936, 0.1367, 0.2894", \
            "0.0789, 0.0832, 0.0916, 0.1064, 0.1403, 0.2014, 0.3463", \
            "0.1290, 0.1351, 0.1460, 0.1675, 0.2153, 0.3023, 0.4991", \
            "0.2204, 0.2276, 0.2428, 0.2715, 0.3390, 0.4631, 0.7440" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.045973, 0.046310, 0.046983, 0.048118, 0.049959, 0.051469, 0.052326", \
            "0.048746, 0.048579, 0.048367, 0.048151, 0.048285, 0.049450, 0.051359", \
            "0.053446, 0.053062, 0.052456, 0.051560, 0.050375, 0.049931, 0.051066", \
            "0.064008, 0.063335, 0.062212, 0.060366, 0.057186, 0.053932, 0.052067", \
            "0.086627, 0.085623, 0.083858, 0.080733, 0.074606, 0.066755, 0.058122", \
            "0.133615, 0.132231, 0.129677, 0.125078, 0.114938, 0.099788, 0.078686", \
            "0.229481, 0.227619, 0.224312, 0.218142, 0.203152, 0.177545, 0.134968" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.014700, -0.014241, -0.013444, -0.012151, -0.010302, -0.008990, -0.008276", \
            "-0.012873, -0.012978, -0.013094, -0.013104, -0.012485, -0.010904, -0.009094", \
            "-0.008423, -0.008766, -0.009301, -0.010062, -0.010894, -0.010701, -0.009301", \
            "0.001932, 0.001289, 0.000210, -0.001582, -0.004592, -0.007323, -0.008378", \
            "0.024412, 0.023437, 0.021688, 0.018576, 0.012411, 0.004687, -0.002902", \
            "0.071311, 0.069964, 0.067457, 0.062810, 0.052546, 0.036982, 0.016263", \
            "0.167226, 0.165434, 0.162149, 0.155789, 0.140725, 0.114456, 0.070603" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 5598.8483;
    leakage_power () { when : "!A"; value : 2424.5595; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 8773.1370; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.048118;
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
            "0.0180, 0.0188, 0.0205, 0.0242, 0.0350, 0.0641, 0.1778", \
            "0.0322, 0.0343, 0.0381, 0.0454, 0.0626, 0.0946, 0.2085", \
            "0.0395, 0.0422, 0.0471, 0.0567, 0.0798, 0.1232, 0.2394", \
            "0.0491, 0.0527, 0.0591, 0.0719, 0.1031, 0.1633, 0.3021", \
            "0.0612, 0.0658, 0.0744, 0.0915, 0.1335, 0.2161, 0.4123", \
            "0.0753, 0.0812, 0.0927, 0.1155, 0.1718, 0.2842, 0.5594", \
            "0.0901, 0.0982, 0.1131, 0.1431, 0.2181, 0.3699, 0.7488" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0174, 0.0182, 0.0197, 0.0230, 0.0325, 0.0577, 0.1563", \
            "0.0314, 0.0332, 0.0367, 0.0434, 0.0592, 0.0883, 0.1871", \
            "0.0384, 0.0409, 0.0455, 0.0544, 0.0757, 0.1157, 0.2181", \
            "0.0474, 0.0507, 0.0569, 0.0689, 0.0980, 0.1536, 0.2810", \
            "0.0581, 0.0625, 0.0708, 0.0871, 0.1269, 0.2040, 0.3854", \
            "0.0695, 0.0755, 0.0864, 0.1083, 0.1624, 0.2686, 0.5244", \
            "0.0793, 0.0870, 0.1019, 0.1305, 0.2033, 0.3486, 0.7046" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0096, 0.0104, 0.0122, 0.0168, 0.0318, 0.0735, 0.2403", \
            "0.0252, 0.0266, 0.0292, 0.0341, 0.0458, 0.0778, 0.2403", \
            "0.0354, 0.0372, 0.0406, 0.0473, 0.0633, 0.0942, 0.2408", \
            "0.0523, 0.0548, 0.0592, 0.0682, 0.0901, 0.1320, 0.2587", \
            "0.0807, 0.0838, 0.0901, 0.1023, 0.1319, 0.1901, 0.3284", \
            "0.1301, 0.1341, 0.1419, 0.1588, 0.1991, 0.2790, 0.4722", \
            "0.2189, 0.2250, 0.2346, 0.2572, 0.3107, 0.4202, 0.6884" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0084, 0.0099, 0.0135, 0.0254, 0.0584, 0.1899", \
            "0.0227, 0.0239, 0.0260, 0.0300, 0.0396, 0.0634, 0.1899", \
            "0.0331, 0.0346, 0.0375, 0.0431, 0.0562, 0.0808, 0.1912", \
            "0.0502, 0.0524, 0.0565, 0.0643, 0.0827, 0.1171, 0.2120", \
            "0.0791, 0.0822, 0.0880, 0.0989, 0.1249, 0.1736, 0.2861", \
            "0.1294, 0.1336, 0.1415, 0.1566, 0.1932, 0.2624, 0.4227", \
            "0.2209, 0.2257, 0.2367, 0.2559, 0.3073, 0.4057, 0.6346" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.068616, 0.069014, 0.069693, 0.071000, 0.073564, 0.076193, 0.077983", \
            "0.073039, 0.072853, 0.072564, 0.072187, 0.071997, 0.073077, 0.076002", \
            "0.080267, 0.079840, 0.079114, 0.077944, 0.076063, 0.074712, 0.075682", \
            "0.096288, 0.095576, 0.094316, 0.092068, 0.087726, 0.082538, 0.078272", \
            "0.130365, 0.129325, 0.127402, 0.123831, 0.116064, 0.104844, 0.090497", \
            "0.200900, 0.199507, 0.196815, 0.191703, 0.179616, 0.159424, 0.127694", \
            "0.344714, 0.342828, 0.339304, 0.332697, 0.315503, 0.283576, 0.223722" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.022098, -0.021628, -0.020770, -0.019212, -0.016483, -0.014079, -0.012592", \
            "-0.019143, -0.019266, -0.019436, -0.019579, -0.019188, -0.017318, -0.014268", \
            "-0.012395, -0.012762, -0.013378, -0.014372, -0.015828, -0.016316, -0.014550", \
            "0.003196, 0.002527, 0.001353, -0.000769, -0.004860, -0.009471, -0.012359", \
            "0.036949, 0.035956, 0.034094, 0.030594, 0.022906, 0.011789, -0.001339", \
            "0.107298, 0.105936, 0.103330, 0.098241, 0.086122, 0.065588, 0.033874", \
            "0.251135, 0.249325, 0.245905, 0.239093, 0.221994, 0.189522, 0.127697" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 7465.1558;
    leakage_power () { when : "!A"; value : 3232.7775; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 11697.5340; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.063986;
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
            "0.0182, 0.0188, 0.0201, 0.0229, 0.0312, 0.0533, 0.1389", \
            "0.0325, 0.0340, 0.0369, 0.0427, 0.0569, 0.0837, 0.1695", \
            "0.0398, 0.0418, 0.0456, 0.0532, 0.0721, 0.1088, 0.2004", \
            "0.0496, 0.0523, 0.0573, 0.0673, 0.0925, 0.1431, 0.2625", \
            "0.0620, 0.0654, 0.0720, 0.0853, 0.1192, 0.1881, 0.3568", \
            "0.0764, 0.0809, 0.0896, 0.1072, 0.1527, 0.2459, 0.4801", \
            "0.0919, 0.0979, 0.1093, 0.1322, 0.1928, 0.3182, 0.6385" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0176, 0.0182, 0.0193, 0.0218, 0.0292, 0.0484, 0.1227", \
            "0.0317, 0.0332, 0.0358, 0.0412, 0.0542, 0.0789, 0.1535", \
            "0.0389, 0.0407, 0.0443, 0.0514, 0.0688, 0.1027, 0.1845", \
            "0.0480, 0.0506, 0.0553, 0.0648, 0.0885, 0.1353, 0.2455", \
            "0.0591, 0.0623, 0.0688, 0.0815, 0.1138, 0.1783, 0.3344", \
            "0.0708, 0.0753, 0.0835, 0.1007, 0.1444, 0.2329, 0.4515", \
            "0.0810, 0.0868, 0.0980, 0.1204, 0.1790, 0.2994, 0.6022" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0096, 0.0102, 0.0115, 0.0149, 0.0260, 0.0574, 0.1827", \
            "0.0252, 0.0263, 0.0283, 0.0322, 0.0419, 0.0644, 0.1827", \
            "0.0355, 0.0369, 0.0395, 0.0447, 0.0578, 0.0833, 0.1859", \
            "0.0526, 0.0545, 0.0578, 0.0648, 0.0824, 0.1178, 0.2117", \
            "0.0811, 0.0835, 0.0883, 0.0978, 0.1217, 0.1701, 0.2884", \
            "0.1308, 0.1338, 0.1397, 0.1528, 0.1853, 0.2517, 0.4166", \
            "0.2197, 0.2246, 0.2318, 0.2491, 0.2913, 0.3818, 0.6102" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0078, 0.0083, 0.0094, 0.0120, 0.0210, 0.0460, 0.1449", \
            "0.0229, 0.0238, 0.0255, 0.0287, 0.0365, 0.0536, 0.1449", \
            "0.0334, 0.0346, 0.0369, 0.0413, 0.0520, 0.0727, 0.1495", \
            "0.0507, 0.0524, 0.0555, 0.0617, 0.0768, 0.1058, 0.1777", \
            "0.0800, 0.0822, 0.0866, 0.0951, 0.1164, 0.1576, 0.2544", \
            "0.1306, 0.1337, 0.1398, 0.1513, 0.1814, 0.2396, 0.3778", \
            "0.2223, 0.2259, 0.2342, 0.2485, 0.2910, 0.3738, 0.5695" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.091332, 0.091701, 0.092396, 0.093795, 0.096896, 0.100586, 0.103457", \
            "0.097455, 0.097238, 0.096881, 0.096379, 0.095881, 0.096680, 0.100336", \
            "0.107348, 0.106880, 0.106061, 0.104643, 0.102138, 0.099845, 0.100215", \
            "0.129026, 0.128273, 0.126905, 0.124339, 0.118994, 0.111965, 0.105029", \
            "0.174685, 0.173610, 0.171584, 0.167694, 0.158665, 0.144461, 0.124589", \
            "0.268824, 0.267392, 0.264618, 0.259097, 0.245678, 0.221534, 0.180149", \
            "0.460465, 0.458573, 0.454965, 0.447969, 0.429399, 0.392949, 0.318330" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.029518, -0.029044, -0.028157, -0.026446, -0.023048, -0.019520, -0.017066", \
            "-0.025368, -0.025504, -0.025712, -0.025957, -0.025808, -0.023926, -0.019771", \
            "-0.016310, -0.016692, -0.017359, -0.018515, -0.020478, -0.021741, -0.020006", \
            "0.004502, 0.003820, 0.002591, 0.000263, -0.004621, -0.010911, -0.016020", \
            "0.049482, 0.048481, 0.046566, 0.042828, 0.034128, 0.020255, 0.001689", \
            "0.143195, 0.141828, 0.139181, 0.133827, 0.120554, 0.096326, 0.054760", \
            "0.334814, 0.333002, 0.329530, 0.322497, 0.304108, 0.267274, 0.190747" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 218.1005;
    leakage_power () { when : "!A"; value : 78.8249; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 357.3761; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002632;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.278932;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0277, 0.0457, 0.0807, 0.1580, 0.3959, 1.0577, 3.6998", \
            "0.0523, 0.0765, 0.1118, 0.1894, 0.4277, 1.0896, 3.7318", \
            "0.0661, 0.0995, 0.1435, 0.2210, 0.4593, 1.1213, 3.7636", \
            "0.0843, 0.1307, 0.1931, 0.2850, 0.5232, 1.1851, 3.8274", \
            "0.1071, 0.1708, 0.2591, 0.3917, 0.6518, 1.3134, 3.9554", \
            "0.1343, 0.2209, 0.3431, 0.5323, 0.8954, 1.5706, 4.2116", \
            "0.1636, 0.2804, 0.4476, 0.7111, 1.2350, 2.0859, 4.7255" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0266, 0.0432, 0.0752, 0.1458, 0.3635, 0.9688, 3.3859", \
            "0.0505, 0.0733, 0.1060, 0.1769, 0.3948, 1.0003, 3.4175", \
            "0.0642, 0.0955, 0.1371, 0.2082, 0.4260, 1.0316, 3.4488", \
            "0.0829, 0.1262, 0.1848, 0.2718, 0.4891, 1.0945, 3.5116", \
            "0.1074, 0.1671, 0.2496, 0.3741, 0.6168, 1.2210, 3.6377", \
            "0.1382, 0.2202, 0.3349, 0.5116, 0.8536, 1.4757, 3.8902", \
            "0.1748, 0.2864, 0.4450, 0.6924, 1.1822, 1.9870, 4.3974" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0212, 0.0464, 0.0968, 0.2095, 0.5575, 1.5261, 5.3937", \
            "0.0377, 0.0551, 0.0983, 0.2095, 0.5575, 1.5261, 5.3937", \
            "0.0527, 0.0750, 0.1106, 0.2107, 0.5575, 1.5261, 5.3937", \
            "0.0761, 0.1073, 0.1493, 0.2316, 0.5575, 1.5261, 5.3937", \
            "0.1131, 0.1568, 0.2164, 0.3057, 0.5799, 1.5261, 5.3937", \
            "0.1733, 0.2338, 0.3179, 0.4454, 0.7028, 1.5378, 5.3937", \
            "0.2756, 0.3576, 0.4744, 0.6560, 1.0082, 1.7166, 5.3937" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0178, 0.0390, 0.0816, 0.1767, 0.4704, 1.2877, 4.5513", \
            "0.0336, 0.0482, 0.0835, 0.1767, 0.4704, 1.2877, 4.5513", \
            "0.0482, 0.0674, 0.0965, 0.1786, 0.4704, 1.2877, 4.5513", \
            "0.0713, 0.0986, 0.1348, 0.2011, 0.4704, 1.2877, 4.5513", \
            "0.1086, 0.1473, 0.1991, 0.2763, 0.4971, 1.2877, 4.5513", \
            "0.1699, 0.2248, 0.2990, 0.4099, 0.6255, 1.3054, 4.5513", \
            "0.2728, 0.3509, 0.4565, 0.6162, 0.9224, 1.4972, 4.5513" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.004038, 0.004180, 0.004266, 0.004316, 0.004342, 0.004336, 0.004273", \
            "0.003978, 0.004018, 0.004105, 0.004208, 0.004296, 0.004327, 0.004277", \
            "0.004145, 0.004099, 0.004108, 0.004174, 0.004268, 0.004316, 0.004278", \
            "0.004602, 0.004432, 0.004307, 0.004244, 0.004270, 0.004312, 0.004285", \
            "0.005689, 0.005335, 0.004992, 0.004681, 0.004445, 0.004373, 0.004315", \
            "0.008102, 0.007479, 0.006793, 0.006050, 0.005229, 0.004721, 0.004441", \
            "0.013229, 0.012252, 0.011055, 0.009593, 0.007687, 0.006064, 0.004942" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.000582, -0.000442, -0.000365, -0.000323, -0.000300, -0.000289, -0.000280", \
            "-0.000704, -0.000635, -0.000528, -0.000425, -0.000345, -0.000308, -0.000286", \
            "-0.000556, -0.000580, -0.000541, -0.000459, -0.000368, -0.000318, -0.000289", \
            "-0.000108, -0.000270, -0.000374, -0.000401, -0.000362, -0.000319, -0.000289", \
            "0.000984, 0.000621, 0.000282, -0.000002, -0.000192, -0.000254, -0.000269", \
            "0.003414, 0.002779, 0.002070, 0.001321, 0.000552, 0.000091, -0.000153", \
            "0.008563, 0.007599, 0.006368, 0.004846, 0.002929, 0.001395, 0.000340" );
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
    cell_leakage_power : 42.2350;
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
