/* ushertaper leaf slices, SG13G2, corner tt150 (mos_tt, 1.50 V, 25 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_typ_1p50V_25C) {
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
  nom_voltage : 1.50;
  nom_temperature : 25;
  operating_conditions (tt150_op) {
    process : 1;
    voltage : 1.50;
    temperature : 25;
  }
  default_operating_conditions : tt150_op;
  voltage_map (VDD, 1.50);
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
    cell_leakage_power : 92.6992;
    leakage_power () { when : "!A"; value : 89.4218; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 95.9766; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004578;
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
            "0.0169, 0.0231, 0.0354, 0.0622, 0.1440, 0.3711, 1.2776", \
            "0.0306, 0.0434, 0.0620, 0.0913, 0.1732, 0.4004, 1.3070", \
            "0.0378, 0.0543, 0.0788, 0.1179, 0.2026, 0.4297, 1.3362", \
            "0.0476, 0.0692, 0.1017, 0.1545, 0.2616, 0.4889, 1.3950", \
            "0.0602, 0.0888, 0.1319, 0.2028, 0.3508, 0.6083, 1.5134", \
            "0.0756, 0.1135, 0.1710, 0.2661, 0.4670, 0.8225, 1.7514", \
            "0.0936, 0.1435, 0.2199, 0.3473, 0.6179, 1.1072, 2.2297" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0157, 0.0209, 0.0308, 0.0524, 0.1184, 0.3018, 1.0338", \
            "0.0284, 0.0399, 0.0564, 0.0821, 0.1482, 0.3316, 1.0636", \
            "0.0350, 0.0500, 0.0720, 0.1068, 0.1781, 0.3614, 1.0933", \
            "0.0433, 0.0634, 0.0931, 0.1406, 0.2359, 0.4215, 1.1531", \
            "0.0529, 0.0801, 0.1203, 0.1853, 0.3179, 0.5432, 1.2732", \
            "0.0624, 0.0988, 0.1534, 0.2423, 0.4254, 0.7427, 1.5150", \
            "0.0695, 0.1171, 0.1907, 0.3115, 0.5632, 1.0054, 2.0005" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0112, 0.0188, 0.0364, 0.0758, 0.1976, 0.5364, 1.8896", \
            "0.0264, 0.0360, 0.0499, 0.0809, 0.1976, 0.5364, 1.8896", \
            "0.0364, 0.0487, 0.0673, 0.0975, 0.2009, 0.5364, 1.8896", \
            "0.0531, 0.0691, 0.0936, 0.1336, 0.2264, 0.5368, 1.8896", \
            "0.0812, 0.1024, 0.1348, 0.1882, 0.3009, 0.5685, 1.8896", \
            "0.1300, 0.1581, 0.2012, 0.2723, 0.4243, 0.7000, 1.8944", \
            "0.2172, 0.2556, 0.3120, 0.4071, 0.6103, 0.9819, 2.0456" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0086, 0.0140, 0.0267, 0.0556, 0.1451, 0.3941, 1.3883", \
            "0.0229, 0.0303, 0.0411, 0.0621, 0.1451, 0.3941, 1.3883", \
            "0.0331, 0.0429, 0.0572, 0.0801, 0.1508, 0.3941, 1.3883", \
            "0.0502, 0.0637, 0.0829, 0.1139, 0.1799, 0.3965, 1.3883", \
            "0.0793, 0.0981, 0.1248, 0.1670, 0.2537, 0.4373, 1.3883", \
            "0.1293, 0.1558, 0.1937, 0.2520, 0.3713, 0.5810, 1.4044", \
            "0.2210, 0.2559, 0.3086, 0.3920, 0.5575, 0.8455, 1.5906" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.008243, 0.008467, 0.008733, 0.008971, 0.009149, 0.009227, 0.009263", \
            "0.009183, 0.008995, 0.008858, 0.008838, 0.008990, 0.009153, 0.009258", \
            "0.010576, 0.010178, 0.009765, 0.009393, 0.009180, 0.009200, 0.009269", \
            "0.013669, 0.012985, 0.012157, 0.011216, 0.010185, 0.009617, 0.009398", \
            "0.020254, 0.019209, 0.017801, 0.015968, 0.013480, 0.011381, 0.010026", \
            "0.033858, 0.032390, 0.030269, 0.027157, 0.022275, 0.017118, 0.012487", \
            "0.061545, 0.059630, 0.056660, 0.051967, 0.043493, 0.033011, 0.020843" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.001897, -0.001614, -0.001345, -0.001141, -0.001004, -0.000946, -0.000920", \
            "-0.001246, -0.001389, -0.001434, -0.001344, -0.001151, -0.001013, -0.000939", \
            "0.000064, -0.000339, -0.000705, -0.000953, -0.001017, -0.000968, -0.000922", \
            "0.003087, 0.002334, 0.001463, 0.000573, -0.000231, -0.000622, -0.000802", \
            "0.009610, 0.008446, 0.006881, 0.004913, 0.002547, 0.000831, -0.000255", \
            "0.023166, 0.021542, 0.019154, 0.015667, 0.010468, 0.005687, 0.001828", \
            "0.050838, 0.048715, 0.045410, 0.040100, 0.030598, 0.019752, 0.008890" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 185.3385;
    leakage_power () { when : "!A"; value : 178.8060; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 191.8710; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.008819;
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
            "0.0147, 0.0180, 0.0242, 0.0379, 0.0791, 0.1931, 0.6472", \
            "0.0254, 0.0331, 0.0453, 0.0652, 0.1083, 0.2223, 0.6766", \
            "0.0311, 0.0411, 0.0568, 0.0831, 0.1374, 0.2516, 0.7058", \
            "0.0388, 0.0518, 0.0724, 0.1073, 0.1813, 0.3111, 0.7648", \
            "0.0486, 0.0657, 0.0931, 0.1395, 0.2394, 0.4176, 0.8837", \
            "0.0602, 0.0828, 0.1192, 0.1812, 0.3152, 0.5596, 1.1225", \
            "0.0742, 0.1035, 0.1511, 0.2336, 0.4132, 0.7436, 1.5275" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0136, 0.0167, 0.0218, 0.0328, 0.0661, 0.1580, 0.5246", \
            "0.0236, 0.0307, 0.0416, 0.0593, 0.0958, 0.1878, 0.5544", \
            "0.0287, 0.0379, 0.0522, 0.0758, 0.1241, 0.2176, 0.5841", \
            "0.0350, 0.0472, 0.0664, 0.0983, 0.1645, 0.2782, 0.6440", \
            "0.0418, 0.0583, 0.0840, 0.1273, 0.2183, 0.3774, 0.7649", \
            "0.0478, 0.0695, 0.1042, 0.1630, 0.2876, 0.5084, 1.0073", \
            "0.0503, 0.0784, 0.1242, 0.2033, 0.3732, 0.6780, 1.3802" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0092, 0.0124, 0.0203, 0.0401, 0.1012, 0.2714, 0.9507", \
            "0.0225, 0.0283, 0.0374, 0.0525, 0.1036, 0.2714, 0.9507", \
            "0.0314, 0.0388, 0.0506, 0.0705, 0.1169, 0.2717, 0.9507", \
            "0.0466, 0.0562, 0.0716, 0.0978, 0.1543, 0.2882, 0.9507", \
            "0.0723, 0.0851, 0.1058, 0.1404, 0.2160, 0.3544, 0.9533", \
            "0.1185, 0.1354, 0.1627, 0.2090, 0.3093, 0.4952, 1.0295", \
            "0.2069, 0.2252, 0.2608, 0.3228, 0.4567, 0.7055, 1.3071" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0072, 0.0095, 0.0151, 0.0294, 0.0743, 0.1993, 0.6984", \
            "0.0199, 0.0245, 0.0315, 0.0431, 0.0780, 0.1993, 0.6984", \
            "0.0291, 0.0352, 0.0444, 0.0597, 0.0929, 0.2009, 0.6984", \
            "0.0447, 0.0531, 0.0657, 0.0864, 0.1298, 0.2218, 0.6984", \
            "0.0717, 0.0832, 0.1009, 0.1296, 0.1886, 0.2939, 0.7069", \
            "0.1193, 0.1347, 0.1595, 0.2002, 0.2820, 0.4260, 0.8004", \
            "0.2072, 0.2281, 0.2608, 0.3178, 0.4337, 0.6318, 1.0948" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.015074, 0.015325, 0.015739, 0.016261, 0.016778, 0.017052, 0.016811", \
            "0.017359, 0.017045, 0.016712, 0.016450, 0.016485, 0.016818, 0.017061", \
            "0.020336, 0.019756, 0.019024, 0.018186, 0.017346, 0.017093, 0.017198", \
            "0.026753, 0.025843, 0.024557, 0.022843, 0.020507, 0.018674, 0.017720", \
            "0.040183, 0.038883, 0.036899, 0.033932, 0.029208, 0.024246, 0.020034", \
            "0.067640, 0.065949, 0.063143, 0.058599, 0.050314, 0.040010, 0.028212", \
            "0.123363, 0.121116, 0.117487, 0.111101, 0.098150, 0.079377, 0.053048" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.005088, -0.004714, -0.004214, -0.003694, -0.003257, -0.003048, -0.002954", \
            "-0.003296, -0.003580, -0.003820, -0.003886, -0.003616, -0.003255, -0.003010", \
            "-0.000448, -0.001054, -0.001782, -0.002510, -0.003020, -0.003050, -0.002938", \
            "0.005870, 0.004868, 0.003469, 0.001676, -0.000445, -0.001800, -0.002480", \
            "0.019226, 0.017774, 0.015568, 0.012275, 0.007314, 0.002835, -0.000538", \
            "0.046650, 0.044728, 0.041613, 0.036517, 0.027278, 0.016702, 0.006326", \
            "0.102286, 0.099879, 0.095797, 0.088675, 0.074071, 0.053301, 0.027675" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 278.0243;
    leakage_power () { when : "!A"; value : 268.2255; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 287.8230; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.012876;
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
            "0.0146, 0.0169, 0.0211, 0.0303, 0.0581, 0.1344, 0.4380", \
            "0.0253, 0.0307, 0.0396, 0.0550, 0.0873, 0.1636, 0.4673", \
            "0.0310, 0.0379, 0.0494, 0.0695, 0.1127, 0.1930, 0.4965", \
            "0.0387, 0.0477, 0.0628, 0.0892, 0.1474, 0.2512, 0.5556", \
            "0.0484, 0.0603, 0.0802, 0.1153, 0.1932, 0.3361, 0.6748", \
            "0.0600, 0.0755, 0.1019, 0.1488, 0.2530, 0.4466, 0.9027", \
            "0.0739, 0.0937, 0.1280, 0.1905, 0.3299, 0.5901, 1.2195" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0136, 0.0158, 0.0193, 0.0268, 0.0493, 0.1109, 0.3565", \
            "0.0237, 0.0286, 0.0366, 0.0503, 0.0789, 0.1407, 0.3863", \
            "0.0287, 0.0351, 0.0457, 0.0638, 0.1024, 0.1706, 0.4160", \
            "0.0350, 0.0435, 0.0576, 0.0820, 0.1345, 0.2269, 0.4760", \
            "0.0418, 0.0531, 0.0721, 0.1051, 0.1769, 0.3052, 0.5974", \
            "0.0479, 0.0628, 0.0881, 0.1328, 0.2305, 0.4076, 0.8149", \
            "0.0505, 0.0700, 0.1034, 0.1625, 0.2952, 0.5383, 1.1072" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0092, 0.0112, 0.0162, 0.0291, 0.0699, 0.1834, 0.6370", \
            "0.0224, 0.0264, 0.0331, 0.0447, 0.0758, 0.1834, 0.6370", \
            "0.0313, 0.0364, 0.0450, 0.0601, 0.0932, 0.1879, 0.6370", \
            "0.0464, 0.0532, 0.0643, 0.0841, 0.1282, 0.2153, 0.6370", \
            "0.0722, 0.0813, 0.0959, 0.1223, 0.1809, 0.2898, 0.6579", \
            "0.1183, 0.1297, 0.1498, 0.1849, 0.2626, 0.4090, 0.7755", \
            "0.2068, 0.2174, 0.2432, 0.2888, 0.3945, 0.5899, 1.0686" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0072, 0.0087, 0.0122, 0.0214, 0.0515, 0.1351, 0.4691", \
            "0.0199, 0.0231, 0.0282, 0.0371, 0.0589, 0.1352, 0.4691", \
            "0.0291, 0.0333, 0.0401, 0.0519, 0.0773, 0.1420, 0.4691", \
            "0.0447, 0.0505, 0.0599, 0.0758, 0.1100, 0.1729, 0.4694", \
            "0.0716, 0.0795, 0.0926, 0.1148, 0.1616, 0.2456, 0.5002", \
            "0.1192, 0.1295, 0.1485, 0.1796, 0.2449, 0.3598, 0.6318", \
            "0.2070, 0.2215, 0.2467, 0.2892, 0.3812, 0.5415, 0.9134" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.022770, 0.023019, 0.023478, 0.024169, 0.025049, 0.025593, 0.025860", \
            "0.026225, 0.025870, 0.025428, 0.024968, 0.024761, 0.025149, 0.025715", \
            "0.030705, 0.030075, 0.029182, 0.028008, 0.026559, 0.025812, 0.025852", \
            "0.040343, 0.039368, 0.037886, 0.035666, 0.032252, 0.029037, 0.026964", \
            "0.060479, 0.059122, 0.056895, 0.053277, 0.046863, 0.039306, 0.031670", \
            "0.101629, 0.099908, 0.096788, 0.091502, 0.080942, 0.066312, 0.047346", \
            "0.185111, 0.182844, 0.178784, 0.171636, 0.156000, 0.130986, 0.091965" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.006914, -0.006532, -0.005932, -0.005168, -0.004380, -0.003951, -0.003746", \
            "-0.004193, -0.004513, -0.004865, -0.005105, -0.004914, -0.004363, -0.003885", \
            "0.000087, -0.000567, -0.001470, -0.002561, -0.003614, -0.003896, -0.003748", \
            "0.009562, 0.008507, 0.006884, 0.004516, 0.001205, -0.001359, -0.002812", \
            "0.029580, 0.028062, 0.025601, 0.021584, 0.014638, 0.007361, 0.001087", \
            "0.070668, 0.068679, 0.065297, 0.059367, 0.047513, 0.031855, 0.014309", \
            "0.154020, 0.151569, 0.147184, 0.139170, 0.121534, 0.093479, 0.053395" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 370.6665;
    leakage_power () { when : "!A"; value : 357.5970; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 383.7360; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.017120;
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
            "0.0140, 0.0160, 0.0192, 0.0261, 0.0471, 0.1044, 0.3322", \
            "0.0240, 0.0283, 0.0355, 0.0483, 0.0760, 0.1336, 0.3614", \
            "0.0293, 0.0348, 0.0441, 0.0608, 0.0975, 0.1630, 0.3907", \
            "0.0365, 0.0436, 0.0558, 0.0777, 0.1266, 0.2158, 0.4499", \
            "0.0454, 0.0548, 0.0710, 0.1001, 0.1653, 0.2868, 0.5692", \
            "0.0563, 0.0685, 0.0898, 0.1283, 0.2156, 0.3793, 0.7713", \
            "0.0692, 0.0845, 0.1123, 0.1630, 0.2796, 0.4994, 1.0353" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0131, 0.0149, 0.0177, 0.0234, 0.0403, 0.0866, 0.2707", \
            "0.0225, 0.0264, 0.0329, 0.0444, 0.0689, 0.1164, 0.3005", \
            "0.0272, 0.0323, 0.0408, 0.0560, 0.0888, 0.1464, 0.3303", \
            "0.0329, 0.0396, 0.0511, 0.0714, 0.1159, 0.1954, 0.3905", \
            "0.0390, 0.0481, 0.0633, 0.0909, 0.1513, 0.2611, 0.5116", \
            "0.0441, 0.0561, 0.0765, 0.1133, 0.1956, 0.3466, 0.6978", \
            "0.0457, 0.0614, 0.0874, 0.1365, 0.2476, 0.4542, 0.9421" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0087, 0.0102, 0.0137, 0.0229, 0.0535, 0.1387, 0.4792", \
            "0.0214, 0.0245, 0.0300, 0.0397, 0.0625, 0.1391, 0.4792", \
            "0.0300, 0.0341, 0.0410, 0.0535, 0.0815, 0.1480, 0.4792", \
            "0.0448, 0.0501, 0.0591, 0.0754, 0.1124, 0.1815, 0.4807", \
            "0.0701, 0.0772, 0.0892, 0.1107, 0.1598, 0.2521, 0.5194", \
            "0.1157, 0.1251, 0.1402, 0.1687, 0.2348, 0.3577, 0.6585", \
            "0.2035, 0.2128, 0.2316, 0.2697, 0.3569, 0.5216, 0.9281" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0079, 0.0105, 0.0169, 0.0394, 0.1022, 0.3527", \
            "0.0191, 0.0217, 0.0259, 0.0333, 0.0498, 0.1033, 0.3527", \
            "0.0280, 0.0314, 0.0370, 0.0468, 0.0682, 0.1142, 0.3527", \
            "0.0432, 0.0480, 0.0556, 0.0689, 0.0978, 0.1504, 0.3573", \
            "0.0695, 0.0759, 0.0868, 0.1053, 0.1451, 0.2166, 0.4044", \
            "0.1164, 0.1254, 0.1397, 0.1660, 0.2219, 0.3202, 0.5517", \
            "0.2048, 0.2135, 0.2342, 0.2697, 0.3488, 0.4871, 0.8046" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.029611, 0.029824, 0.030337, 0.031169, 0.032394, 0.033264, 0.033732", \
            "0.034458, 0.034041, 0.033485, 0.032840, 0.032331, 0.032657, 0.033459", \
            "0.040540, 0.039834, 0.038781, 0.037296, 0.035259, 0.033899, 0.033735", \
            "0.053520, 0.052453, 0.050779, 0.048120, 0.043723, 0.039138, 0.035675", \
            "0.080523, 0.079048, 0.076620, 0.072456, 0.064606, 0.054635, 0.043425", \
            "0.135539, 0.133673, 0.130426, 0.124506, 0.112077, 0.093732, 0.067875", \
            "0.246978, 0.244693, 0.240303, 0.232656, 0.214734, 0.184718, 0.134145" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.010104, -0.009724, -0.009039, -0.008054, -0.006882, -0.006174, -0.005821", \
            "-0.006195, -0.006574, -0.007047, -0.007480, -0.007468, -0.006794, -0.006056", \
            "-0.000364, -0.001091, -0.002169, -0.003610, -0.005255, -0.005935, -0.005810", \
            "0.012412, 0.011268, 0.009436, 0.006573, 0.002128, -0.001764, -0.004218", \
            "0.039255, 0.037644, 0.034952, 0.030336, 0.021705, 0.011687, 0.002176", \
            "0.094218, 0.092117, 0.088499, 0.081902, 0.067990, 0.047860, 0.023001", \
            "0.205506, 0.202979, 0.198349, 0.189601, 0.169673, 0.135838, 0.082175" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 556.0162;
    leakage_power () { when : "!A"; value : 536.4135; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 575.6190; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.025418;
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
            "0.0139, 0.0153, 0.0175, 0.0222, 0.0364, 0.0748, 0.2270", \
            "0.0237, 0.0266, 0.0318, 0.0415, 0.0632, 0.1040, 0.2562", \
            "0.0289, 0.0327, 0.0394, 0.0518, 0.0803, 0.1327, 0.2855", \
            "0.0360, 0.0409, 0.0496, 0.0659, 0.1036, 0.1747, 0.3448", \
            "0.0448, 0.0513, 0.0628, 0.0844, 0.1345, 0.2302, 0.4585", \
            "0.0555, 0.0638, 0.0790, 0.1076, 0.1744, 0.3027, 0.6166", \
            "0.0682, 0.0786, 0.0982, 0.1354, 0.2245, 0.3963, 0.8213" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0130, 0.0143, 0.0164, 0.0203, 0.0318, 0.0629, 0.1859", \
            "0.0223, 0.0250, 0.0297, 0.0384, 0.0577, 0.0926, 0.2156", \
            "0.0269, 0.0304, 0.0366, 0.0480, 0.0737, 0.1202, 0.2455", \
            "0.0325, 0.0372, 0.0454, 0.0606, 0.0952, 0.1590, 0.3059", \
            "0.0385, 0.0447, 0.0557, 0.0761, 0.1231, 0.2104, 0.4142", \
            "0.0434, 0.0518, 0.0661, 0.0936, 0.1572, 0.2766, 0.5601", \
            "0.0448, 0.0554, 0.0741, 0.1103, 0.1954, 0.3583, 0.7495" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0086, 0.0096, 0.0117, 0.0174, 0.0376, 0.0945, 0.3217", \
            "0.0211, 0.0233, 0.0271, 0.0344, 0.0507, 0.0974, 0.3217", \
            "0.0296, 0.0325, 0.0374, 0.0467, 0.0683, 0.1116, 0.3217", \
            "0.0444, 0.0479, 0.0543, 0.0665, 0.0948, 0.1490, 0.3328", \
            "0.0695, 0.0745, 0.0828, 0.0990, 0.1365, 0.2088, 0.3921", \
            "0.1150, 0.1207, 0.1321, 0.1533, 0.2035, 0.2997, 0.5387", \
            "0.2026, 0.2095, 0.2212, 0.2497, 0.3154, 0.4441, 0.7647" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0076, 0.0091, 0.0132, 0.0278, 0.0697, 0.2370", \
            "0.0190, 0.0207, 0.0238, 0.0293, 0.0419, 0.0739, 0.2370", \
            "0.0278, 0.0302, 0.0342, 0.0416, 0.0582, 0.0897, 0.2373", \
            "0.0430, 0.0462, 0.0518, 0.0618, 0.0843, 0.1260, 0.2532", \
            "0.0691, 0.0737, 0.0813, 0.0956, 0.1265, 0.1834, 0.3194", \
            "0.1159, 0.1223, 0.1322, 0.1521, 0.1961, 0.2746, 0.4601", \
            "0.2043, 0.2094, 0.2248, 0.2515, 0.3123, 0.4233, 0.6787" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.044118, 0.044339, 0.044831, 0.045788, 0.047604, 0.049199, 0.050196", \
            "0.051621, 0.051153, 0.050452, 0.049500, 0.048427, 0.048396, 0.049578", \
            "0.060849, 0.060085, 0.058845, 0.056903, 0.053858, 0.051186, 0.050253", \
            "0.080426, 0.079302, 0.077404, 0.074166, 0.068175, 0.061067, 0.054390", \
            "0.120997, 0.119448, 0.116816, 0.111979, 0.101961, 0.087819, 0.069540", \
            "0.203573, 0.201598, 0.198226, 0.191471, 0.176574, 0.152160, 0.113730", \
            "0.370707, 0.368395, 0.363867, 0.355130, 0.334547, 0.297007, 0.226500" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.015119, -0.014732, -0.014012, -0.012751, -0.010880, -0.009513, -0.008762", \
            "-0.009054, -0.009479, -0.010090, -0.010818, -0.011249, -0.010545, -0.009266", \
            "-0.000238, -0.001014, -0.002272, -0.004190, -0.006893, -0.008593, -0.008730", \
            "0.018991, 0.017790, 0.015756, 0.012276, 0.006041, -0.000485, -0.005430", \
            "0.059301, 0.057642, 0.054709, 0.049392, 0.038375, 0.023504, 0.007098", \
            "0.141778, 0.139612, 0.135751, 0.128409, 0.111702, 0.084576, 0.045534", \
            "0.308688, 0.306120, 0.301299, 0.291732, 0.268737, 0.226471, 0.149094" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 741.3772;
    leakage_power () { when : "!A"; value : 715.2300; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 767.5245; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.033716;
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
            "0.0139, 0.0150, 0.0168, 0.0203, 0.0311, 0.0601, 0.1744", \
            "0.0236, 0.0259, 0.0300, 0.0377, 0.0558, 0.0892, 0.2036", \
            "0.0289, 0.0318, 0.0370, 0.0470, 0.0706, 0.1151, 0.2329", \
            "0.0360, 0.0397, 0.0466, 0.0596, 0.0906, 0.1505, 0.2923", \
            "0.0448, 0.0498, 0.0588, 0.0759, 0.1171, 0.1974, 0.3930", \
            "0.0555, 0.0618, 0.0737, 0.0964, 0.1512, 0.2586, 0.5251", \
            "0.0683, 0.0761, 0.0910, 0.1206, 0.1935, 0.3370, 0.6965" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0131, 0.0140, 0.0157, 0.0188, 0.0275, 0.0510, 0.1435", \
            "0.0224, 0.0244, 0.0282, 0.0352, 0.0513, 0.0807, 0.1732", \
            "0.0270, 0.0297, 0.0345, 0.0437, 0.0650, 0.1047, 0.2031", \
            "0.0326, 0.0362, 0.0426, 0.0548, 0.0835, 0.1375, 0.2633", \
            "0.0386, 0.0432, 0.0518, 0.0683, 0.1070, 0.1809, 0.3562", \
            "0.0435, 0.0498, 0.0610, 0.0828, 0.1353, 0.2360, 0.4785", \
            "0.0449, 0.0529, 0.0677, 0.0961, 0.1657, 0.3025, 0.6363" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0085, 0.0093, 0.0107, 0.0149, 0.0296, 0.0723, 0.2429", \
            "0.0210, 0.0226, 0.0256, 0.0314, 0.0452, 0.0779, 0.2429", \
            "0.0296, 0.0317, 0.0355, 0.0429, 0.0607, 0.0950, 0.2440", \
            "0.0443, 0.0470, 0.0520, 0.0616, 0.0849, 0.1304, 0.2639", \
            "0.0694, 0.0731, 0.0799, 0.0927, 0.1233, 0.1838, 0.3338", \
            "0.1150, 0.1193, 0.1286, 0.1446, 0.1864, 0.2666, 0.4688", \
            "0.2026, 0.2080, 0.2158, 0.2374, 0.2914, 0.3996, 0.6699" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0074, 0.0084, 0.0113, 0.0221, 0.0535, 0.1792", \
            "0.0190, 0.0203, 0.0227, 0.0272, 0.0376, 0.0605, 0.1792", \
            "0.0279, 0.0296, 0.0328, 0.0388, 0.0526, 0.0787, 0.1819", \
            "0.0430, 0.0455, 0.0498, 0.0580, 0.0767, 0.1119, 0.2058", \
            "0.0692, 0.0727, 0.0785, 0.0900, 0.1160, 0.1641, 0.2797", \
            "0.1159, 0.1209, 0.1284, 0.1448, 0.1811, 0.2483, 0.4064", \
            "0.2043, 0.2082, 0.2195, 0.2406, 0.2917, 0.3863, 0.6052" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.058615, 0.058785, 0.059313, 0.060350, 0.062568, 0.064938, 0.066510", \
            "0.068858, 0.068341, 0.067537, 0.066337, 0.064743, 0.064179, 0.065550", \
            "0.081275, 0.080466, 0.079094, 0.076804, 0.072876, 0.068898, 0.066840", \
            "0.107471, 0.106303, 0.104248, 0.100623, 0.093350, 0.083940, 0.073830", \
            "0.161622, 0.160035, 0.157251, 0.151967, 0.140382, 0.122655, 0.097635", \
            "0.271735, 0.269716, 0.266213, 0.259046, 0.242289, 0.213171, 0.163410", \
            "0.494532, 0.492217, 0.487674, 0.478180, 0.455780, 0.412729, 0.325350" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.020139, -0.019753, -0.019028, -0.017601, -0.015143, -0.013043, -0.011776", \
            "-0.011880, -0.012333, -0.013036, -0.013997, -0.014893, -0.014377, -0.012612", \
            "-0.000076, -0.000880, -0.002249, -0.004499, -0.008118, -0.010971, -0.011654", \
            "0.025595, 0.024368, 0.022210, 0.018333, 0.010724, 0.001705, -0.006146", \
            "0.079355, 0.077673, 0.074594, 0.068849, 0.056141, 0.037179, 0.013745", \
            "0.189309, 0.187114, 0.183108, 0.175311, 0.156708, 0.124263, 0.072068", \
            "0.411807, 0.409222, 0.404307, 0.394236, 0.369213, 0.320797, 0.223734" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1112.0070;
    leakage_power () { when : "!A"; value : 1072.7955; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1151.2185; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.050308;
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
            "0.0141, 0.0148, 0.0162, 0.0186, 0.0259, 0.0455, 0.1220", \
            "0.0239, 0.0254, 0.0283, 0.0339, 0.0476, 0.0741, 0.1511", \
            "0.0293, 0.0312, 0.0348, 0.0420, 0.0597, 0.0947, 0.1805", \
            "0.0365, 0.0390, 0.0437, 0.0530, 0.0762, 0.1228, 0.2369", \
            "0.0455, 0.0489, 0.0550, 0.0673, 0.0981, 0.1601, 0.3159", \
            "0.0565, 0.0606, 0.0687, 0.0849, 0.1257, 0.2086, 0.4188", \
            "0.0695, 0.0747, 0.0848, 0.1062, 0.1595, 0.2703, 0.5525" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0133, 0.0140, 0.0152, 0.0174, 0.0234, 0.0393, 0.1012", \
            "0.0227, 0.0242, 0.0268, 0.0318, 0.0442, 0.0676, 0.1310", \
            "0.0275, 0.0293, 0.0326, 0.0393, 0.0555, 0.0868, 0.1609", \
            "0.0332, 0.0356, 0.0401, 0.0489, 0.0705, 0.1130, 0.2147", \
            "0.0394, 0.0425, 0.0485, 0.0603, 0.0894, 0.1471, 0.2877", \
            "0.0445, 0.0488, 0.0566, 0.0723, 0.1113, 0.1895, 0.3831", \
            "0.0462, 0.0516, 0.0620, 0.0817, 0.1335, 0.2393, 0.5042" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0085, 0.0090, 0.0100, 0.0125, 0.0218, 0.0503, 0.1642", \
            "0.0210, 0.0221, 0.0242, 0.0283, 0.0387, 0.0600, 0.1642", \
            "0.0297, 0.0311, 0.0337, 0.0390, 0.0522, 0.0789, 0.1704", \
            "0.0445, 0.0463, 0.0498, 0.0566, 0.0738, 0.1090, 0.2004", \
            "0.0699, 0.0722, 0.0770, 0.0860, 0.1087, 0.1552, 0.2740", \
            "0.1156, 0.1185, 0.1250, 0.1365, 0.1665, 0.2286, 0.3874", \
            "0.2035, 0.2071, 0.2126, 0.2266, 0.2661, 0.3493, 0.5610" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0073, 0.0080, 0.0097, 0.0165, 0.0375, 0.1215", \
            "0.0192, 0.0201, 0.0217, 0.0250, 0.0329, 0.0485, 0.1218", \
            "0.0281, 0.0294, 0.0316, 0.0359, 0.0463, 0.0667, 0.1302", \
            "0.0433, 0.0451, 0.0482, 0.0541, 0.0682, 0.0957, 0.1634", \
            "0.0697, 0.0722, 0.0761, 0.0847, 0.1043, 0.1422, 0.2339", \
            "0.1167, 0.1201, 0.1257, 0.1366, 0.1643, 0.2178, 0.3439", \
            "0.2051, 0.2076, 0.2140, 0.2302, 0.2673, 0.3431, 0.5195" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.087548, 0.087798, 0.088267, 0.089318, 0.092075, 0.095798, 0.098925", \
            "0.103543, 0.102970, 0.101990, 0.100383, 0.097844, 0.096041, 0.097245", \
            "0.122507, 0.121627, 0.120052, 0.117242, 0.111787, 0.105344, 0.100410", \
            "0.162054, 0.160834, 0.158568, 0.154388, 0.145128, 0.131600, 0.114540", \
            "0.243409, 0.241778, 0.238797, 0.233015, 0.219123, 0.195587, 0.158040", \
            "0.408537, 0.406503, 0.402821, 0.395358, 0.376119, 0.339792, 0.270315", \
            "0.742618, 0.740291, 0.735699, 0.725660, 0.701079, 0.649610, 0.535215" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.030197, -0.029806, -0.029103, -0.027517, -0.024190, -0.020586, -0.018020", \
            "-0.017429, -0.017921, -0.018747, -0.020051, -0.021803, -0.022032, -0.019607", \
            "0.000353, -0.000481, -0.001980, -0.004669, -0.009746, -0.014945, -0.017396", \
            "0.038878, 0.037621, 0.035319, 0.030962, 0.021413, 0.008008, -0.006219", \
            "0.119464, 0.117761, 0.114536, 0.108292, 0.093335, 0.068009, 0.030981", \
            "0.284253, 0.282040, 0.277917, 0.269547, 0.248510, 0.208426, 0.133398", \
            "0.617800, 0.615210, 0.610164, 0.599603, 0.571983, 0.515024, 0.387271" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1482.7065;
    leakage_power () { when : "!A"; value : 1430.4180; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1534.9950; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.066905;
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
            "0.0143, 0.0149, 0.0160, 0.0179, 0.0234, 0.0383, 0.0960", \
            "0.0243, 0.0255, 0.0276, 0.0320, 0.0431, 0.0654, 0.1250", \
            "0.0299, 0.0313, 0.0341, 0.0397, 0.0539, 0.0831, 0.1545", \
            "0.0373, 0.0392, 0.0428, 0.0500, 0.0687, 0.1072, 0.2044", \
            "0.0468, 0.0493, 0.0539, 0.0634, 0.0880, 0.1392, 0.2708", \
            "0.0582, 0.0613, 0.0674, 0.0799, 0.1125, 0.1807, 0.3574", \
            "0.0718, 0.0756, 0.0832, 0.0995, 0.1422, 0.2329, 0.4698" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0136, 0.0141, 0.0150, 0.0168, 0.0214, 0.0335, 0.0804", \
            "0.0232, 0.0243, 0.0263, 0.0303, 0.0404, 0.0601, 0.1101", \
            "0.0281, 0.0295, 0.0321, 0.0373, 0.0504, 0.0767, 0.1399", \
            "0.0341, 0.0359, 0.0393, 0.0463, 0.0638, 0.0991, 0.1861", \
            "0.0406, 0.0430, 0.0476, 0.0567, 0.0803, 0.1281, 0.2478", \
            "0.0463, 0.0495, 0.0554, 0.0674, 0.0988, 0.1636, 0.3277", \
            "0.0486, 0.0525, 0.0604, 0.0757, 0.1169, 0.2039, 0.4279" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0085, 0.0089, 0.0096, 0.0114, 0.0181, 0.0394, 0.1250", \
            "0.0211, 0.0220, 0.0235, 0.0267, 0.0351, 0.0519, 0.1259", \
            "0.0299, 0.0310, 0.0330, 0.0370, 0.0476, 0.0698, 0.1363", \
            "0.0450, 0.0463, 0.0489, 0.0541, 0.0679, 0.0968, 0.1716", \
            "0.0707, 0.0724, 0.0761, 0.0828, 0.1012, 0.1392, 0.2392", \
            "0.1168, 0.1189, 0.1238, 0.1323, 0.1565, 0.2078, 0.3405", \
            "0.2051, 0.2076, 0.2117, 0.2219, 0.2542, 0.3215, 0.4979" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0073, 0.0077, 0.0091, 0.0139, 0.0296, 0.0929", \
            "0.0195, 0.0202, 0.0215, 0.0240, 0.0304, 0.0433, 0.0947", \
            "0.0286, 0.0295, 0.0312, 0.0346, 0.0431, 0.0600, 0.1070", \
            "0.0440, 0.0454, 0.0477, 0.0523, 0.0638, 0.0868, 0.1439", \
            "0.0707, 0.0726, 0.0756, 0.0820, 0.0983, 0.1300, 0.2077", \
            "0.1180, 0.1209, 0.1251, 0.1332, 0.1559, 0.2005, 0.3079", \
            "0.2065, 0.2084, 0.2130, 0.2252, 0.2559, 0.3180, 0.4695" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.116575, 0.116789, 0.117250, 0.118277, 0.121365, 0.126210, 0.131010", \
            "0.138635, 0.137991, 0.136852, 0.134903, 0.131466, 0.128370, 0.128850", \
            "0.164481, 0.163527, 0.161784, 0.158517, 0.151710, 0.142866, 0.134610", \
            "0.217721, 0.216446, 0.214079, 0.209391, 0.198508, 0.181241, 0.157320", \
            "0.326413, 0.324752, 0.321648, 0.315505, 0.299953, 0.271632, 0.222480", \
            "0.546525, 0.544476, 0.540692, 0.532999, 0.511978, 0.470500, 0.384030", \
            "0.991652, 0.989312, 0.984687, 0.974500, 0.947824, 0.891092, 0.755520" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.040282, -0.039871, -0.039142, -0.037545, -0.033658, -0.028656, -0.024539", \
            "-0.022833, -0.023354, -0.024262, -0.025813, -0.028302, -0.029493, -0.026866", \
            "0.000919, 0.000067, -0.001509, -0.004475, -0.010642, -0.018045, -0.022864", \
            "0.052206, 0.050932, 0.048561, 0.043938, 0.033086, 0.016092, -0.004694", \
            "0.159456, 0.157743, 0.154458, 0.147917, 0.131557, 0.101628, 0.052144", \
            "0.378810, 0.376605, 0.372460, 0.363818, 0.341331, 0.295911, 0.202261", \
            "0.823107, 0.820526, 0.815467, 0.804557, 0.775540, 0.712834, 0.562065" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 46.6134;
    leakage_power () { when : "!A"; value : 39.7122; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 53.5146; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002724;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.407292;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0205, 0.0326, 0.0562, 0.1082, 0.2682, 0.7130, 2.4887", \
            "0.0386, 0.0587, 0.0859, 0.1379, 0.2981, 0.7430, 2.5188", \
            "0.0480, 0.0746, 0.1114, 0.1679, 0.3280, 0.7728, 2.5487", \
            "0.0607, 0.0961, 0.1461, 0.2231, 0.3884, 0.8330, 2.6087", \
            "0.0771, 0.1243, 0.1917, 0.2983, 0.5092, 0.9542, 2.7292", \
            "0.0973, 0.1602, 0.2508, 0.3958, 0.6918, 1.1976, 2.9708", \
            "0.1206, 0.2040, 0.3257, 0.5216, 0.9281, 1.6346, 3.4566" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0190, 0.0293, 0.0493, 0.0933, 0.2288, 0.6056, 2.1099", \
            "0.0358, 0.0540, 0.0788, 0.1229, 0.2585, 0.6354, 2.1397", \
            "0.0445, 0.0687, 0.1021, 0.1528, 0.2882, 0.6649, 2.1693", \
            "0.0561, 0.0886, 0.1341, 0.2042, 0.3483, 0.7246, 2.2287", \
            "0.0702, 0.1143, 0.1765, 0.2734, 0.4655, 0.8449, 2.3481", \
            "0.0857, 0.1454, 0.2303, 0.3638, 0.6327, 1.0877, 2.5875", \
            "0.1007, 0.1804, 0.2955, 0.4788, 0.8515, 1.4936, 3.0697" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0146, 0.0314, 0.0657, 0.1424, 0.3792, 1.0381, 3.6693", \
            "0.0315, 0.0462, 0.0719, 0.1425, 0.3792, 1.0381, 3.6693", \
            "0.0432, 0.0626, 0.0897, 0.1505, 0.3792, 1.0381, 3.6693", \
            "0.0621, 0.0878, 0.1246, 0.1830, 0.3847, 1.0381, 3.6693", \
            "0.0934, 0.1277, 0.1771, 0.2557, 0.4347, 1.0385, 3.6693", \
            "0.1460, 0.1920, 0.2587, 0.3650, 0.5838, 1.1003, 3.6693", \
            "0.2394, 0.3013, 0.3898, 0.5334, 0.8328, 1.3638, 3.6782" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0116, 0.0245, 0.0513, 0.1112, 0.2962, 0.8110, 2.8668", \
            "0.0277, 0.0397, 0.0588, 0.1119, 0.2962, 0.8110, 2.8668", \
            "0.0394, 0.0553, 0.0774, 0.1217, 0.2962, 0.8110, 2.8668", \
            "0.0588, 0.0803, 0.1102, 0.1569, 0.3055, 0.8110, 2.8668", \
            "0.0908, 0.1208, 0.1619, 0.2259, 0.3619, 0.8145, 2.8668", \
            "0.1457, 0.1873, 0.2447, 0.3327, 0.5108, 0.8922, 2.8668", \
            "0.2424, 0.2994, 0.3802, 0.5024, 0.7491, 1.1776, 2.8947" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.004997, 0.005178, 0.005318, 0.005411, 0.005469, 0.005490, 0.005510", \
            "0.005272, 0.005202, 0.005208, 0.005287, 0.005400, 0.005469, 0.005503", \
            "0.005843, 0.005624, 0.005460, 0.005386, 0.005412, 0.005468, 0.005503", \
            "0.007179, 0.006736, 0.006309, 0.005917, 0.005634, 0.005543, 0.005524", \
            "0.010116, 0.009364, 0.008522, 0.007598, 0.006585, 0.005966, 0.005658", \
            "0.016317, 0.015172, 0.013732, 0.011946, 0.009583, 0.007595, 0.006246", \
            "0.029096, 0.027490, 0.025288, 0.022213, 0.017577, 0.012773, 0.008469" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.000921, -0.000732, -0.000606, -0.000532, -0.000488, -0.000471, -0.000463", \
            "-0.000778, -0.000806, -0.000751, -0.000650, -0.000549, -0.000496, -0.000471", \
            "-0.000244, -0.000449, -0.000564, -0.000582, -0.000534, -0.000493, -0.000469", \
            "0.001069, 0.000600, 0.000182, -0.000142, -0.000344, -0.000416, -0.000444", \
            "0.004004, 0.003187, 0.002281, 0.001365, 0.000480, -0.000033, -0.000313", \
            "0.010221, 0.008995, 0.007417, 0.005486, 0.003165, 0.001408, 0.000230", \
            "0.023029, 0.021357, 0.018979, 0.015596, 0.010639, 0.006044, 0.002234" );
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
    cell_leakage_power : 187.1520;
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
