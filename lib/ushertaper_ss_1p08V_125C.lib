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
      capacitance : 0.004332;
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
            "0.0323, 0.0727, 0.1310, 0.3104, 0.8089", \
            "0.0634, 0.1071, 0.1658, 0.3457, 0.8445", \
            "0.0835, 0.1421, 0.2009, 0.3808, 0.8798", \
            "0.1103, 0.1977, 0.2717, 0.4517, 0.9508", \
            "0.1438, 0.2742, 0.3864, 0.5944, 1.0934" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0299, 0.0643, 0.1139, 0.2666, 0.6910", \
            "0.0611, 0.0997, 0.1498, 0.3029, 0.7274", \
            "0.0818, 0.1351, 0.1858, 0.3389, 0.7636", \
            "0.1108, 0.1905, 0.2579, 0.4117, 0.8365", \
            "0.1494, 0.2694, 0.3719, 0.5587, 0.9827" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0238, 0.0795, 0.1626, 0.4193, 1.1337", \
            "0.0373, 0.0808, 0.1626, 0.4193, 1.1337", \
            "0.0549, 0.0930, 0.1645, 0.4193, 1.1337", \
            "0.0835, 0.1321, 0.1874, 0.4195, 1.1337", \
            "0.1282, 0.2020, 0.2647, 0.4493, 1.1337" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0189, 0.0634, 0.1298, 0.3348, 0.9054", \
            "0.0320, 0.0653, 0.1298, 0.3348, 0.9054", \
            "0.0485, 0.0783, 0.1327, 0.3348, 0.9054", \
            "0.0760, 0.1165, 0.1576, 0.3358, 0.9054", \
            "0.1199, 0.1827, 0.2344, 0.3710, 0.9054" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.004675, 0.004868, 0.004919, 0.004920, 0.004725", \
            "0.004485, 0.004659, 0.004778, 0.004876, 0.004775", \
            "0.004499, 0.004594, 0.004700, 0.004830, 0.004800", \
            "0.004622, 0.004601, 0.004650, 0.004769, 0.004821", \
            "0.004985, 0.004794, 0.004733, 0.004749, 0.004827" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000553, -0.000361, -0.000314, -0.000285, -0.000273", \
            "-0.000801, -0.000583, -0.000457, -0.000351, -0.000300", \
            "-0.000800, -0.000666, -0.000539, -0.000400, -0.000322", \
            "-0.000677, -0.000676, -0.000603, -0.000463, -0.000355", \
            "-0.000297, -0.000481, -0.000529, -0.000486, -0.000386" );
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
      capacitance : 0.008649;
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
            "0.0268, 0.0477, 0.0773, 0.1674, 0.4170", \
            "0.0546, 0.0821, 0.1118, 0.2024, 0.4524", \
            "0.0707, 0.1106, 0.1469, 0.2374, 0.4876", \
            "0.0915, 0.1507, 0.2049, 0.3083, 0.5585", \
            "0.1166, 0.2034, 0.2852, 0.4387, 0.7011" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0251, 0.0431, 0.0682, 0.1449, 0.3573", \
            "0.0531, 0.0782, 0.1037, 0.1809, 0.3937", \
            "0.0701, 0.1065, 0.1395, 0.2169, 0.4298", \
            "0.0934, 0.1476, 0.1971, 0.2898, 0.5026", \
            "0.1241, 0.2043, 0.2793, 0.4195, 0.6492" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0166, 0.0445, 0.0861, 0.2146, 0.5724", \
            "0.0323, 0.0508, 0.0869, 0.2146, 0.5724", \
            "0.0478, 0.0702, 0.0980, 0.2147, 0.5724", \
            "0.0728, 0.1058, 0.1364, 0.2293, 0.5724", \
            "0.1117, 0.1627, 0.2080, 0.2963, 0.5842" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0132, 0.0355, 0.0687, 0.1714, 0.4571", \
            "0.0279, 0.0424, 0.0701, 0.1714, 0.4571", \
            "0.0426, 0.0612, 0.0820, 0.1718, 0.4571", \
            "0.0669, 0.0948, 0.1200, 0.1890, 0.4571", \
            "0.1055, 0.1497, 0.1878, 0.2593, 0.4739" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.008278, 0.008686, 0.008848, 0.008954, 0.008880", \
            "0.008002, 0.008221, 0.008441, 0.008727, 0.008847", \
            "0.008077, 0.008160, 0.008303, 0.008581, 0.008797", \
            "0.008382, 0.008289, 0.008302, 0.008457, 0.008706", \
            "0.009197, 0.008847, 0.008663, 0.008547, 0.008644" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.001939, -0.001506, -0.001352, -0.001250, -0.001206", \
            "-0.002333, -0.002042, -0.001780, -0.001480, -0.001304", \
            "-0.002273, -0.002144, -0.001950, -0.001627, -0.001381", \
            "-0.001960, -0.002032, -0.001986, -0.001768, -0.001487", \
            "-0.001112, -0.001447, -0.001622, -0.001699, -0.001551" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 905.4407;
    leakage_power () { when : "!A"; value : 398.6086; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1412.2728; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.012580;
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
            "0.0267, 0.0410, 0.0610, 0.1214, 0.2882", \
            "0.0546, 0.0747, 0.0953, 0.1561, 0.3234", \
            "0.0705, 0.0997, 0.1286, 0.1911, 0.3585", \
            "0.0913, 0.1344, 0.1775, 0.2613, 0.4294", \
            "0.1163, 0.1790, 0.2436, 0.3706, 0.5720" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0252, 0.0374, 0.0545, 0.1059, 0.2480", \
            "0.0531, 0.0714, 0.0898, 0.1417, 0.2843", \
            "0.0701, 0.0967, 0.1229, 0.1777, 0.3203", \
            "0.0934, 0.1329, 0.1722, 0.2486, 0.3931", \
            "0.1240, 0.1821, 0.2415, 0.3576, 0.5400" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0166, 0.0352, 0.0629, 0.1487, 0.3875", \
            "0.0323, 0.0441, 0.0660, 0.1487, 0.3875", \
            "0.0478, 0.0639, 0.0813, 0.1516, 0.3875", \
            "0.0727, 0.0968, 0.1207, 0.1771, 0.3882", \
            "0.1116, 0.1489, 0.1851, 0.2557, 0.4230" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0132, 0.0281, 0.0503, 0.1190, 0.3099", \
            "0.0279, 0.0375, 0.0540, 0.1190, 0.3099", \
            "0.0426, 0.0561, 0.0700, 0.1230, 0.3099", \
            "0.0669, 0.0874, 0.1073, 0.1502, 0.3120", \
            "0.1055, 0.1380, 0.1688, 0.2273, 0.3517" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.012603, 0.013100, 0.013365, 0.013582, 0.013610", \
            "0.012193, 0.012422, 0.012688, 0.013125, 0.013447", \
            "0.012305, 0.012380, 0.012528, 0.012889, 0.013299", \
            "0.012766, 0.012642, 0.012619, 0.012753, 0.013109", \
            "0.013991, 0.013579, 0.013305, 0.013044, 0.013063" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.002571, -0.002040, -0.001780, -0.001579, -0.001485", \
            "-0.003156, -0.002850, -0.002515, -0.002033, -0.001693", \
            "-0.003065, -0.002944, -0.002735, -0.002287, -0.001849", \
            "-0.002595, -0.002696, -0.002687, -0.002466, -0.002043", \
            "-0.001322, -0.001714, -0.001978, -0.002202, -0.002099" );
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
      capacitance : 0.016895;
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
            "0.0254, 0.0362, 0.0515, 0.0970, 0.2222", \
            "0.0521, 0.0688, 0.0858, 0.1316, 0.2573", \
            "0.0669, 0.0912, 0.1160, 0.1666, 0.2924", \
            "0.0859, 0.1216, 0.1587, 0.2324, 0.3633", \
            "0.1087, 0.1602, 0.2153, 0.3267, 0.5045" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0240, 0.0334, 0.0464, 0.0851, 0.1918", \
            "0.0509, 0.0661, 0.0817, 0.1208, 0.2279", \
            "0.0667, 0.0888, 0.1115, 0.1568, 0.2639", \
            "0.0885, 0.1212, 0.1550, 0.2222, 0.3367", \
            "0.1169, 0.1647, 0.2154, 0.3175, 0.4796" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0148, 0.0288, 0.0496, 0.1139, 0.2930", \
            "0.0308, 0.0400, 0.0548, 0.1139, 0.2930", \
            "0.0457, 0.0591, 0.0731, 0.1207, 0.2930", \
            "0.0696, 0.0897, 0.1102, 0.1531, 0.2986", \
            "0.1068, 0.1379, 0.1694, 0.2310, 0.3497" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0118, 0.0230, 0.0397, 0.0911, 0.2343", \
            "0.0268, 0.0346, 0.0455, 0.0913, 0.2343", \
            "0.0410, 0.0522, 0.0639, 0.0993, 0.2343", \
            "0.0643, 0.0815, 0.0986, 0.1332, 0.2423", \
            "0.1013, 0.1286, 0.1555, 0.2070, 0.2973" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.016175, 0.016791, 0.017186, 0.017524, 0.017659", \
            "0.015705, 0.015942, 0.016242, 0.016808, 0.017328", \
            "0.015884, 0.015945, 0.016088, 0.016500, 0.017077", \
            "0.016535, 0.016370, 0.016306, 0.016398, 0.016809", \
            "0.018223, 0.017730, 0.017362, 0.016949, 0.016844" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.003997, -0.003322, -0.002934, -0.002604, -0.002444", \
            "-0.004690, -0.004371, -0.003983, -0.003329, -0.002797", \
            "-0.004534, -0.004428, -0.004217, -0.003680, -0.003046", \
            "-0.003868, -0.004009, -0.004041, -0.003852, -0.003326", \
            "-0.002120, -0.002584, -0.002939, -0.003319, -0.003321" );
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
      capacitance : 0.025142;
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
            "0.0249, 0.0323, 0.0427, 0.0735, 0.1572", \
            "0.0512, 0.0634, 0.0767, 0.1079, 0.1921", \
            "0.0656, 0.0832, 0.1026, 0.1428, 0.2271", \
            "0.0841, 0.1098, 0.1386, 0.1987, 0.2980", \
            "0.1061, 0.1430, 0.1852, 0.2755, 0.4247" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0236, 0.0301, 0.0390, 0.0652, 0.1366", \
            "0.0502, 0.0612, 0.0734, 0.1006, 0.1725", \
            "0.0657, 0.0817, 0.0994, 0.1360, 0.2085", \
            "0.0869, 0.1105, 0.1368, 0.1916, 0.2814", \
            "0.1146, 0.1489, 0.1879, 0.2708, 0.4071" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0143, 0.0236, 0.0374, 0.0803, 0.1998", \
            "0.0304, 0.0372, 0.0457, 0.0816, 0.1998", \
            "0.0451, 0.0547, 0.0655, 0.0937, 0.2001", \
            "0.0686, 0.0832, 0.0991, 0.1327, 0.2170", \
            "0.1052, 0.1276, 0.1523, 0.2027, 0.2872" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0115, 0.0190, 0.0301, 0.0644, 0.1600", \
            "0.0265, 0.0322, 0.0388, 0.0662, 0.1600", \
            "0.0405, 0.0486, 0.0576, 0.0790, 0.1609", \
            "0.0635, 0.0761, 0.0895, 0.1172, 0.1801", \
            "0.1000, 0.1199, 0.1412, 0.1837, 0.2529" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.024080, 0.024806, 0.025357, 0.025982, 0.026330", \
            "0.023410, 0.023651, 0.023978, 0.024716, 0.025593", \
            "0.023695, 0.023740, 0.023869, 0.024319, 0.025146", \
            "0.024696, 0.024489, 0.024362, 0.024357, 0.024785", \
            "0.027263, 0.026690, 0.026191, 0.025509, 0.025113" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.006065, -0.005260, -0.004668, -0.004062, -0.003731", \
            "-0.007047, -0.006722, -0.006286, -0.005385, -0.004455", \
            "-0.006794, -0.006703, -0.006503, -0.005883, -0.004913", \
            "-0.005773, -0.005951, -0.006044, -0.005946, -0.005328", \
            "-0.003123, -0.003653, -0.004130, -0.004779, -0.005062" );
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
      capacitance : 0.033384;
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
            "0.0248, 0.0304, 0.0383, 0.0617, 0.1247", \
            "0.0508, 0.0604, 0.0714, 0.0960, 0.1595", \
            "0.0650, 0.0789, 0.0949, 0.1293, 0.1945", \
            "0.0832, 0.1034, 0.1271, 0.1784, 0.2649", \
            "0.1049, 0.1337, 0.1681, 0.2449, 0.3758" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0235, 0.0284, 0.0353, 0.0552, 0.1090", \
            "0.0499, 0.0586, 0.0686, 0.0905, 0.1447", \
            "0.0653, 0.0779, 0.0924, 0.1238, 0.1807", \
            "0.0863, 0.1048, 0.1264, 0.1733, 0.2521", \
            "0.1136, 0.1404, 0.1723, 0.2429, 0.3626" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0140, 0.0209, 0.0314, 0.0636, 0.1532", \
            "0.0301, 0.0355, 0.0416, 0.0665, 0.1532", \
            "0.0447, 0.0523, 0.0611, 0.0818, 0.1557", \
            "0.0680, 0.0796, 0.0927, 0.1211, 0.1804", \
            "0.1044, 0.1220, 0.1424, 0.1858, 0.2587" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0114, 0.0170, 0.0254, 0.0512, 0.1229", \
            "0.0264, 0.0308, 0.0359, 0.0547, 0.1229", \
            "0.0404, 0.0467, 0.0541, 0.0705, 0.1265", \
            "0.0632, 0.0731, 0.0843, 0.1079, 0.1530", \
            "0.0995, 0.1152, 0.1329, 0.1697, 0.2300" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.031969, 0.032762, 0.033470, 0.034350, 0.034936", \
            "0.031109, 0.031355, 0.031694, 0.032539, 0.033728", \
            "0.031507, 0.031537, 0.031654, 0.032107, 0.033100", \
            "0.032860, 0.032625, 0.032449, 0.032346, 0.032726", \
            "0.036313, 0.035688, 0.035091, 0.034173, 0.033469" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.008139, -0.007254, -0.006499, -0.005606, -0.005062", \
            "-0.009404, -0.009078, -0.008620, -0.007554, -0.006244", \
            "-0.009053, -0.008973, -0.008787, -0.008141, -0.006913", \
            "-0.007676, -0.007877, -0.008017, -0.008016, -0.007399", \
            "-0.004123, -0.004695, -0.005258, -0.006134, -0.006728" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 3621.4992;
    leakage_power () { when : "!A"; value : 1593.9396; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 5649.0588; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.049871;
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
            "0.0247, 0.0285, 0.0340, 0.0498, 0.0923", \
            "0.0505, 0.0573, 0.0655, 0.0842, 0.1268", \
            "0.0646, 0.0743, 0.0862, 0.1134, 0.1618", \
            "0.0825, 0.0966, 0.1142, 0.1546, 0.2259", \
            "0.1039, 0.1239, 0.1492, 0.2089, 0.3166" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0235, 0.0268, 0.0315, 0.0452, 0.0814", \
            "0.0498, 0.0560, 0.0634, 0.0805, 0.1170", \
            "0.0652, 0.0740, 0.0848, 0.1095, 0.1530", \
            "0.0859, 0.0989, 0.1149, 0.1519, 0.2168", \
            "0.1130, 0.1317, 0.1552, 0.2103, 0.3089" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0137, 0.0184, 0.0253, 0.0469, 0.1067", \
            "0.0300, 0.0337, 0.0382, 0.0527, 0.1067", \
            "0.0445, 0.0497, 0.0563, 0.0717, 0.1146", \
            "0.0676, 0.0757, 0.0855, 0.1078, 0.1486", \
            "0.1038, 0.1160, 0.1312, 0.1657, 0.2253" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0112, 0.0151, 0.0207, 0.0381, 0.0860", \
            "0.0265, 0.0295, 0.0334, 0.0443, 0.0863", \
            "0.0404, 0.0449, 0.0503, 0.0630, 0.0952", \
            "0.0632, 0.0702, 0.0786, 0.0972, 0.1305", \
            "0.0994, 0.1104, 0.1237, 0.1532, 0.2029" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.047719, 0.048594, 0.049518, 0.050887, 0.051985", \
            "0.046510, 0.046755, 0.047107, 0.048071, 0.049745", \
            "0.047132, 0.047148, 0.047237, 0.047665, 0.048839", \
            "0.049210, 0.048934, 0.048683, 0.048401, 0.048606", \
            "0.054455, 0.053761, 0.053016, 0.051704, 0.050397" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.012297, -0.011319, -0.010334, -0.008901, -0.007850", \
            "-0.014120, -0.013794, -0.013319, -0.012064, -0.010108", \
            "-0.013568, -0.013502, -0.013342, -0.012703, -0.011155", \
            "-0.011477, -0.011707, -0.011912, -0.012082, -0.011596", \
            "-0.006118, -0.006737, -0.007419, -0.008653, -0.009849" );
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
      capacitance : 0.066344;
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
            "0.0249, 0.0277, 0.0319, 0.0440, 0.0761", \
            "0.0505, 0.0557, 0.0624, 0.0780, 0.1105", \
            "0.0645, 0.0720, 0.0816, 0.1042, 0.1455", \
            "0.0824, 0.0932, 0.1072, 0.1408, 0.2024", \
            "0.1039, 0.1191, 0.1391, 0.1883, 0.2809" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0235, 0.0261, 0.0297, 0.0402, 0.0677", \
            "0.0500, 0.0547, 0.0607, 0.0749, 0.1033", \
            "0.0653, 0.0722, 0.0808, 0.1014, 0.1389", \
            "0.0862, 0.0962, 0.1089, 0.1396, 0.1957", \
            "0.1133, 0.1277, 0.1463, 0.1918, 0.2767" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0136, 0.0172, 0.0224, 0.0385, 0.0835", \
            "0.0299, 0.0328, 0.0365, 0.0465, 0.0845", \
            "0.0444, 0.0485, 0.0537, 0.0663, 0.0961", \
            "0.0675, 0.0738, 0.0816, 0.1002, 0.1348", \
            "0.1037, 0.1131, 0.1252, 0.1539, 0.2056" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0112, 0.0141, 0.0184, 0.0316, 0.0679", \
            "0.0267, 0.0290, 0.0321, 0.0399, 0.0694", \
            "0.0407, 0.0442, 0.0485, 0.0589, 0.0816", \
            "0.0636, 0.0690, 0.0757, 0.0913, 0.1197", \
            "0.0999, 0.1084, 0.1190, 0.1438, 0.1871" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.063580, 0.064497, 0.065530, 0.067321, 0.068961", \
            "0.061978, 0.062223, 0.062580, 0.063606, 0.065616", \
            "0.062836, 0.062839, 0.062906, 0.063294, 0.064536", \
            "0.065660, 0.065352, 0.065041, 0.064602, 0.064599", \
            "0.072741, 0.071993, 0.071137, 0.069496, 0.067618" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.016439, -0.015411, -0.014276, -0.012382, -0.010772", \
            "-0.018815, -0.018490, -0.018010, -0.016661, -0.014219", \
            "-0.018059, -0.018002, -0.017861, -0.017255, -0.015549", \
            "-0.015253, -0.015500, -0.015748, -0.016056, -0.015760", \
            "-0.008094, -0.008739, -0.009495, -0.010996, -0.012730" );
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
      capacitance : 0.002915;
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
            "0.0427, 0.1215, 0.2372, 0.5941, 1.5866", \
            "0.0773, 0.1568, 0.2730, 0.6302, 1.6230", \
            "0.1038, 0.1924, 0.3087, 0.6661, 1.6590", \
            "0.1410, 0.2641, 0.3808, 0.7384, 1.7315", \
            "0.1891, 0.3770, 0.5258, 0.8835, 1.8767" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0401, 0.1106, 0.2142, 0.5336, 1.4222", \
            "0.0751, 0.1468, 0.2508, 0.5706, 1.4593", \
            "0.1024, 0.1833, 0.2874, 0.6073, 1.4962", \
            "0.1424, 0.2562, 0.3612, 0.6811, 1.5701", \
            "0.1981, 0.3715, 0.5094, 0.8296, 1.7184" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0358, 0.1462, 0.3106, 0.8185, 2.2318", \
            "0.0435, 0.1462, 0.3106, 0.8185, 2.2318", \
            "0.0631, 0.1486, 0.3106, 0.8185, 2.2318", \
            "0.0967, 0.1732, 0.3140, 0.8185, 2.2318", \
            "0.1505, 0.2513, 0.3593, 0.8186, 2.2318" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0305, 0.1249, 0.2654, 0.6995, 1.9075", \
            "0.0384, 0.1249, 0.2654, 0.6995, 1.9075", \
            "0.0570, 0.1279, 0.2654, 0.6995, 1.9075", \
            "0.0889, 0.1530, 0.2700, 0.6995, 1.9075", \
            "0.1408, 0.2290, 0.3168, 0.7005, 1.9075" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.003037, 0.003121, 0.003131, 0.003084, 0.002870", \
            "0.002907, 0.003040, 0.003091, 0.003092, 0.002913", \
            "0.002890, 0.002994, 0.003058, 0.003090, 0.002945", \
            "0.002915, 0.002959, 0.003016, 0.003077, 0.002992", \
            "0.003037, 0.002983, 0.002999, 0.003055, 0.003043" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000235, -0.000152, -0.000137, -0.000129, -0.000125", \
            "-0.000390, -0.000239, -0.000185, -0.000149, -0.000133", \
            "-0.000418, -0.000289, -0.000220, -0.000165, -0.000139", \
            "-0.000395, -0.000333, -0.000264, -0.000191, -0.000151", \
            "-0.000270, -0.000315, -0.000288, -0.000220, -0.000166" );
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
    cell_leakage_power : 10.2907;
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
