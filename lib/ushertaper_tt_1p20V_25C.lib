/* ushertaper leaf slices, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_tt_1p20V_25C) {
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
    cell_leakage_power : 47.3648;
    leakage_power () { when : "!A"; value : 40.6459; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 54.0836; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004501;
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
            "0.0221, 0.0482, 0.0856, 0.2004, 0.5191", \
            "0.0447, 0.0813, 0.1188, 0.2339, 0.5529", \
            "0.0565, 0.1083, 0.1523, 0.2674, 0.5865", \
            "0.0716, 0.1457, 0.2100, 0.3351, 0.6541", \
            "0.0897, 0.1943, 0.2887, 0.4650, 0.7901" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0203, 0.0413, 0.0712, 0.1628, 0.4172", \
            "0.0436, 0.0757, 0.1061, 0.1980, 0.4527", \
            "0.0567, 0.1026, 0.1412, 0.2332, 0.4879", \
            "0.0746, 0.1415, 0.1983, 0.3043, 0.5588", \
            "0.0983, 0.1946, 0.2794, 0.4351, 0.7014" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0137, 0.0498, 0.1037, 0.2701, 0.7333", \
            "0.0309, 0.0568, 0.1043, 0.2701, 0.7333", \
            "0.0443, 0.0760, 0.1144, 0.2701, 0.7333", \
            "0.0653, 0.1113, 0.1510, 0.2806, 0.7333", \
            "0.0982, 0.1660, 0.2239, 0.3405, 0.7384" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0102, 0.0371, 0.0772, 0.2013, 0.5465", \
            "0.0260, 0.0450, 0.0786, 0.2013, 0.5465", \
            "0.0388, 0.0637, 0.0901, 0.2014, 0.5465", \
            "0.0593, 0.0963, 0.1272, 0.2157, 0.5465", \
            "0.0920, 0.1484, 0.1944, 0.2804, 0.5572" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.005297, 0.005638, 0.005751, 0.005823, 0.005849", \
            "0.005224, 0.005350, 0.005501, 0.005689, 0.005798", \
            "0.005397, 0.005364, 0.005438, 0.005609, 0.005755", \
            "0.005871, 0.005610, 0.005537, 0.005576, 0.005707", \
            "0.007003, 0.006391, 0.006074, 0.005801, 0.005744" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.001095, -0.000739, -0.000640, -0.000579, -0.000555", \
            "-0.001276, -0.001073, -0.000891, -0.000706, -0.000607", \
            "-0.001130, -0.001103, -0.000980, -0.000782, -0.000645", \
            "-0.000682, -0.000905, -0.000932, -0.000830, -0.000687", \
            "0.000427, -0.000174, -0.000460, -0.000659, -0.000658" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 94.7573;
    leakage_power () { when : "!A"; value : 81.3216; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 108.1930; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.008665;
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
            "0.0190, 0.0325, 0.0516, 0.1093, 0.2690", \
            "0.0377, 0.0623, 0.0847, 0.1426, 0.3027", \
            "0.0468, 0.0814, 0.1131, 0.1761, 0.3362", \
            "0.0583, 0.1068, 0.1528, 0.2407, 0.4038", \
            "0.0714, 0.1386, 0.2046, 0.3342, 0.5397" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0178, 0.0287, 0.0440, 0.0901, 0.2175", \
            "0.0374, 0.0591, 0.0787, 0.1251, 0.2529", \
            "0.0480, 0.0789, 0.1069, 0.1603, 0.2881", \
            "0.0623, 0.1066, 0.1478, 0.2253, 0.3590", \
            "0.0810, 0.1437, 0.2039, 0.3198, 0.5005" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0099, 0.0277, 0.0547, 0.1382, 0.3704", \
            "0.0267, 0.0417, 0.0607, 0.1382, 0.3704", \
            "0.0384, 0.0595, 0.0791, 0.1439, 0.3704", \
            "0.0567, 0.0876, 0.1157, 0.1739, 0.3731", \
            "0.0859, 0.1306, 0.1725, 0.2519, 0.4161" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0077, 0.0207, 0.0408, 0.1030, 0.2761", \
            "0.0228, 0.0346, 0.0478, 0.1031, 0.2761", \
            "0.0340, 0.0509, 0.0662, 0.1106, 0.2761", \
            "0.0520, 0.0775, 0.0998, 0.1429, 0.2817", \
            "0.0813, 0.1196, 0.1537, 0.2163, 0.3306" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.009599, 0.010180, 0.010481, 0.010718, 0.010828", \
            "0.009638, 0.009730, 0.009922, 0.010300, 0.010628", \
            "0.010056, 0.009913, 0.009932, 0.010152, 0.010496", \
            "0.011105, 0.010630, 0.010389, 0.010255, 0.010411", \
            "0.013513, 0.012541, 0.011895, 0.011140, 0.010711" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.003100, -0.002437, -0.002145, -0.001938, -0.001847", \
            "-0.003252, -0.003061, -0.002780, -0.002343, -0.002033", \
            "-0.002878, -0.002954, -0.002856, -0.002521, -0.002153", \
            "-0.001870, -0.002308, -0.002495, -0.002505, -0.002249", \
            "0.000501, -0.000468, -0.001092, -0.001755, -0.002025" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 142.1412;
    leakage_power () { when : "!A"; value : 121.9824; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 162.3000; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.012644;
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
            "0.0189, 0.0281, 0.0410, 0.0799, 0.1867", \
            "0.0375, 0.0556, 0.0734, 0.1130, 0.2202", \
            "0.0466, 0.0718, 0.0970, 0.1465, 0.2537", \
            "0.0579, 0.0930, 0.1293, 0.2015, 0.3213", \
            "0.0710, 0.1194, 0.1706, 0.2761, 0.4480" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0178, 0.0253, 0.0357, 0.0667, 0.1522", \
            "0.0373, 0.0533, 0.0689, 0.1017, 0.1874", \
            "0.0479, 0.0705, 0.0929, 0.1363, 0.2226", \
            "0.0621, 0.0943, 0.1270, 0.1911, 0.2936", \
            "0.0807, 0.1261, 0.1732, 0.2684, 0.4206" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0099, 0.0216, 0.0397, 0.0954, 0.2504", \
            "0.0267, 0.0376, 0.0493, 0.0965, 0.2504", \
            "0.0382, 0.0537, 0.0691, 0.1079, 0.2504", \
            "0.0564, 0.0790, 0.1014, 0.1459, 0.2634", \
            "0.0856, 0.1180, 0.1511, 0.2164, 0.3270" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0077, 0.0163, 0.0297, 0.0713, 0.1872", \
            "0.0228, 0.0314, 0.0401, 0.0733, 0.1872", \
            "0.0340, 0.0464, 0.0585, 0.0858, 0.1876", \
            "0.0520, 0.0708, 0.0887, 0.1234, 0.2041", \
            "0.0811, 0.1092, 0.1366, 0.1888, 0.2722" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.014483, 0.015157, 0.015616, 0.016053, 0.016279", \
            "0.014554, 0.014626, 0.014815, 0.015305, 0.015863", \
            "0.015187, 0.014994, 0.014957, 0.015147, 0.015632", \
            "0.016770, 0.016203, 0.015835, 0.015504, 0.015570", \
            "0.020392, 0.019274, 0.018396, 0.017214, 0.016324" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.004192, -0.003405, -0.002937, -0.002540, -0.002348", \
            "-0.004402, -0.004226, -0.003919, -0.003298, -0.002735", \
            "-0.003836, -0.003958, -0.003907, -0.003541, -0.002961", \
            "-0.002318, -0.002845, -0.003156, -0.003338, -0.003081", \
            "0.001244, 0.000132, -0.000727, -0.001818, -0.002494" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 189.4974;
    leakage_power () { when : "!A"; value : 162.6300; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 216.3648; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.016811;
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
            "0.0182, 0.0252, 0.0350, 0.0644, 0.1446", \
            "0.0356, 0.0506, 0.0658, 0.0975, 0.1780", \
            "0.0440, 0.0647, 0.0863, 0.1295, 0.2115", \
            "0.0544, 0.0830, 0.1137, 0.1766, 0.2791", \
            "0.0662, 0.1054, 0.1484, 0.2394, 0.3909" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0172, 0.0230, 0.0309, 0.0543, 0.1185", \
            "0.0357, 0.0489, 0.0623, 0.0892, 0.1536", \
            "0.0455, 0.0642, 0.0834, 0.1214, 0.1888", \
            "0.0588, 0.0852, 0.1130, 0.1691, 0.2592", \
            "0.0762, 0.1131, 0.1529, 0.2355, 0.3702" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0092, 0.0177, 0.0312, 0.0730, 0.1893", \
            "0.0255, 0.0345, 0.0438, 0.0761, 0.1893", \
            "0.0366, 0.0494, 0.0624, 0.0912, 0.1908", \
            "0.0541, 0.0726, 0.0919, 0.1303, 0.2124", \
            "0.0823, 0.1088, 0.1369, 0.1940, 0.2875" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0071, 0.0133, 0.0234, 0.0546, 0.1415", \
            "0.0219, 0.0290, 0.0364, 0.0587, 0.1415", \
            "0.0327, 0.0430, 0.0534, 0.0746, 0.1444", \
            "0.0500, 0.0656, 0.0811, 0.1114, 0.1688", \
            "0.0782, 0.1014, 0.1250, 0.1710, 0.2440" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.018769, 0.019538, 0.020162, 0.020806, 0.021188", \
            "0.018973, 0.019019, 0.019192, 0.019741, 0.020512", \
            "0.019860, 0.019605, 0.019506, 0.019633, 0.020198", \
            "0.022032, 0.021355, 0.020862, 0.020324, 0.020232", \
            "0.026942, 0.025661, 0.024562, 0.022968, 0.021588" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.006225, -0.005300, -0.004645, -0.004017, -0.003693", \
            "-0.006372, -0.006221, -0.005911, -0.005157, -0.004332", \
            "-0.005570, -0.005751, -0.005756, -0.005412, -0.004664", \
            "-0.003482, -0.004116, -0.004552, -0.004929, -0.004753", \
            "0.001353, 0.000077, -0.001006, -0.002515, -0.003654" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 284.2770;
    leakage_power () { when : "!A"; value : 243.9708; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 324.5832; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.024957;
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
            "0.0181, 0.0228, 0.0295, 0.0493, 0.1031", \
            "0.0350, 0.0459, 0.0577, 0.0824, 0.1364", \
            "0.0431, 0.0581, 0.0747, 0.1098, 0.1698", \
            "0.0532, 0.0737, 0.0972, 0.1478, 0.2329", \
            "0.0646, 0.0926, 0.1251, 0.1972, 0.3226" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0172, 0.0211, 0.0265, 0.0424, 0.0855", \
            "0.0353, 0.0449, 0.0553, 0.0769, 0.1205", \
            "0.0449, 0.0584, 0.0733, 0.1043, 0.1556", \
            "0.0579, 0.0768, 0.0982, 0.1436, 0.2189", \
            "0.0748, 0.1012, 0.1315, 0.1976, 0.3099" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0089, 0.0144, 0.0234, 0.0513, 0.1289", \
            "0.0251, 0.0316, 0.0388, 0.0580, 0.1289", \
            "0.0360, 0.0453, 0.0554, 0.0771, 0.1357", \
            "0.0533, 0.0666, 0.0815, 0.1126, 0.1675", \
            "0.0812, 0.1001, 0.1216, 0.1678, 0.2447" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0070, 0.0110, 0.0177, 0.0385, 0.0965", \
            "0.0217, 0.0269, 0.0325, 0.0461, 0.0968", \
            "0.0323, 0.0399, 0.0479, 0.0648, 0.1053", \
            "0.0494, 0.0608, 0.0730, 0.0977, 0.1391", \
            "0.0774, 0.0941, 0.1125, 0.1503, 0.2111" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.027946, 0.028797, 0.029596, 0.030696, 0.031436", \
            "0.028313, 0.028323, 0.028464, 0.029044, 0.030145", \
            "0.029677, 0.029352, 0.029154, 0.029136, 0.029731", \
            "0.032984, 0.032190, 0.031511, 0.030604, 0.030124", \
            "0.040405, 0.038963, 0.037559, 0.035268, 0.032936" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.009362, -0.008313, -0.007389, -0.006293, -0.005635", \
            "-0.009486, -0.009363, -0.009071, -0.008183, -0.006887", \
            "-0.008252, -0.008494, -0.008587, -0.008348, -0.007406", \
            "-0.005079, -0.005819, -0.006433, -0.007165, -0.007282", \
            "0.002221, 0.000795, -0.000591, -0.002801, -0.004870" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 379.0080;
    leakage_power () { when : "!A"; value : 325.2696; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 432.7464; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.033098;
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
            "0.0181, 0.0216, 0.0268, 0.0418, 0.0824", \
            "0.0348, 0.0433, 0.0531, 0.0742, 0.1155", \
            "0.0429, 0.0545, 0.0682, 0.0981, 0.1490", \
            "0.0528, 0.0688, 0.0879, 0.1307, 0.2050", \
            "0.0641, 0.0858, 0.1121, 0.1725, 0.2811" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0172, 0.0202, 0.0244, 0.0365, 0.0690", \
            "0.0352, 0.0428, 0.0514, 0.0699, 0.1039", \
            "0.0448, 0.0553, 0.0676, 0.0941, 0.1388", \
            "0.0576, 0.0724, 0.0899, 0.1285, 0.1944", \
            "0.0744, 0.0950, 0.1196, 0.1753, 0.2731" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0089, 0.0128, 0.0195, 0.0404, 0.0987", \
            "0.0250, 0.0300, 0.0359, 0.0499, 0.0996", \
            "0.0358, 0.0430, 0.0514, 0.0696, 0.1105", \
            "0.0530, 0.0634, 0.0756, 0.1021, 0.1480", \
            "0.0807, 0.0955, 0.1130, 0.1522, 0.2193" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0070, 0.0099, 0.0149, 0.0306, 0.0741", \
            "0.0217, 0.0258, 0.0304, 0.0407, 0.0758", \
            "0.0323, 0.0382, 0.0449, 0.0592, 0.0879", \
            "0.0493, 0.0582, 0.0683, 0.0896, 0.1253", \
            "0.0771, 0.0902, 0.1054, 0.1378, 0.1914" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.037103, 0.037995, 0.038950, 0.040422, 0.041578", \
            "0.037648, 0.037636, 0.037742, 0.038308, 0.039631", \
            "0.039505, 0.039126, 0.038851, 0.038684, 0.039206", \
            "0.043960, 0.043086, 0.042261, 0.041024, 0.040126", \
            "0.053905, 0.052361, 0.050734, 0.047852, 0.044618" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.012505, -0.011387, -0.010272, -0.008726, -0.007667", \
            "-0.012596, -0.012494, -0.012227, -0.011293, -0.009622", \
            "-0.010927, -0.011209, -0.011373, -0.011262, -0.010261", \
            "-0.006665, -0.007473, -0.008221, -0.009267, -0.009750", \
            "0.003099, 0.001583, -0.000014, -0.002808, -0.005768" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 568.5138;
    leakage_power () { when : "!A"; value : 487.9044; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 649.1232; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.049385;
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
            "0.0182, 0.0206, 0.0241, 0.0344, 0.0618", \
            "0.0348, 0.0408, 0.0481, 0.0647, 0.0948", \
            "0.0428, 0.0509, 0.0611, 0.0845, 0.1262", \
            "0.0528, 0.0638, 0.0778, 0.1109, 0.1715", \
            "0.0641, 0.0790, 0.0981, 0.1443, 0.2316" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0174, 0.0194, 0.0223, 0.0307, 0.0527", \
            "0.0354, 0.0407, 0.0472, 0.0617, 0.0875", \
            "0.0450, 0.0524, 0.0615, 0.0823, 0.1190", \
            "0.0578, 0.0682, 0.0810, 0.1111, 0.1651", \
            "0.0746, 0.0889, 0.1069, 0.1498, 0.2291" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0088, 0.0114, 0.0158, 0.0297, 0.0685", \
            "0.0249, 0.0284, 0.0328, 0.0429, 0.0723", \
            "0.0357, 0.0407, 0.0469, 0.0611, 0.0881", \
            "0.0528, 0.0600, 0.0690, 0.0899, 0.1269", \
            "0.0806, 0.0907, 0.1036, 0.1339, 0.1889" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0071, 0.0089, 0.0122, 0.0228, 0.0519", \
            "0.0219, 0.0247, 0.0281, 0.0361, 0.0565", \
            "0.0325, 0.0367, 0.0417, 0.0528, 0.0731", \
            "0.0495, 0.0558, 0.0633, 0.0802, 0.1093", \
            "0.0774, 0.0865, 0.0977, 0.1233, 0.1677" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.055378, 0.056318, 0.057462, 0.059550, 0.061591", \
            "0.056337, 0.056281, 0.056340, 0.056825, 0.058368", \
            "0.059202, 0.058747, 0.058342, 0.057892, 0.058151", \
            "0.066006, 0.065015, 0.063965, 0.062155, 0.060421", \
            "0.081034, 0.079358, 0.077418, 0.073574, 0.068678" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.018807, -0.017616, -0.016260, -0.013944, -0.011977", \
            "-0.018806, -0.018734, -0.018512, -0.017590, -0.015426", \
            "-0.016257, -0.016593, -0.016863, -0.016995, -0.016098", \
            "-0.009811, -0.010701, -0.011639, -0.013206, -0.014453", \
            "0.004879, 0.003261, 0.001388, -0.002311, -0.006894" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 758.0220;
    leakage_power () { when : "!A"; value : 650.5344; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 865.5096; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.065673;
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
            "0.0185, 0.0203, 0.0230, 0.0309, 0.0516", \
            "0.0350, 0.0396, 0.0455, 0.0593, 0.0846", \
            "0.0431, 0.0493, 0.0573, 0.0767, 0.1126", \
            "0.0531, 0.0616, 0.0726, 0.0998, 0.1516", \
            "0.0646, 0.0760, 0.0910, 0.1286, 0.2024" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0176, 0.0192, 0.0214, 0.0278, 0.0446", \
            "0.0358, 0.0399, 0.0451, 0.0572, 0.0793", \
            "0.0455, 0.0512, 0.0584, 0.0757, 0.1074", \
            "0.0585, 0.0664, 0.0766, 0.1014, 0.1478", \
            "0.0755, 0.0864, 0.1006, 0.1357, 0.2032" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0089, 0.0107, 0.0140, 0.0244, 0.0536", \
            "0.0249, 0.0276, 0.0311, 0.0396, 0.0598", \
            "0.0357, 0.0396, 0.0445, 0.0563, 0.0785", \
            "0.0529, 0.0584, 0.0656, 0.0828, 0.1146", \
            "0.0809, 0.0886, 0.0986, 0.1235, 0.1707" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0072, 0.0086, 0.0110, 0.0189, 0.0411", \
            "0.0222, 0.0244, 0.0271, 0.0336, 0.0481", \
            "0.0329, 0.0361, 0.0401, 0.0495, 0.0666", \
            "0.0501, 0.0549, 0.0609, 0.0750, 0.1001", \
            "0.0781, 0.0851, 0.0940, 0.1152, 0.1537" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.073716, 0.074678, 0.075896, 0.078454, 0.081358", \
            "0.075068, 0.074980, 0.074988, 0.075394, 0.076984", \
            "0.079007, 0.078483, 0.077967, 0.077250, 0.077185", \
            "0.088259, 0.087167, 0.085930, 0.083609, 0.081056", \
            "0.108466, 0.106687, 0.104518, 0.099887, 0.093448" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.025127, -0.023905, -0.022404, -0.019494, -0.016577", \
            "-0.025001, -0.024949, -0.024766, -0.023901, -0.021485", \
            "-0.021559, -0.021932, -0.022280, -0.022624, -0.021954", \
            "-0.012927, -0.013867, -0.014931, -0.016910, -0.018885", \
            "0.006673, 0.005001, 0.002959, -0.001400, -0.007400" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 24.2174;
    leakage_power () { when : "!A"; value : 17.6072; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 30.8276; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002685;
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
            "0.0275, 0.0782, 0.1520, 0.3794, 1.0119", \
            "0.0551, 0.1118, 0.1860, 0.4138, 1.0464", \
            "0.0714, 0.1459, 0.2201, 0.4479, 1.0806", \
            "0.0927, 0.2017, 0.2888, 0.5167, 1.1495", \
            "0.1188, 0.2780, 0.4075, 0.6550, 1.2877" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0251, 0.0672, 0.1284, 0.3171, 0.8418", \
            "0.0530, 0.1021, 0.1636, 0.3525, 0.8774", \
            "0.0702, 0.1370, 0.1988, 0.3878, 0.9127", \
            "0.0940, 0.1922, 0.2701, 0.4589, 0.9837", \
            "0.1259, 0.2708, 0.3872, 0.6020, 1.1264" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0198, 0.0910, 0.1971, 0.5247, 1.4365", \
            "0.0356, 0.0921, 0.1971, 0.5247, 1.4365", \
            "0.0514, 0.1034, 0.1978, 0.5247, 1.4365", \
            "0.0765, 0.1415, 0.2170, 0.5247, 1.4365", \
            "0.1149, 0.2117, 0.2895, 0.5440, 1.4365" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0156, 0.0717, 0.1553, 0.4135, 1.1320", \
            "0.0308, 0.0735, 0.1553, 0.4135, 1.1320", \
            "0.0456, 0.0860, 0.1572, 0.4135, 1.1320", \
            "0.0697, 0.1236, 0.1790, 0.4135, 1.1320", \
            "0.1075, 0.1893, 0.2529, 0.4398, 1.1320" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.003236, 0.003416, 0.003455, 0.003476, 0.003479", \
            "0.003128, 0.003271, 0.003361, 0.003436, 0.003469", \
            "0.003177, 0.003230, 0.003311, 0.003404, 0.003456", \
            "0.003352, 0.003266, 0.003289, 0.003368, 0.003437", \
            "0.003805, 0.003506, 0.003407, 0.003381, 0.003425" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000512, -0.000335, -0.000303, -0.000285, -0.000278", \
            "-0.000671, -0.000487, -0.000394, -0.000325, -0.000293", \
            "-0.000636, -0.000542, -0.000447, -0.000354, -0.000306", \
            "-0.000473, -0.000528, -0.000480, -0.000388, -0.000323", \
            "-0.000030, -0.000314, -0.000389, -0.000383, -0.000333" );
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
    cell_leakage_power : 42.1721;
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
