/* ushertaper leaf slices, SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_ss_1p08V_125C) {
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
  default_max_transition : 0.6408;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss_op) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss_op;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VBN, 0);
  lu_table_template (ut_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408");
    index_2 ("0.001000, 0.010000, 0.023400, 0.064800, 0.180000");
  }
  power_lut_template (ut_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408");
    index_2 ("0.001000, 0.010000, 0.023400, 0.064800, 0.180000");
  }
  cell (ut_inv_1) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 301.8589;
    leakage_power () { when : "!A"; value : 132.9556; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 470.7623; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004780;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0326, 0.0731, 0.1315, 0.3109, 0.8094", \
            "0.0638, 0.1075, 0.1662, 0.3461, 0.8449", \
            "0.0839, 0.1424, 0.2012, 0.3813, 0.8803", \
            "0.1107, 0.1981, 0.2721, 0.4521, 0.9512", \
            "0.1442, 0.2747, 0.3868, 0.5948, 1.0938" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0302, 0.0647, 0.1143, 0.2670, 0.6914", \
            "0.0614, 0.1001, 0.1501, 0.3033, 0.7279", \
            "0.0821, 0.1354, 0.1861, 0.3393, 0.7641", \
            "0.1111, 0.1908, 0.2583, 0.4121, 0.8368", \
            "0.1498, 0.2697, 0.3722, 0.5590, 0.9831" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0237, 0.0795, 0.1626, 0.4193, 1.1336", \
            "0.0372, 0.0807, 0.1626, 0.4193, 1.1336", \
            "0.0547, 0.0929, 0.1644, 0.4193, 1.1336", \
            "0.0834, 0.1320, 0.1873, 0.4194, 1.1336", \
            "0.1281, 0.2019, 0.2646, 0.4492, 1.1336" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0188, 0.0634, 0.1298, 0.3348, 0.9053", \
            "0.0319, 0.0652, 0.1298, 0.3348, 0.9053", \
            "0.0483, 0.0781, 0.1326, 0.3348, 0.9053", \
            "0.0758, 0.1163, 0.1574, 0.3358, 0.9053", \
            "0.1198, 0.1825, 0.2342, 0.3709, 0.9053" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.004818, 0.005024, 0.005078, 0.005079, 0.004886", \
            "0.004619, 0.004803, 0.004928, 0.005032, 0.004933", \
            "0.004630, 0.004732, 0.004845, 0.004983, 0.004957", \
            "0.004752, 0.004736, 0.004789, 0.004917, 0.004977", \
            "0.005114, 0.004926, 0.004869, 0.004891, 0.004978" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000668, -0.000464, -0.000414, -0.000384, -0.000372", \
            "-0.000927, -0.000697, -0.000563, -0.000453, -0.000399", \
            "-0.000928, -0.000785, -0.000651, -0.000504, -0.000422", \
            "-0.000806, -0.000799, -0.000720, -0.000571, -0.000457", \
            "-0.000427, -0.000607, -0.000651, -0.000600, -0.000492" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 603.5704;
    leakage_power () { when : "!A"; value : 265.6422; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 941.4986; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.009088;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0270, 0.0480, 0.0776, 0.1677, 0.4173", \
            "0.0549, 0.0824, 0.1121, 0.2026, 0.4527", \
            "0.0710, 0.1109, 0.1472, 0.2377, 0.4879", \
            "0.0918, 0.1510, 0.2052, 0.3086, 0.5587", \
            "0.1170, 0.2037, 0.2855, 0.4390, 0.7014" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0253, 0.0433, 0.0685, 0.1452, 0.3576", \
            "0.0533, 0.0784, 0.1040, 0.1811, 0.3939", \
            "0.0703, 0.1067, 0.1398, 0.2171, 0.4301", \
            "0.0937, 0.1479, 0.1973, 0.2901, 0.5028", \
            "0.1244, 0.2047, 0.2796, 0.4197, 0.6494" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0166, 0.0445, 0.0861, 0.2147, 0.5724", \
            "0.0323, 0.0508, 0.0869, 0.2147, 0.5724", \
            "0.0478, 0.0702, 0.0980, 0.2147, 0.5724", \
            "0.0728, 0.1058, 0.1363, 0.2293, 0.5724", \
            "0.1118, 0.1627, 0.2080, 0.2962, 0.5841" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0132, 0.0355, 0.0687, 0.1714, 0.4571", \
            "0.0279, 0.0424, 0.0701, 0.1714, 0.4571", \
            "0.0426, 0.0612, 0.0820, 0.1719, 0.4571", \
            "0.0669, 0.0948, 0.1199, 0.1890, 0.4571", \
            "0.1055, 0.1497, 0.1877, 0.2593, 0.4739" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.008423, 0.008845, 0.009012, 0.009122, 0.009047", \
            "0.008141, 0.008367, 0.008593, 0.008887, 0.009013", \
            "0.008215, 0.008302, 0.008450, 0.008737, 0.008960", \
            "0.008519, 0.008429, 0.008445, 0.008607, 0.008865", \
            "0.009333, 0.008985, 0.008803, 0.008692, 0.008798" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.002057, -0.001611, -0.001452, -0.001347, -0.001302", \
            "-0.002457, -0.002159, -0.001890, -0.001582, -0.001402", \
            "-0.002398, -0.002265, -0.002065, -0.001733, -0.001480", \
            "-0.002086, -0.002155, -0.002106, -0.001880, -0.001590", \
            "-0.001239, -0.001573, -0.001745, -0.001816, -0.001660" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 905.4401;
    leakage_power () { when : "!A"; value : 398.6075; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1412.2728; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.013019;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0270, 0.0412, 0.0613, 0.1217, 0.2885", \
            "0.0548, 0.0749, 0.0956, 0.1564, 0.3237", \
            "0.0709, 0.1000, 0.1288, 0.1914, 0.3588", \
            "0.0916, 0.1347, 0.1778, 0.2616, 0.4296", \
            "0.1168, 0.1794, 0.2439, 0.3709, 0.5723" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0254, 0.0376, 0.0547, 0.1062, 0.2483", \
            "0.0534, 0.0717, 0.0900, 0.1419, 0.2845", \
            "0.0704, 0.0969, 0.1232, 0.1779, 0.3206", \
            "0.0937, 0.1332, 0.1725, 0.2489, 0.3933", \
            "0.1244, 0.1825, 0.2418, 0.3579, 0.5402" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0166, 0.0353, 0.0630, 0.1488, 0.3875", \
            "0.0323, 0.0441, 0.0660, 0.1488, 0.3875", \
            "0.0478, 0.0639, 0.0813, 0.1516, 0.3875", \
            "0.0728, 0.0969, 0.1207, 0.1771, 0.3882", \
            "0.1117, 0.1489, 0.1852, 0.2557, 0.4230" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0133, 0.0282, 0.0504, 0.1190, 0.3100", \
            "0.0280, 0.0375, 0.0540, 0.1190, 0.3100", \
            "0.0427, 0.0561, 0.0699, 0.1230, 0.3100", \
            "0.0669, 0.0874, 0.1073, 0.1502, 0.3120", \
            "0.1056, 0.1380, 0.1688, 0.2273, 0.3517" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.012758, 0.013266, 0.013537, 0.013758, 0.013789", \
            "0.012340, 0.012574, 0.012846, 0.013291, 0.013620", \
            "0.012451, 0.012529, 0.012681, 0.013050, 0.013469", \
            "0.012911, 0.012790, 0.012769, 0.012909, 0.013273", \
            "0.014136, 0.013726, 0.013452, 0.013195, 0.013221" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.002687, -0.002145, -0.001879, -0.001674, -0.001579", \
            "-0.003279, -0.002966, -0.002626, -0.002135, -0.001789", \
            "-0.003189, -0.003065, -0.002851, -0.002394, -0.001948", \
            "-0.002720, -0.002818, -0.002806, -0.002579, -0.002146", \
            "-0.001448, -0.001838, -0.002101, -0.002320, -0.002209" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1207.1597;
    leakage_power () { when : "!A"; value : 531.3071; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1883.0124; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.017328;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0256, 0.0365, 0.0518, 0.0973, 0.2225", \
            "0.0524, 0.0691, 0.0861, 0.1319, 0.2576", \
            "0.0672, 0.0915, 0.1163, 0.1669, 0.2927", \
            "0.0863, 0.1220, 0.1590, 0.2326, 0.3635", \
            "0.1092, 0.1606, 0.2156, 0.3270, 0.5047" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0242, 0.0336, 0.0466, 0.0854, 0.1921", \
            "0.0511, 0.0663, 0.0819, 0.1210, 0.2282", \
            "0.0671, 0.0891, 0.1118, 0.1570, 0.2642", \
            "0.0889, 0.1215, 0.1554, 0.2225, 0.3370", \
            "0.1173, 0.1651, 0.2158, 0.3178, 0.4799" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0149, 0.0289, 0.0497, 0.1140, 0.2931", \
            "0.0309, 0.0400, 0.0549, 0.1140, 0.2931", \
            "0.0458, 0.0591, 0.0731, 0.1208, 0.2931", \
            "0.0697, 0.0898, 0.1102, 0.1532, 0.2986", \
            "0.1070, 0.1380, 0.1694, 0.2310, 0.3497" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0119, 0.0231, 0.0398, 0.0912, 0.2344", \
            "0.0268, 0.0347, 0.0455, 0.0913, 0.2344", \
            "0.0410, 0.0522, 0.0639, 0.0993, 0.2344", \
            "0.0644, 0.0815, 0.0986, 0.1332, 0.2423", \
            "0.1015, 0.1287, 0.1556, 0.2070, 0.2973" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.016336, 0.016962, 0.017362, 0.017708, 0.017846", \
            "0.015860, 0.016100, 0.016405, 0.016979, 0.017507", \
            "0.016037, 0.016101, 0.016248, 0.016666, 0.017252", \
            "0.016688, 0.016524, 0.016462, 0.016559, 0.016979", \
            "0.018375, 0.017883, 0.017517, 0.017106, 0.017007" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.004111, -0.003427, -0.003032, -0.002697, -0.002535", \
            "-0.004810, -0.004486, -0.004093, -0.003431, -0.002891", \
            "-0.004655, -0.004546, -0.004331, -0.003787, -0.003144", \
            "-0.003989, -0.004129, -0.004159, -0.003964, -0.003429", \
            "-0.002242, -0.002706, -0.003059, -0.003436, -0.003431" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1810.7572;
    leakage_power () { when : "!A"; value : 796.9687; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2824.5456; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.025570;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0252, 0.0327, 0.0431, 0.0738, 0.1576", \
            "0.0516, 0.0637, 0.0770, 0.1082, 0.1924", \
            "0.0660, 0.0836, 0.1029, 0.1431, 0.2274", \
            "0.0846, 0.1103, 0.1390, 0.1990, 0.2983", \
            "0.1067, 0.1435, 0.1856, 0.2759, 0.4250" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0239, 0.0304, 0.0393, 0.0655, 0.1369", \
            "0.0506, 0.0615, 0.0737, 0.1009, 0.1728", \
            "0.0662, 0.0821, 0.0997, 0.1363, 0.2087", \
            "0.0874, 0.1110, 0.1372, 0.1920, 0.2817", \
            "0.1152, 0.1494, 0.1884, 0.2712, 0.4074" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0144, 0.0237, 0.0375, 0.0805, 0.1999", \
            "0.0305, 0.0373, 0.0457, 0.0817, 0.1999", \
            "0.0452, 0.0547, 0.0656, 0.0937, 0.2002", \
            "0.0687, 0.0833, 0.0992, 0.1327, 0.2170", \
            "0.1054, 0.1278, 0.1525, 0.2028, 0.2872" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0116, 0.0191, 0.0302, 0.0645, 0.1601", \
            "0.0266, 0.0322, 0.0388, 0.0663, 0.1601", \
            "0.0406, 0.0487, 0.0576, 0.0791, 0.1610", \
            "0.0636, 0.0762, 0.0896, 0.1173, 0.1801", \
            "0.1003, 0.1201, 0.1413, 0.1838, 0.2530" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.024251, 0.024984, 0.025544, 0.026177, 0.026530", \
            "0.023577, 0.023821, 0.024151, 0.024897, 0.025784", \
            "0.023862, 0.023907, 0.024039, 0.024495, 0.025330", \
            "0.024862, 0.024656, 0.024530, 0.024528, 0.024964", \
            "0.027429, 0.026857, 0.026359, 0.025678, 0.025286" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.006174, -0.005362, -0.004764, -0.004151, -0.003815", \
            "-0.007162, -0.006834, -0.006393, -0.005484, -0.004546", \
            "-0.006909, -0.006817, -0.006615, -0.005988, -0.005008", \
            "-0.005888, -0.006065, -0.006158, -0.006056, -0.005429", \
            "-0.003237, -0.003768, -0.004244, -0.004892, -0.005170" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 2414.3346;
    leakage_power () { when : "!A"; value : 1062.6228; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 3766.0464; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.033806;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0251, 0.0308, 0.0387, 0.0621, 0.1251", \
            "0.0512, 0.0608, 0.0718, 0.0963, 0.1598", \
            "0.0655, 0.0793, 0.0953, 0.1297, 0.1948", \
            "0.0838, 0.1039, 0.1275, 0.1789, 0.2653", \
            "0.1056, 0.1343, 0.1686, 0.2453, 0.3762" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0239, 0.0288, 0.0357, 0.0556, 0.1093", \
            "0.0504, 0.0590, 0.0690, 0.0909, 0.1451", \
            "0.0658, 0.0784, 0.0929, 0.1241, 0.1811", \
            "0.0869, 0.1053, 0.1269, 0.1737, 0.2524", \
            "0.1143, 0.1410, 0.1729, 0.2434, 0.3630" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0142, 0.0211, 0.0315, 0.0637, 0.1533", \
            "0.0303, 0.0356, 0.0417, 0.0666, 0.1533", \
            "0.0449, 0.0524, 0.0612, 0.0818, 0.1558", \
            "0.0683, 0.0797, 0.0928, 0.1212, 0.1805", \
            "0.1047, 0.1223, 0.1426, 0.1859, 0.2588" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0115, 0.0172, 0.0255, 0.0513, 0.1230", \
            "0.0265, 0.0309, 0.0360, 0.0548, 0.1230", \
            "0.0405, 0.0469, 0.0542, 0.0705, 0.1266", \
            "0.0634, 0.0733, 0.0844, 0.1080, 0.1530", \
            "0.0998, 0.1154, 0.1331, 0.1698, 0.2300" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.032151, 0.032950, 0.033656, 0.034556, 0.035149", \
            "0.031289, 0.031536, 0.031878, 0.032730, 0.033929", \
            "0.031686, 0.031718, 0.031836, 0.032293, 0.033295", \
            "0.033041, 0.032805, 0.032630, 0.032529, 0.032914", \
            "0.036496, 0.035870, 0.035271, 0.034354, 0.033653" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.008244, -0.007354, -0.006593, -0.005692, -0.005141", \
            "-0.009514, -0.009185, -0.008724, -0.007650, -0.006331", \
            "-0.009162, -0.009081, -0.008894, -0.008242, -0.007006", \
            "-0.007784, -0.007986, -0.008125, -0.008122, -0.007498", \
            "-0.004229, -0.004802, -0.005366, -0.006242, -0.006833" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 3621.4938;
    leakage_power () { when : "!A"; value : 1593.9396; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 5649.0480; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.050285;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0252, 0.0290, 0.0345, 0.0504, 0.0928", \
            "0.0511, 0.0578, 0.0660, 0.0846, 0.1273", \
            "0.0652, 0.0749, 0.0868, 0.1139, 0.1623", \
            "0.0833, 0.0973, 0.1148, 0.1552, 0.2264", \
            "0.1049, 0.1248, 0.1500, 0.2096, 0.3172" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0240, 0.0273, 0.0321, 0.0457, 0.0820", \
            "0.0504, 0.0565, 0.0639, 0.0809, 0.1175", \
            "0.0658, 0.0746, 0.0854, 0.1100, 0.1535", \
            "0.0867, 0.0996, 0.1156, 0.1524, 0.2173", \
            "0.1139, 0.1326, 0.1560, 0.2110, 0.3094" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0140, 0.0186, 0.0256, 0.0471, 0.1068", \
            "0.0301, 0.0339, 0.0383, 0.0528, 0.1069", \
            "0.0447, 0.0499, 0.0564, 0.0718, 0.1147", \
            "0.0679, 0.0760, 0.0858, 0.1080, 0.1487", \
            "0.1042, 0.1164, 0.1315, 0.1659, 0.2255" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0115, 0.0153, 0.0210, 0.0383, 0.0862", \
            "0.0266, 0.0297, 0.0335, 0.0445, 0.0865", \
            "0.0406, 0.0451, 0.0505, 0.0631, 0.0953", \
            "0.0635, 0.0704, 0.0788, 0.0974, 0.1306", \
            "0.0998, 0.1107, 0.1240, 0.1534, 0.2031" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.047923, 0.048800, 0.049722, 0.051108, 0.052218", \
            "0.046714, 0.046959, 0.047312, 0.048281, 0.049965", \
            "0.047337, 0.047352, 0.047442, 0.047872, 0.049053", \
            "0.049420, 0.049142, 0.048889, 0.048606, 0.048815", \
            "0.054672, 0.053974, 0.053226, 0.051910, 0.050602" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.012397, -0.011416, -0.010426, -0.008982, -0.007920", \
            "-0.014218, -0.013891, -0.013414, -0.012154, -0.010188", \
            "-0.013664, -0.013599, -0.013438, -0.012797, -0.011241", \
            "-0.011568, -0.011800, -0.012007, -0.012178, -0.011688", \
            "-0.006203, -0.006824, -0.007509, -0.008747, -0.009945" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 4828.6638;
    leakage_power () { when : "!A"; value : 2125.2456; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 7532.0820; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.066785;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0255, 0.0284, 0.0325, 0.0447, 0.0768", \
            "0.0512, 0.0564, 0.0630, 0.0786, 0.1111", \
            "0.0653, 0.0727, 0.0823, 0.1049, 0.1461", \
            "0.0833, 0.0941, 0.1080, 0.1415, 0.2031", \
            "0.1049, 0.1202, 0.1401, 0.1891, 0.2817" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0241, 0.0267, 0.0303, 0.0408, 0.0684", \
            "0.0507, 0.0554, 0.0613, 0.0755, 0.1039", \
            "0.0661, 0.0729, 0.0816, 0.1021, 0.1395", \
            "0.0871, 0.0970, 0.1098, 0.1404, 0.1964", \
            "0.1144, 0.1287, 0.1473, 0.1926, 0.2774" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0140, 0.0174, 0.0227, 0.0388, 0.0837", \
            "0.0302, 0.0330, 0.0367, 0.0466, 0.0847", \
            "0.0447, 0.0487, 0.0539, 0.0665, 0.0962", \
            "0.0679, 0.0741, 0.0819, 0.1004, 0.1349", \
            "0.1042, 0.1135, 0.1255, 0.1542, 0.2058" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0115, 0.0144, 0.0187, 0.0319, 0.0681", \
            "0.0269, 0.0292, 0.0323, 0.0401, 0.0696", \
            "0.0410, 0.0444, 0.0487, 0.0591, 0.0817", \
            "0.0640, 0.0693, 0.0760, 0.0916, 0.1198", \
            "0.1004, 0.1088, 0.1194, 0.1441, 0.1873" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.063770, 0.064689, 0.065713, 0.067528, 0.069191", \
            "0.062182, 0.062426, 0.062783, 0.063813, 0.065835", \
            "0.063045, 0.063046, 0.063112, 0.063501, 0.064747", \
            "0.065881, 0.065568, 0.065253, 0.064810, 0.064806", \
            "0.072978, 0.072225, 0.071363, 0.069710, 0.067824" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.016562, -0.015532, -0.014393, -0.012485, -0.010854", \
            "-0.018923, -0.018599, -0.018118, -0.016765, -0.014312", \
            "-0.018161, -0.018106, -0.017967, -0.017360, -0.015648", \
            "-0.015343, -0.015594, -0.015846, -0.016160, -0.015864", \
            "-0.008169, -0.008818, -0.009580, -0.011092, -0.012835" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 141.6317;
    leakage_power () { when : "!A"; value : 51.8983; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 231.3652; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.003102;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.180000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_5x5) {
          values ( \
            "0.0427, 0.1216, 0.2373, 0.5941, 1.5867", \
            "0.0771, 0.1568, 0.2730, 0.6303, 1.6230", \
            "0.1036, 0.1924, 0.3087, 0.6662, 1.6591", \
            "0.1405, 0.2640, 0.3808, 0.7384, 1.7315", \
            "0.1881, 0.3767, 0.5258, 0.8835, 1.8767" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0400, 0.1107, 0.2142, 0.5337, 1.4223", \
            "0.0750, 0.1468, 0.2509, 0.5706, 1.4594", \
            "0.1022, 0.1833, 0.2874, 0.6073, 1.4962", \
            "0.1419, 0.2562, 0.3612, 0.6812, 1.5701", \
            "0.1972, 0.3713, 0.5094, 0.8296, 1.7185" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0353, 0.1457, 0.3101, 0.8180, 2.2313", \
            "0.0430, 0.1457, 0.3101, 0.8180, 2.2313", \
            "0.0627, 0.1481, 0.3101, 0.8180, 2.2313", \
            "0.0961, 0.1727, 0.3135, 0.8180, 2.2313", \
            "0.1497, 0.2509, 0.3588, 0.8181, 2.2313" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0301, 0.1245, 0.2650, 0.6991, 1.9071", \
            "0.0380, 0.1245, 0.2650, 0.6991, 1.9071", \
            "0.0566, 0.1275, 0.2650, 0.6991, 1.9071", \
            "0.0883, 0.1526, 0.2695, 0.6991, 1.9071", \
            "0.1400, 0.2286, 0.3164, 0.7000, 1.9071" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.003094, 0.003183, 0.003193, 0.003148, 0.002933", \
            "0.002959, 0.003098, 0.003152, 0.003155, 0.002976", \
            "0.002941, 0.003051, 0.003118, 0.003152, 0.003008", \
            "0.002967, 0.003013, 0.003073, 0.003138, 0.003054", \
            "0.003088, 0.003036, 0.003054, 0.003113, 0.003105" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000321, -0.000233, -0.000217, -0.000208, -0.000204", \
            "-0.000482, -0.000323, -0.000266, -0.000229, -0.000213", \
            "-0.000510, -0.000375, -0.000303, -0.000246, -0.000219", \
            "-0.000488, -0.000421, -0.000350, -0.000273, -0.000231", \
            "-0.000362, -0.000405, -0.000375, -0.000304, -0.000248" );
        }
      }
    }
  }
  cell (ut_tap) {
    area : 5.4432;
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
    cell_leakage_power : 10.2945;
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
