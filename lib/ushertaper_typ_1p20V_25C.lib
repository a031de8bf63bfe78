/* ushertaper leaf slices, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_typ_1p20V_25C) {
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
  nom_voltage : 1.20;
  nom_temperature : 25;
  operating_conditions (tt_op) {
    process : 1;
    voltage : 1.20;
    temperature : 25;
  }
  default_operating_conditions : tt_op;
  voltage_map (VDD, 1.20);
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
    cell_leakage_power : 47.3733;
    leakage_power () { when : "!A"; value : 40.6501; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 54.0965; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004501;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.605104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0221, 0.0310, 0.0482, 0.0856, 0.2004, 0.5191, 1.7913", \
            "0.0447, 0.0602, 0.0813, 0.1188, 0.2339, 0.5529, 1.8253", \
            "0.0565, 0.0784, 0.1083, 0.1523, 0.2674, 0.5865, 1.8590", \
            "0.0716, 0.1024, 0.1457, 0.2099, 0.3351, 0.6541, 1.9267", \
            "0.0896, 0.1325, 0.1942, 0.2887, 0.4650, 0.7901, 2.0624", \
            "0.1090, 0.1677, 0.2540, 0.3900, 0.6517, 1.0621, 2.3342", \
            "0.1260, 0.2053, 0.3239, 0.5145, 0.8954, 1.5090, 2.8789" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0203, 0.0275, 0.0413, 0.0712, 0.1628, 0.4172, 1.4331", \
            "0.0436, 0.0573, 0.0757, 0.1061, 0.1980, 0.4527, 1.4687", \
            "0.0567, 0.0762, 0.1026, 0.1412, 0.2332, 0.4879, 1.5040", \
            "0.0746, 0.1027, 0.1414, 0.1983, 0.3043, 0.5588, 1.5749", \
            "0.0982, 0.1380, 0.1946, 0.2793, 0.4350, 0.7014, 1.7170", \
            "0.1285, 0.1842, 0.2649, 0.3893, 0.6235, 0.9845, 2.0017", \
            "0.1669, 0.2433, 0.3564, 0.5342, 0.8815, 1.4278, 2.5729" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0137, 0.0257, 0.0498, 0.1037, 0.2701, 0.7333, 2.5830", \
            "0.0309, 0.0404, 0.0568, 0.1043, 0.2701, 0.7333, 2.5830", \
            "0.0444, 0.0576, 0.0761, 0.1145, 0.2701, 0.7333, 2.5830", \
            "0.0655, 0.0849, 0.1113, 0.1511, 0.2807, 0.7333, 2.5830", \
            "0.0986, 0.1268, 0.1663, 0.2241, 0.3406, 0.7384, 2.5830", \
            "0.1524, 0.1925, 0.2497, 0.3362, 0.4966, 0.8240, 2.5831", \
            "0.2433, 0.2990, 0.3794, 0.5060, 0.7472, 1.1246, 2.6209" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0102, 0.0191, 0.0371, 0.0772, 0.2013, 0.5465, 1.9251", \
            "0.0260, 0.0334, 0.0450, 0.0786, 0.2013, 0.5465, 1.9251", \
            "0.0388, 0.0494, 0.0637, 0.0901, 0.2014, 0.5465, 1.9251", \
            "0.0594, 0.0753, 0.0964, 0.1273, 0.2158, 0.5465, 1.9251", \
            "0.0924, 0.1163, 0.1487, 0.1946, 0.2805, 0.5572, 1.9251", \
            "0.1464, 0.1816, 0.2304, 0.3012, 0.4277, 0.6552, 1.9251", \
            "0.2375, 0.2887, 0.3597, 0.4676, 0.6630, 0.9573, 1.9901" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.005298, 0.005480, 0.005639, 0.005751, 0.005823, 0.005849, 0.005837", \
            "0.005225, 0.005262, 0.005351, 0.005501, 0.005689, 0.005800, 0.005833", \
            "0.005397, 0.005361, 0.005365, 0.005438, 0.005609, 0.005755, 0.005821", \
            "0.005871, 0.005733, 0.005611, 0.005537, 0.005575, 0.005705, 0.005806", \
            "0.007004, 0.006707, 0.006391, 0.006076, 0.005798, 0.005738, 0.005803", \
            "0.009520, 0.009000, 0.008373, 0.007649, 0.006788, 0.006174, 0.005915", \
            "0.014859, 0.014052, 0.012989, 0.011590, 0.009674, 0.007900, 0.006538" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.001095, -0.000894, -0.000739, -0.000640, -0.000580, -0.000555, -0.000544", \
            "-0.001276, -0.001207, -0.001073, -0.000891, -0.000706, -0.000607, -0.000560", \
            "-0.001130, -0.001144, -0.001103, -0.000980, -0.000782, -0.000645, -0.000572", \
            "-0.000681, -0.000809, -0.000905, -0.000932, -0.000830, -0.000687, -0.000587", \
            "0.000428, 0.000133, -0.000173, -0.000459, -0.000659, -0.000657, -0.000586", \
            "0.002926, 0.002393, 0.001756, 0.001037, 0.000230, -0.000271, -0.000474", \
            "0.008256, 0.007429, 0.006323, 0.004889, 0.002974, 0.001308, 0.000120" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 94.7467;
    leakage_power () { when : "!A"; value : 81.3089; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 108.1844; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.008666;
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
            "0.0190, 0.0236, 0.0325, 0.0516, 0.1093, 0.2690, 0.9059", \
            "0.0377, 0.0477, 0.0623, 0.0847, 0.1426, 0.3027, 0.9398", \
            "0.0468, 0.0607, 0.0814, 0.1131, 0.1761, 0.3362, 0.9735", \
            "0.0582, 0.0775, 0.1067, 0.1528, 0.2407, 0.4038, 1.0411", \
            "0.0714, 0.0978, 0.1385, 0.2045, 0.3342, 0.5397, 1.1769", \
            "0.0844, 0.1202, 0.1762, 0.2686, 0.4568, 0.7629, 1.4490", \
            "0.0934, 0.1412, 0.2168, 0.3442, 0.6102, 1.0611, 1.9899" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0178, 0.0216, 0.0287, 0.0440, 0.0901, 0.2175, 0.7261", \
            "0.0374, 0.0463, 0.0591, 0.0787, 0.1251, 0.2529, 0.7616", \
            "0.0480, 0.0605, 0.0789, 0.1069, 0.1603, 0.2881, 0.7969", \
            "0.0623, 0.0800, 0.1066, 0.1478, 0.2253, 0.3590, 0.8677", \
            "0.0810, 0.1058, 0.1437, 0.2039, 0.3197, 0.5004, 1.0101", \
            "0.1048, 0.1392, 0.1920, 0.2783, 0.4496, 0.7219, 1.2954", \
            "0.1350, 0.1815, 0.2542, 0.3751, 0.6223, 1.0302, 1.8504" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0099, 0.0157, 0.0277, 0.0548, 0.1382, 0.3704, 1.2978", \
            "0.0267, 0.0327, 0.0417, 0.0607, 0.1382, 0.3704, 1.2978", \
            "0.0384, 0.0470, 0.0595, 0.0791, 0.1439, 0.3704, 1.2978", \
            "0.0568, 0.0693, 0.0876, 0.1158, 0.1740, 0.3732, 1.2978", \
            "0.0864, 0.1040, 0.1309, 0.1728, 0.2521, 0.4162, 1.2978", \
            "0.1354, 0.1600, 0.1981, 0.2593, 0.3777, 0.5664, 1.3170", \
            "0.2208, 0.2547, 0.3067, 0.3936, 0.5684, 0.8489, 1.5145" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0077, 0.0117, 0.0207, 0.0408, 0.1030, 0.2761, 0.9673", \
            "0.0228, 0.0276, 0.0346, 0.0478, 0.1031, 0.2761, 0.9673", \
            "0.0340, 0.0410, 0.0509, 0.0663, 0.1106, 0.2761, 0.9673", \
            "0.0522, 0.0627, 0.0776, 0.0999, 0.1429, 0.2817, 0.9673", \
            "0.0818, 0.0972, 0.1199, 0.1540, 0.2165, 0.3308, 0.9673", \
            "0.1306, 0.1531, 0.1869, 0.2384, 0.3346, 0.4816, 1.0000", \
            "0.2165, 0.2485, 0.2962, 0.3724, 0.5190, 0.7432, 1.2204" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.009599, 0.009863, 0.010180, 0.010481, 0.010718, 0.010828, 0.010615", \
            "0.009638, 0.009656, 0.009731, 0.009922, 0.010301, 0.010628, 0.010763", \
            "0.010057, 0.009974, 0.009914, 0.009932, 0.010151, 0.010496, 0.010758", \
            "0.011105, 0.010882, 0.010630, 0.010392, 0.010251, 0.010408, 0.010697", \
            "0.013512, 0.013083, 0.012542, 0.011896, 0.011143, 0.010702, 0.010715", \
            "0.018731, 0.018041, 0.017064, 0.015762, 0.013950, 0.012307, 0.011207", \
            "0.029606, 0.028642, 0.027102, 0.024844, 0.021235, 0.017352, 0.013487" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.003100, -0.002783, -0.002437, -0.002145, -0.001938, -0.001847, -0.001808", \
            "-0.003252, -0.003200, -0.003061, -0.002780, -0.002343, -0.002033, -0.001864", \
            "-0.002878, -0.002938, -0.002954, -0.002855, -0.002521, -0.002153, -0.001907", \
            "-0.001869, -0.002082, -0.002308, -0.002495, -0.002504, -0.002249, -0.001957", \
            "0.000502, 0.000074, -0.000466, -0.001090, -0.001753, -0.002024, -0.001932", \
            "0.005682, 0.004980, 0.003989, 0.002669, 0.000885, -0.000605, -0.001473", \
            "0.016556, 0.015534, 0.013976, 0.011644, 0.007960, 0.004135, 0.000635" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 142.1238;
    leakage_power () { when : "!A"; value : 121.9692; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 162.2784; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.012646;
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
            "0.0189, 0.0220, 0.0281, 0.0410, 0.0799, 0.1867, 0.6123", \
            "0.0375, 0.0446, 0.0556, 0.0734, 0.1130, 0.2202, 0.6461", \
            "0.0466, 0.0563, 0.0718, 0.0970, 0.1465, 0.2537, 0.6797", \
            "0.0579, 0.0713, 0.0930, 0.1293, 0.2015, 0.3213, 0.7473", \
            "0.0709, 0.0893, 0.1193, 0.1705, 0.2760, 0.4480, 0.8831", \
            "0.0838, 0.1087, 0.1496, 0.2208, 0.3714, 0.6262, 1.1552", \
            "0.0925, 0.1254, 0.1809, 0.2779, 0.4881, 0.8575, 1.6398" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0178, 0.0204, 0.0253, 0.0357, 0.0667, 0.1522, 0.4927", \
            "0.0373, 0.0436, 0.0533, 0.0689, 0.1017, 0.1874, 0.5282", \
            "0.0479, 0.0567, 0.0705, 0.0928, 0.1363, 0.2226, 0.5634", \
            "0.0621, 0.0745, 0.0943, 0.1269, 0.1910, 0.2936, 0.6343", \
            "0.0807, 0.0979, 0.1260, 0.1732, 0.2683, 0.4205, 0.7766", \
            "0.1044, 0.1282, 0.1672, 0.2340, 0.3727, 0.6014, 1.0624", \
            "0.1345, 0.1664, 0.2200, 0.3130, 0.5102, 0.8479, 1.5443" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0099, 0.0136, 0.0216, 0.0397, 0.0954, 0.2504, 0.8696", \
            "0.0267, 0.0308, 0.0376, 0.0493, 0.0965, 0.2504, 0.8696", \
            "0.0383, 0.0443, 0.0537, 0.0691, 0.1079, 0.2504, 0.8696", \
            "0.0566, 0.0653, 0.0792, 0.1015, 0.1460, 0.2634, 0.8696", \
            "0.0861, 0.0984, 0.1184, 0.1515, 0.2166, 0.3272, 0.8705", \
            "0.1350, 0.1518, 0.1803, 0.2278, 0.3249, 0.4814, 0.9358", \
            "0.2201, 0.2427, 0.2808, 0.3487, 0.4890, 0.7243, 1.2111" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0077, 0.0103, 0.0163, 0.0297, 0.0713, 0.1872, 0.6497", \
            "0.0228, 0.0262, 0.0314, 0.0401, 0.0733, 0.1872, 0.6497", \
            "0.0340, 0.0389, 0.0465, 0.0585, 0.0858, 0.1876, 0.6497", \
            "0.0521, 0.0595, 0.0709, 0.0888, 0.1235, 0.2042, 0.6497", \
            "0.0816, 0.0925, 0.1095, 0.1368, 0.1890, 0.2723, 0.6539", \
            "0.1303, 0.1464, 0.1712, 0.2123, 0.2922, 0.4163, 0.7330", \
            "0.2161, 0.2375, 0.2727, 0.3335, 0.4541, 0.6451, 1.0230" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.014497, 0.014777, 0.015170, 0.015617, 0.016055, 0.016280, 0.016367", \
            "0.014558, 0.014567, 0.014630, 0.014816, 0.015306, 0.015864, 0.016249", \
            "0.015189, 0.015092, 0.014997, 0.014959, 0.015145, 0.015631, 0.016140", \
            "0.016771, 0.016523, 0.016206, 0.015838, 0.015503, 0.015564, 0.016018", \
            "0.020391, 0.019934, 0.019275, 0.018397, 0.017218, 0.016314, 0.016094", \
            "0.028228, 0.027500, 0.026356, 0.024692, 0.022097, 0.019442, 0.017219", \
            "0.044544, 0.043508, 0.041801, 0.039044, 0.034181, 0.028373, 0.021845" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.004192, -0.003853, -0.003406, -0.002938, -0.002540, -0.002348, -0.002262", \
            "-0.004402, -0.004356, -0.004226, -0.003919, -0.003298, -0.002735, -0.002387", \
            "-0.003836, -0.003908, -0.003958, -0.003907, -0.003540, -0.002961, -0.002479", \
            "-0.002316, -0.002550, -0.002844, -0.003156, -0.003338, -0.003080, -0.002582", \
            "0.001246, 0.000788, 0.000135, -0.000725, -0.001815, -0.002492, -0.002505", \
            "0.009018, 0.008286, 0.007138, 0.005438, 0.002841, 0.000333, -0.001497", \
            "0.025326, 0.024276, 0.022513, 0.019682, 0.014676, 0.008857, 0.002745" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 189.5016;
    leakage_power () { when : "!A"; value : 162.6264; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 216.3768; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.016813;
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
            "0.0182, 0.0206, 0.0252, 0.0350, 0.0644, 0.1446, 0.4638", \
            "0.0356, 0.0413, 0.0506, 0.0658, 0.0975, 0.1780, 0.4976", \
            "0.0440, 0.0518, 0.0647, 0.0863, 0.1295, 0.2115, 0.5312", \
            "0.0543, 0.0651, 0.0830, 0.1137, 0.1766, 0.2791, 0.5988", \
            "0.0661, 0.0808, 0.1053, 0.1483, 0.2394, 0.3909, 0.7347", \
            "0.0774, 0.0972, 0.1305, 0.1897, 0.3183, 0.5410, 1.0048", \
            "0.0840, 0.1103, 0.1550, 0.2355, 0.4133, 0.7322, 1.4230" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0172, 0.0192, 0.0230, 0.0309, 0.0543, 0.1185, 0.3738", \
            "0.0357, 0.0408, 0.0489, 0.0623, 0.0892, 0.1536, 0.4092", \
            "0.0455, 0.0526, 0.0642, 0.0834, 0.1214, 0.1888, 0.4444", \
            "0.0588, 0.0688, 0.0852, 0.1130, 0.1691, 0.2591, 0.5153", \
            "0.0760, 0.0900, 0.1131, 0.1529, 0.2354, 0.3702, 0.6578", \
            "0.0982, 0.1173, 0.1490, 0.2051, 0.3242, 0.5254, 0.9351", \
            "0.1260, 0.1518, 0.1951, 0.2726, 0.4407, 0.7344, 1.3527" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0092, 0.0117, 0.0177, 0.0312, 0.0730, 0.1893, 0.6539", \
            "0.0255, 0.0289, 0.0345, 0.0438, 0.0761, 0.1893, 0.6539", \
            "0.0366, 0.0415, 0.0494, 0.0625, 0.0912, 0.1908, 0.6539", \
            "0.0542, 0.0612, 0.0728, 0.0920, 0.1304, 0.2125, 0.6539", \
            "0.0827, 0.0926, 0.1091, 0.1371, 0.1942, 0.2877, 0.6637", \
            "0.1305, 0.1440, 0.1670, 0.2070, 0.2913, 0.4293, 0.7623", \
            "0.2151, 0.2320, 0.2636, 0.3196, 0.4399, 0.6462, 1.0717" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0071, 0.0090, 0.0133, 0.0234, 0.0546, 0.1415, 0.4883", \
            "0.0219, 0.0247, 0.0290, 0.0364, 0.0587, 0.1415, 0.4883", \
            "0.0327, 0.0367, 0.0431, 0.0534, 0.0746, 0.1444, 0.4883", \
            "0.0501, 0.0561, 0.0657, 0.0813, 0.1115, 0.1688, 0.4883", \
            "0.0786, 0.0874, 0.1017, 0.1251, 0.1713, 0.2441, 0.5047", \
            "0.1266, 0.1389, 0.1596, 0.1946, 0.2651, 0.3754, 0.6145", \
            "0.2114, 0.2272, 0.2571, 0.3074, 0.4123, 0.5820, 0.9175" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.018785, 0.019075, 0.019539, 0.020163, 0.020808, 0.021188, 0.021359", \
            "0.018977, 0.018973, 0.019020, 0.019196, 0.019742, 0.020513, 0.021139", \
            "0.019863, 0.019741, 0.019605, 0.019507, 0.019631, 0.020196, 0.020959", \
            "0.022033, 0.021748, 0.021355, 0.020862, 0.020328, 0.020225, 0.020777", \
            "0.026948, 0.026434, 0.025665, 0.024563, 0.022957, 0.021586, 0.020992", \
            "0.037500, 0.036666, 0.035421, 0.033407, 0.030090, 0.026453, 0.022978", \
            "0.059381, 0.058205, 0.056451, 0.053261, 0.047242, 0.039642, 0.030452" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.006225, -0.005848, -0.005300, -0.004645, -0.004017, -0.003693, -0.003543", \
            "-0.006372, -0.006336, -0.006220, -0.005911, -0.005157, -0.004332, -0.003759", \
            "-0.005569, -0.005662, -0.005751, -0.005756, -0.005412, -0.004663, -0.003914", \
            "-0.003479, -0.003749, -0.004115, -0.004551, -0.004928, -0.004752, -0.004073", \
            "0.001356, 0.000851, 0.000083, -0.001002, -0.002512, -0.003651, -0.003893", \
            "0.011827, 0.011022, 0.009728, 0.007698, 0.004349, 0.000827, -0.002133", \
            "0.033672, 0.032556, 0.030625, 0.027380, 0.021232, 0.013530, 0.004723" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 284.2902;
    leakage_power () { when : "!A"; value : 243.9756; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 324.6048; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.024958;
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
            "0.0181, 0.0197, 0.0228, 0.0295, 0.0493, 0.1031, 0.3162", \
            "0.0350, 0.0390, 0.0459, 0.0577, 0.0824, 0.1364, 0.3499", \
            "0.0431, 0.0486, 0.0581, 0.0747, 0.1098, 0.1698, 0.3834", \
            "0.0532, 0.0607, 0.0737, 0.0972, 0.1478, 0.2329, 0.4510", \
            "0.0645, 0.0747, 0.0925, 0.1250, 0.1972, 0.3225, 0.5869", \
            "0.0754, 0.0889, 0.1131, 0.1576, 0.2580, 0.4394, 0.8291", \
            "0.0813, 0.0995, 0.1314, 0.1916, 0.3294, 0.5851, 1.1598" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0172, 0.0185, 0.0211, 0.0265, 0.0424, 0.0855, 0.2560", \
            "0.0353, 0.0388, 0.0449, 0.0553, 0.0769, 0.1205, 0.2913", \
            "0.0449, 0.0499, 0.0584, 0.0733, 0.1042, 0.1556, 0.3265", \
            "0.0579, 0.0648, 0.0768, 0.0982, 0.1436, 0.2188, 0.3974", \
            "0.0747, 0.0843, 0.1012, 0.1315, 0.1976, 0.3098, 0.5401", \
            "0.0964, 0.1094, 0.1325, 0.1748, 0.2689, 0.4345, 0.7810", \
            "0.1235, 0.1413, 0.1722, 0.2306, 0.3618, 0.6000, 1.1192" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0089, 0.0106, 0.0144, 0.0234, 0.0513, 0.1289, 0.4388", \
            "0.0251, 0.0275, 0.0316, 0.0388, 0.0580, 0.1289, 0.4388", \
            "0.0361, 0.0395, 0.0453, 0.0554, 0.0771, 0.1357, 0.4388", \
            "0.0535, 0.0584, 0.0667, 0.0817, 0.1127, 0.1676, 0.4393", \
            "0.0816, 0.0885, 0.1005, 0.1220, 0.1680, 0.2449, 0.4722", \
            "0.1291, 0.1381, 0.1549, 0.1851, 0.2522, 0.3671, 0.6100", \
            "0.2135, 0.2252, 0.2476, 0.2883, 0.3834, 0.5525, 0.9091" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0070, 0.0083, 0.0110, 0.0177, 0.0385, 0.0965, 0.3281", \
            "0.0217, 0.0237, 0.0269, 0.0325, 0.0461, 0.0968, 0.3281", \
            "0.0324, 0.0352, 0.0399, 0.0480, 0.0648, 0.1053, 0.3281", \
            "0.0496, 0.0539, 0.0609, 0.0731, 0.0978, 0.1391, 0.3303", \
            "0.0778, 0.0839, 0.0944, 0.1128, 0.1505, 0.2113, 0.3700", \
            "0.1255, 0.1337, 0.1491, 0.1759, 0.2330, 0.3264, 0.5148", \
            "0.2100, 0.2208, 0.2418, 0.2796, 0.3636, 0.5061, 0.7917" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.027948, 0.028266, 0.028799, 0.029598, 0.030698, 0.031439, 0.031834", \
            "0.028314, 0.028301, 0.028325, 0.028466, 0.029045, 0.030146, 0.031316", \
            "0.029679, 0.029539, 0.029353, 0.029155, 0.029136, 0.029729, 0.030959", \
            "0.032988, 0.032669, 0.032190, 0.031515, 0.030607, 0.030116, 0.030684", \
            "0.040417, 0.039854, 0.038966, 0.037564, 0.035272, 0.032947, 0.031381", \
            "0.056306, 0.055419, 0.054026, 0.051590, 0.047119, 0.041645, 0.035608", \
            "0.089197, 0.087937, 0.085992, 0.082224, 0.074730, 0.063978, 0.049631" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.009361, -0.008959, -0.008313, -0.007389, -0.006293, -0.005635, -0.005309", \
            "-0.009486, -0.009458, -0.009363, -0.009071, -0.008183, -0.006887, -0.005777", \
            "-0.008251, -0.008361, -0.008493, -0.008587, -0.008348, -0.007405, -0.006092", \
            "-0.005075, -0.005371, -0.005817, -0.006431, -0.007164, -0.007281, -0.006363", \
            "0.002228, 0.001684, 0.000800, -0.000584, -0.002796, -0.004865, -0.005830", \
            "0.017987, 0.017128, 0.015709, 0.013254, 0.008724, 0.003335, -0.002093", \
            "0.050799, 0.049636, 0.047576, 0.043787, 0.036014, 0.025053, 0.010936" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 379.0398;
    leakage_power () { when : "!A"; value : 325.2912; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 432.7884; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.033102;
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
            "0.0181, 0.0193, 0.0216, 0.0268, 0.0418, 0.0824, 0.2425", \
            "0.0348, 0.0379, 0.0433, 0.0531, 0.0742, 0.1155, 0.2761", \
            "0.0428, 0.0471, 0.0545, 0.0682, 0.0981, 0.1490, 0.3095", \
            "0.0528, 0.0585, 0.0688, 0.0878, 0.1307, 0.2050, 0.3771", \
            "0.0640, 0.0718, 0.0857, 0.1121, 0.1724, 0.2811, 0.5121", \
            "0.0748, 0.0850, 0.1038, 0.1397, 0.2233, 0.3785, 0.7215", \
            "0.0804, 0.0941, 0.1191, 0.1671, 0.2814, 0.4980, 0.9988" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0172, 0.0182, 0.0202, 0.0244, 0.0365, 0.0690, 0.1971", \
            "0.0352, 0.0380, 0.0428, 0.0514, 0.0699, 0.1039, 0.2324", \
            "0.0448, 0.0486, 0.0553, 0.0676, 0.0941, 0.1387, 0.2675", \
            "0.0576, 0.0630, 0.0724, 0.0899, 0.1285, 0.1944, 0.3385", \
            "0.0743, 0.0817, 0.0949, 0.1195, 0.1752, 0.2731, 0.4770", \
            "0.0959, 0.1057, 0.1238, 0.1582, 0.2367, 0.3794, 0.6862", \
            "0.1227, 0.1362, 0.1605, 0.2070, 0.3166, 0.5200, 0.9756" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0089, 0.0101, 0.0128, 0.0195, 0.0404, 0.0987, 0.3313", \
            "0.0250, 0.0268, 0.0300, 0.0359, 0.0499, 0.0996, 0.3313", \
            "0.0358, 0.0385, 0.0431, 0.0514, 0.0696, 0.1106, 0.3313", \
            "0.0532, 0.0569, 0.0635, 0.0758, 0.1022, 0.1481, 0.3364", \
            "0.0812, 0.0865, 0.0960, 0.1133, 0.1525, 0.2195, 0.3858", \
            "0.1286, 0.1356, 0.1488, 0.1732, 0.2291, 0.3293, 0.5406", \
            "0.2129, 0.2212, 0.2380, 0.2721, 0.3508, 0.4960, 0.8110" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0070, 0.0079, 0.0099, 0.0149, 0.0306, 0.0741, 0.2480", \
            "0.0217, 0.0232, 0.0258, 0.0304, 0.0407, 0.0758, 0.2480", \
            "0.0323, 0.0345, 0.0383, 0.0449, 0.0592, 0.0879, 0.2480", \
            "0.0495, 0.0527, 0.0584, 0.0685, 0.0897, 0.1254, 0.2563", \
            "0.0776, 0.0824, 0.0906, 0.1055, 0.1382, 0.1916, 0.3111", \
            "0.1252, 0.1314, 0.1437, 0.1657, 0.2139, 0.2964, 0.4625", \
            "0.2095, 0.2172, 0.2335, 0.2649, 0.3359, 0.4599, 0.7141" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.037104, 0.037411, 0.037997, 0.038951, 0.040423, 0.041580, 0.042236", \
            "0.037654, 0.037629, 0.037638, 0.037749, 0.038310, 0.039634, 0.041366", \
            "0.039507, 0.039353, 0.039130, 0.038852, 0.038687, 0.039202, 0.040817", \
            "0.043967, 0.043628, 0.043086, 0.042266, 0.041027, 0.040126, 0.040516", \
            "0.053922, 0.053331, 0.052375, 0.050741, 0.047856, 0.044627, 0.041938", \
            "0.075148, 0.074247, 0.072700, 0.070005, 0.064637, 0.057515, 0.048935", \
            "0.119035, 0.117751, 0.115615, 0.111726, 0.102868, 0.089527, 0.070182" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.012505, -0.012088, -0.011387, -0.010272, -0.008726, -0.007667, -0.007106", \
            "-0.012596, -0.012575, -0.012494, -0.012227, -0.011293, -0.009622, -0.007905", \
            "-0.010926, -0.011046, -0.011209, -0.011373, -0.011261, -0.010261, -0.008410", \
            "-0.006660, -0.006971, -0.007468, -0.008219, -0.009265, -0.009748, -0.008765", \
            "0.003109, 0.002542, 0.001596, -0.000004, -0.002801, -0.005762, -0.007673", \
            "0.024153, 0.023263, 0.021766, 0.019023, 0.013599, 0.006520, -0.001455", \
            "0.067924, 0.066736, 0.064600, 0.060489, 0.051515, 0.037833, 0.018617" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 568.5180;
    leakage_power () { when : "!A"; value : 487.9080; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 649.1280; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.049387;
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
            "0.0182, 0.0191, 0.0206, 0.0241, 0.0344, 0.0618, 0.1689", \
            "0.0348, 0.0369, 0.0408, 0.0481, 0.0647, 0.0948, 0.2023", \
            "0.0428, 0.0457, 0.0510, 0.0610, 0.0845, 0.1262, 0.2357", \
            "0.0528, 0.0566, 0.0638, 0.0778, 0.1109, 0.1715, 0.3033", \
            "0.0640, 0.0693, 0.0790, 0.0981, 0.1443, 0.2315, 0.4245", \
            "0.0748, 0.0816, 0.0949, 0.1206, 0.1839, 0.3068, 0.5907", \
            "0.0804, 0.0897, 0.1073, 0.1418, 0.2276, 0.3974, 0.8046" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0174, 0.0181, 0.0194, 0.0223, 0.0307, 0.0527, 0.1384", \
            "0.0354, 0.0373, 0.0407, 0.0472, 0.0617, 0.0875, 0.1736", \
            "0.0450, 0.0476, 0.0524, 0.0615, 0.0823, 0.1190, 0.2088", \
            "0.0578, 0.0614, 0.0681, 0.0810, 0.1111, 0.1651, 0.2797", \
            "0.0745, 0.0796, 0.0888, 0.1068, 0.1497, 0.2291, 0.4004", \
            "0.0960, 0.1027, 0.1155, 0.1402, 0.2003, 0.3144, 0.5704", \
            "0.1229, 0.1320, 0.1493, 0.1827, 0.2653, 0.4260, 0.8009" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0088, 0.0096, 0.0114, 0.0158, 0.0297, 0.0685, 0.2238", \
            "0.0249, 0.0261, 0.0284, 0.0328, 0.0429, 0.0723, 0.2238", \
            "0.0357, 0.0375, 0.0408, 0.0470, 0.0612, 0.0881, 0.2241", \
            "0.0530, 0.0555, 0.0601, 0.0692, 0.0900, 0.1270, 0.2408", \
            "0.0810, 0.0847, 0.0911, 0.1038, 0.1342, 0.1891, 0.3096", \
            "0.1285, 0.1330, 0.1418, 0.1598, 0.2030, 0.2836, 0.4596", \
            "0.2127, 0.2180, 0.2296, 0.2546, 0.3136, 0.4287, 0.6912" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0071, 0.0077, 0.0089, 0.0122, 0.0228, 0.0519, 0.1680", \
            "0.0219, 0.0229, 0.0247, 0.0281, 0.0361, 0.0565, 0.1680", \
            "0.0325, 0.0340, 0.0367, 0.0417, 0.0529, 0.0731, 0.1692", \
            "0.0497, 0.0519, 0.0559, 0.0635, 0.0803, 0.1094, 0.1890", \
            "0.0778, 0.0811, 0.0868, 0.0980, 0.1236, 0.1680, 0.2612", \
            "0.1254, 0.1294, 0.1379, 0.1540, 0.1919, 0.2597, 0.4000", \
            "0.2098, 0.2150, 0.2258, 0.2494, 0.3031, 0.4033, 0.6193" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.055380, 0.055740, 0.056343, 0.057464, 0.059552, 0.061595, 0.062950", \
            "0.056339, 0.056312, 0.056288, 0.056342, 0.056827, 0.058369, 0.061159", \
            "0.059207, 0.059031, 0.058748, 0.058347, 0.057894, 0.058145, 0.060240", \
            "0.066009, 0.065646, 0.065017, 0.063966, 0.062156, 0.060431, 0.060132", \
            "0.081061, 0.080436, 0.079367, 0.077420, 0.073580, 0.068689, 0.063593", \
            "0.112967, 0.112059, 0.110342, 0.107376, 0.100578, 0.090606, 0.076954", \
            "0.178854, 0.177545, 0.175172, 0.171089, 0.160630, 0.142902, 0.114408" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.018807, -0.018378, -0.017616, -0.016259, -0.013944, -0.011977, -0.010796", \
            "-0.018806, -0.018793, -0.018734, -0.018512, -0.017590, -0.015426, -0.012451", \
            "-0.016255, -0.016388, -0.016592, -0.016863, -0.016995, -0.016098, -0.013371", \
            "-0.009804, -0.010130, -0.010697, -0.011635, -0.013203, -0.014450, -0.013743", \
            "0.004894, 0.004302, 0.003284, 0.001400, -0.002300, -0.006885, -0.010981", \
            "0.036487, 0.035571, 0.033963, 0.030921, 0.024178, 0.014217, 0.001227", \
            "0.102155, 0.100943, 0.098758, 0.094224, 0.083628, 0.065670, 0.037023" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 758.0442;
    leakage_power () { when : "!A"; value : 650.5584; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 865.5300; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.065678;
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
            "0.0185, 0.0191, 0.0203, 0.0230, 0.0309, 0.0516, 0.1323", \
            "0.0350, 0.0366, 0.0396, 0.0455, 0.0593, 0.0846, 0.1656", \
            "0.0431, 0.0452, 0.0493, 0.0573, 0.0767, 0.1126, 0.1990", \
            "0.0531, 0.0560, 0.0616, 0.0726, 0.0997, 0.1516, 0.2662", \
            "0.0646, 0.0686, 0.0760, 0.0910, 0.1285, 0.2023, 0.3713", \
            "0.0756, 0.0808, 0.0908, 0.1110, 0.1623, 0.2653, 0.5112", \
            "0.0818, 0.0887, 0.1022, 0.1288, 0.1980, 0.3392, 0.6884" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0176, 0.0181, 0.0192, 0.0214, 0.0278, 0.0446, 0.1094", \
            "0.0358, 0.0373, 0.0399, 0.0451, 0.0572, 0.0793, 0.1446", \
            "0.0455, 0.0475, 0.0512, 0.0584, 0.0757, 0.1074, 0.1796", \
            "0.0585, 0.0612, 0.0664, 0.0766, 0.1014, 0.1478, 0.2486", \
            "0.0754, 0.0792, 0.0863, 0.1005, 0.1356, 0.2032, 0.3539", \
            "0.0971, 0.1021, 0.1119, 0.1313, 0.1803, 0.2765, 0.5000", \
            "0.1244, 0.1312, 0.1446, 0.1704, 0.2375, 0.3720, 0.6958" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0089, 0.0094, 0.0107, 0.0140, 0.0244, 0.0536, 0.1703", \
            "0.0249, 0.0259, 0.0276, 0.0311, 0.0396, 0.0598, 0.1703", \
            "0.0358, 0.0371, 0.0396, 0.0446, 0.0564, 0.0785, 0.1730", \
            "0.0532, 0.0549, 0.0586, 0.0656, 0.0829, 0.1147, 0.1977", \
            "0.0813, 0.0841, 0.0889, 0.0989, 0.1238, 0.1710, 0.2750", \
            "0.1289, 0.1323, 0.1390, 0.1531, 0.1878, 0.2564, 0.4110", \
            "0.2134, 0.2173, 0.2264, 0.2449, 0.2929, 0.3897, 0.6183" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0072, 0.0077, 0.0086, 0.0110, 0.0189, 0.0411, 0.1285", \
            "0.0222, 0.0230, 0.0244, 0.0271, 0.0336, 0.0481, 0.1285", \
            "0.0329, 0.0341, 0.0361, 0.0402, 0.0495, 0.0666, 0.1328", \
            "0.0502, 0.0519, 0.0550, 0.0610, 0.0751, 0.1002, 0.1598", \
            "0.0786, 0.0810, 0.0853, 0.0943, 0.1154, 0.1540, 0.2354", \
            "0.1263, 0.1294, 0.1358, 0.1488, 0.1796, 0.2378, 0.3624", \
            "0.2110, 0.2149, 0.2233, 0.2406, 0.2848, 0.3707, 0.5614" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.073719, 0.074056, 0.074680, 0.075898, 0.078455, 0.081360, 0.083537", \
            "0.075075, 0.075034, 0.074982, 0.074995, 0.075396, 0.076985, 0.080659", \
            "0.079010, 0.078814, 0.078486, 0.077969, 0.077256, 0.077182, 0.079452", \
            "0.088260, 0.087865, 0.087170, 0.085932, 0.083610, 0.081065, 0.079838", \
            "0.108497, 0.107846, 0.106687, 0.104533, 0.099896, 0.093462, 0.085952", \
            "0.151152, 0.150212, 0.148406, 0.145146, 0.137444, 0.124981, 0.106560", \
            "0.238990, 0.237670, 0.235200, 0.230780, 0.219067, 0.198401, 0.161508" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.025127, -0.024695, -0.023905, -0.022404, -0.019494, -0.016576, -0.014613", \
            "-0.025001, -0.024993, -0.024949, -0.024766, -0.023901, -0.021485, -0.017322", \
            "-0.021556, -0.021699, -0.021931, -0.022279, -0.022624, -0.021953, -0.018644", \
            "-0.012914, -0.013252, -0.013862, -0.014926, -0.016906, -0.018882, -0.018791", \
            "0.006687, 0.006086, 0.005026, 0.002972, -0.001381, -0.007387, -0.013779", \
            "0.048785, 0.047861, 0.046194, 0.042987, 0.035361, 0.023065, 0.005324", \
            "0.136289, 0.135073, 0.132877, 0.128137, 0.116468, 0.095321, 0.058263" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 24.2196;
    leakage_power () { when : "!A"; value : 17.6116; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 30.8276; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002685;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.298896;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0275, 0.0448, 0.0782, 0.1520, 0.3794, 1.0119, 3.5369", \
            "0.0552, 0.0782, 0.1119, 0.1860, 0.4138, 1.0464, 3.5715", \
            "0.0714, 0.1043, 0.1459, 0.2201, 0.4479, 1.0806, 3.6059", \
            "0.0926, 0.1405, 0.2017, 0.2888, 0.5167, 1.1495, 3.6748", \
            "0.1188, 0.1873, 0.2779, 0.4075, 0.6550, 1.2877, 3.8130", \
            "0.1487, 0.2447, 0.3758, 0.5691, 0.9206, 1.5645, 4.0894", \
            "0.1791, 0.3111, 0.4956, 0.7773, 1.3056, 2.1185, 4.6429" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0251, 0.0395, 0.0672, 0.1284, 0.3171, 0.8418, 2.9368", \
            "0.0530, 0.0736, 0.1021, 0.1636, 0.3525, 0.8774, 2.9725", \
            "0.0701, 0.0996, 0.1370, 0.1988, 0.3878, 0.9127, 3.0078", \
            "0.0940, 0.1372, 0.1922, 0.2700, 0.4589, 0.9837, 3.0789", \
            "0.1259, 0.1888, 0.2708, 0.3871, 0.6020, 1.1263, 3.2213", \
            "0.1675, 0.2572, 0.3775, 0.5525, 0.8680, 1.4123, 3.5062", \
            "0.2214, 0.3467, 0.5193, 0.7775, 1.2545, 1.9832, 4.0771" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0198, 0.0435, 0.0910, 0.1971, 0.5247, 1.4365, 5.0774", \
            "0.0356, 0.0513, 0.0921, 0.1971, 0.5247, 1.4365, 5.0774", \
            "0.0514, 0.0709, 0.1035, 0.1979, 0.5247, 1.4365, 5.0774", \
            "0.0766, 0.1050, 0.1416, 0.2170, 0.5247, 1.4365, 5.0774", \
            "0.1153, 0.1581, 0.2120, 0.2896, 0.5440, 1.4366, 5.0774", \
            "0.1759, 0.2387, 0.3206, 0.4354, 0.6619, 1.4452, 5.0775", \
            "0.2747, 0.3642, 0.4856, 0.6602, 0.9732, 1.6116, 5.0775" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0156, 0.0343, 0.0717, 0.1553, 0.4135, 1.1320, 4.0010", \
            "0.0308, 0.0429, 0.0735, 0.1553, 0.4135, 1.1320, 4.0010", \
            "0.0457, 0.0617, 0.0860, 0.1572, 0.4135, 1.1320, 4.0010", \
            "0.0698, 0.0936, 0.1237, 0.1790, 0.4135, 1.1320, 4.0010", \
            "0.1079, 0.1444, 0.1895, 0.2531, 0.4398, 1.1320, 4.0010", \
            "0.1681, 0.2237, 0.2934, 0.3891, 0.5660, 1.1503, 4.0011", \
            "0.2674, 0.3485, 0.4551, 0.6036, 0.8634, 1.3381, 4.0011" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.003236, 0.003350, 0.003417, 0.003455, 0.003477, 0.003480, 0.003468", \
            "0.003128, 0.003185, 0.003271, 0.003362, 0.003437, 0.003469, 0.003468", \
            "0.003177, 0.003185, 0.003231, 0.003311, 0.003404, 0.003456, 0.003464", \
            "0.003353, 0.003292, 0.003267, 0.003288, 0.003368, 0.003434, 0.003460", \
            "0.003805, 0.003644, 0.003507, 0.003407, 0.003379, 0.003422, 0.003456", \
            "0.004852, 0.004535, 0.004218, 0.003905, 0.003611, 0.003492, 0.003473", \
            "0.007147, 0.006603, 0.005993, 0.005311, 0.004506, 0.003910, 0.003598" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.000512, -0.000397, -0.000335, -0.000303, -0.000285, -0.000278, -0.000274", \
            "-0.000671, -0.000590, -0.000487, -0.000394, -0.000325, -0.000294, -0.000279", \
            "-0.000637, -0.000611, -0.000542, -0.000447, -0.000354, -0.000306, -0.000283", \
            "-0.000473, -0.000523, -0.000528, -0.000480, -0.000388, -0.000323, -0.000288", \
            "-0.000030, -0.000189, -0.000314, -0.000389, -0.000383, -0.000333, -0.000293", \
            "0.001014, 0.000688, 0.000370, 0.000072, -0.000177, -0.000264, -0.000275", \
            "0.003309, 0.002752, 0.002121, 0.001432, 0.000655, 0.000129, -0.000148" );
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
    cell_leakage_power : 42.1849;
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
