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
    cell_leakage_power : 47.3765;
    leakage_power () { when : "!A"; value : 40.6586; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 54.0943; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004525;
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
            "0.0231, 0.0490, 0.0864, 0.2012, 0.5199", \
            "0.0469, 0.0822, 0.1197, 0.2347, 0.5537", \
            "0.0597, 0.1097, 0.1532, 0.2683, 0.5873", \
            "0.0762, 0.1479, 0.2113, 0.3359, 0.6549", \
            "0.0960, 0.1975, 0.2908, 0.4661, 0.7909" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0211, 0.0419, 0.0718, 0.1634, 0.4179", \
            "0.0455, 0.0765, 0.1068, 0.1987, 0.4534", \
            "0.0596, 0.1039, 0.1420, 0.2339, 0.4886", \
            "0.0788, 0.1434, 0.1995, 0.3049, 0.5595", \
            "0.1043, 0.1976, 0.2812, 0.4360, 0.7021" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0153, 0.0514, 0.1053, 0.2717, 0.7349", \
            "0.0324, 0.0581, 0.1059, 0.2717, 0.7349", \
            "0.0465, 0.0771, 0.1158, 0.2717, 0.7349", \
            "0.0685, 0.1128, 0.1521, 0.2821, 0.7349", \
            "0.1027, 0.1682, 0.2254, 0.3417, 0.7398" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0114, 0.0383, 0.0785, 0.2025, 0.5478", \
            "0.0273, 0.0459, 0.0798, 0.2025, 0.5478", \
            "0.0406, 0.0646, 0.0911, 0.2026, 0.5478", \
            "0.0619, 0.0976, 0.1280, 0.2168, 0.5478", \
            "0.0959, 0.1503, 0.1956, 0.2812, 0.5584" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.005792, 0.006088, 0.006189, 0.006256, 0.006280", \
            "0.005700, 0.005817, 0.005956, 0.006131, 0.006234", \
            "0.005861, 0.005832, 0.005899, 0.006057, 0.006193", \
            "0.006319, 0.006075, 0.006001, 0.006032, 0.006151", \
            "0.007426, 0.006848, 0.006537, 0.006261, 0.006196" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000963, -0.000658, -0.000568, -0.000512, -0.000489", \
            "-0.001163, -0.000973, -0.000805, -0.000632, -0.000539", \
            "-0.001029, -0.001001, -0.000887, -0.000703, -0.000575", \
            "-0.000598, -0.000806, -0.000835, -0.000744, -0.000612", \
            "0.000484, -0.000082, -0.000363, -0.000567, -0.000577" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 94.7488;
    leakage_power () { when : "!A"; value : 81.3174; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 108.1801; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.009032;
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
            "0.0197, 0.0331, 0.0522, 0.1099, 0.2696", \
            "0.0397, 0.0633, 0.0853, 0.1432, 0.3032", \
            "0.0496, 0.0829, 0.1141, 0.1767, 0.3368", \
            "0.0622, 0.1090, 0.1543, 0.2414, 0.4044", \
            "0.0768, 0.1418, 0.2068, 0.3354, 0.5403" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0184, 0.0292, 0.0445, 0.0905, 0.2180", \
            "0.0391, 0.0600, 0.0793, 0.1256, 0.2534", \
            "0.0505, 0.0802, 0.1078, 0.1608, 0.2886", \
            "0.0659, 0.1086, 0.1491, 0.2260, 0.3595", \
            "0.0861, 0.1467, 0.2059, 0.3209, 0.5010" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0110, 0.0289, 0.0559, 0.1393, 0.3715", \
            "0.0280, 0.0424, 0.0617, 0.1393, 0.3715", \
            "0.0402, 0.0605, 0.0799, 0.1448, 0.3715", \
            "0.0593, 0.0891, 0.1167, 0.1747, 0.3741", \
            "0.0897, 0.1328, 0.1740, 0.2528, 0.4170" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0084, 0.0216, 0.0417, 0.1039, 0.2770", \
            "0.0239, 0.0352, 0.0484, 0.1040, 0.2770", \
            "0.0355, 0.0517, 0.0668, 0.1114, 0.2770", \
            "0.0543, 0.0788, 0.1007, 0.1434, 0.2825", \
            "0.0846, 0.1214, 0.1549, 0.2170, 0.3313" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.010333, 0.010860, 0.011138, 0.011361, 0.011467", \
            "0.010319, 0.010413, 0.010597, 0.010959, 0.011275", \
            "0.010716, 0.010589, 0.010608, 0.010818, 0.011148", \
            "0.011733, 0.011293, 0.011060, 0.010925, 0.011070", \
            "0.014098, 0.013181, 0.012554, 0.011809, 0.011377" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.002885, -0.002291, -0.002022, -0.001826, -0.001739", \
            "-0.003097, -0.002907, -0.002638, -0.002220, -0.001920", \
            "-0.002747, -0.002808, -0.002712, -0.002391, -0.002036", \
            "-0.001772, -0.002176, -0.002356, -0.002369, -0.002126", \
            "0.000552, -0.000360, -0.000964, -0.001618, -0.001895" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 142.1448;
    leakage_power () { when : "!A"; value : 121.9896; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 162.3000; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.013155;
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
            "0.0197, 0.0287, 0.0417, 0.0805, 0.1873", \
            "0.0395, 0.0568, 0.0742, 0.1137, 0.2208", \
            "0.0494, 0.0736, 0.0982, 0.1472, 0.2543", \
            "0.0619, 0.0956, 0.1311, 0.2025, 0.3219", \
            "0.0765, 0.1231, 0.1733, 0.2777, 0.4489" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0184, 0.0258, 0.0362, 0.0672, 0.1527", \
            "0.0391, 0.0544, 0.0696, 0.1022, 0.1879", \
            "0.0505, 0.0721, 0.0939, 0.1369, 0.2231", \
            "0.0658, 0.0967, 0.1286, 0.1920, 0.2941", \
            "0.0859, 0.1295, 0.1757, 0.2698, 0.4213" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0109, 0.0228, 0.0408, 0.0965, 0.2515", \
            "0.0280, 0.0384, 0.0502, 0.0976, 0.2515", \
            "0.0401, 0.0549, 0.0699, 0.1088, 0.2515", \
            "0.0592, 0.0808, 0.1026, 0.1467, 0.2644", \
            "0.0895, 0.1206, 0.1529, 0.2174, 0.3278" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0084, 0.0171, 0.0306, 0.0722, 0.1881", \
            "0.0239, 0.0321, 0.0407, 0.0741, 0.1881", \
            "0.0355, 0.0474, 0.0592, 0.0865, 0.1885", \
            "0.0543, 0.0722, 0.0897, 0.1240, 0.2049", \
            "0.0845, 0.1113, 0.1381, 0.1897, 0.2727" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.015702, 0.016317, 0.016741, 0.017153, 0.017370", \
            "0.015689, 0.015768, 0.015952, 0.016425, 0.016966", \
            "0.016287, 0.016118, 0.016087, 0.016272, 0.016742", \
            "0.017822, 0.017301, 0.016951, 0.016627, 0.016686", \
            "0.021377, 0.020331, 0.019486, 0.018329, 0.017444" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.003948, -0.003241, -0.002812, -0.002437, -0.002253", \
            "-0.004254, -0.004074, -0.003776, -0.003177, -0.002632", \
            "-0.003726, -0.003826, -0.003771, -0.003414, -0.002851", \
            "-0.002262, -0.002741, -0.003035, -0.003211, -0.002964", \
            "0.001229, 0.000190, -0.000634, -0.001699, -0.002372" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 189.5034;
    leakage_power () { when : "!A"; value : 162.6300; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 216.3768; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.017662;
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
            "0.0189, 0.0258, 0.0356, 0.0649, 0.1451", \
            "0.0375, 0.0518, 0.0666, 0.0980, 0.1785", \
            "0.0467, 0.0665, 0.0875, 0.1302, 0.2120", \
            "0.0581, 0.0856, 0.1156, 0.1777, 0.2796", \
            "0.0713, 0.1090, 0.1511, 0.2411, 0.3918" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0178, 0.0234, 0.0313, 0.0548, 0.1189", \
            "0.0374, 0.0500, 0.0630, 0.0896, 0.1541", \
            "0.0480, 0.0658, 0.0845, 0.1221, 0.1892", \
            "0.0623, 0.0876, 0.1147, 0.1701, 0.2596", \
            "0.0810, 0.1165, 0.1554, 0.2370, 0.3710" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0100, 0.0187, 0.0322, 0.0740, 0.1903", \
            "0.0267, 0.0353, 0.0444, 0.0770, 0.1903", \
            "0.0384, 0.0505, 0.0633, 0.0919, 0.1918", \
            "0.0566, 0.0744, 0.0931, 0.1311, 0.2132", \
            "0.0859, 0.1113, 0.1387, 0.1951, 0.2882" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0078, 0.0141, 0.0242, 0.0554, 0.1423", \
            "0.0229, 0.0297, 0.0369, 0.0594, 0.1423", \
            "0.0341, 0.0440, 0.0541, 0.0751, 0.1452", \
            "0.0522, 0.0670, 0.0822, 0.1120, 0.1694", \
            "0.0814, 0.1035, 0.1265, 0.1720, 0.2445" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.020222, 0.020933, 0.021515, 0.022120, 0.022490", \
            "0.020312, 0.020369, 0.020542, 0.021078, 0.021827", \
            "0.021153, 0.020930, 0.020842, 0.020969, 0.021522", \
            "0.023262, 0.022642, 0.022175, 0.021654, 0.021560", \
            "0.028088, 0.026889, 0.025837, 0.024281, 0.022915" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.005901, -0.005060, -0.004458, -0.003867, -0.003554", \
            "-0.006183, -0.006022, -0.005717, -0.004984, -0.004182", \
            "-0.005431, -0.005582, -0.005578, -0.005237, -0.004507", \
            "-0.003412, -0.003990, -0.004399, -0.004760, -0.004590", \
            "0.001332, 0.000140, -0.000895, -0.002363, -0.003490" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 284.2686;
    leakage_power () { when : "!A"; value : 243.9624; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 324.5748; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.026293;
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
            "0.0187, 0.0233, 0.0300, 0.0498, 0.1036", \
            "0.0369, 0.0472, 0.0586, 0.0829, 0.1368", \
            "0.0457, 0.0600, 0.0761, 0.1106, 0.1703", \
            "0.0568, 0.0764, 0.0992, 0.1491, 0.2336", \
            "0.0696, 0.0964, 0.1280, 0.1991, 0.3236" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0176, 0.0215, 0.0269, 0.0428, 0.0858", \
            "0.0369, 0.0460, 0.0561, 0.0774, 0.1208", \
            "0.0472, 0.0601, 0.0745, 0.1050, 0.1560", \
            "0.0612, 0.0793, 0.1001, 0.1448, 0.2194", \
            "0.0795, 0.1048, 0.1343, 0.1993, 0.3108" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0097, 0.0153, 0.0243, 0.0522, 0.1298", \
            "0.0263, 0.0325, 0.0395, 0.0587, 0.1298", \
            "0.0377, 0.0465, 0.0564, 0.0776, 0.1365", \
            "0.0558, 0.0685, 0.0829, 0.1135, 0.1682", \
            "0.0847, 0.1028, 0.1237, 0.1691, 0.2455" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0076, 0.0117, 0.0184, 0.0393, 0.0973", \
            "0.0227, 0.0276, 0.0330, 0.0467, 0.0976", \
            "0.0338, 0.0409, 0.0487, 0.0653, 0.1059", \
            "0.0516, 0.0623, 0.0741, 0.0984, 0.1395", \
            "0.0805, 0.0964, 0.1142, 0.1514, 0.2118" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.030126, 0.030918, 0.031661, 0.032698, 0.033407", \
            "0.030313, 0.030343, 0.030489, 0.031061, 0.032138", \
            "0.031607, 0.031325, 0.031149, 0.031144, 0.031732", \
            "0.034818, 0.034096, 0.033460, 0.032591, 0.032123", \
            "0.042113, 0.040770, 0.039435, 0.037218, 0.034924" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.008930, -0.007972, -0.007123, -0.006096, -0.005464", \
            "-0.009267, -0.009127, -0.008833, -0.007962, -0.006698", \
            "-0.008110, -0.008311, -0.008384, -0.008136, -0.007209", \
            "-0.005043, -0.005711, -0.006281, -0.006975, -0.007084", \
            "0.002120, 0.000794, -0.000519, -0.002652, -0.004682" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 379.0230;
    leakage_power () { when : "!A"; value : 325.2780; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 432.7680; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.034918;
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
            "0.0186, 0.0221, 0.0272, 0.0423, 0.0828", \
            "0.0366, 0.0447, 0.0541, 0.0748, 0.1160", \
            "0.0453, 0.0565, 0.0697, 0.0990, 0.1495", \
            "0.0563, 0.0716, 0.0901, 0.1321, 0.2057", \
            "0.0689, 0.0897, 0.1152, 0.1746, 0.2823" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0176, 0.0205, 0.0247, 0.0368, 0.0693", \
            "0.0368, 0.0439, 0.0522, 0.0703, 0.1042", \
            "0.0470, 0.0571, 0.0689, 0.0948, 0.1391", \
            "0.0609, 0.0750, 0.0919, 0.1298, 0.1950", \
            "0.0790, 0.0986, 0.1225, 0.1772, 0.2742" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0096, 0.0137, 0.0204, 0.0413, 0.0996", \
            "0.0261, 0.0309, 0.0366, 0.0505, 0.1005", \
            "0.0374, 0.0443, 0.0524, 0.0703, 0.1113", \
            "0.0554, 0.0653, 0.0771, 0.1031, 0.1486", \
            "0.0841, 0.0982, 0.1152, 0.1536, 0.2202" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0076, 0.0105, 0.0156, 0.0313, 0.0748", \
            "0.0226, 0.0265, 0.0309, 0.0412, 0.0765", \
            "0.0337, 0.0393, 0.0457, 0.0597, 0.0884", \
            "0.0514, 0.0599, 0.0696, 0.0904, 0.1258", \
            "0.0802, 0.0927, 0.1073, 0.1391, 0.1921" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.040010, 0.040846, 0.041738, 0.043120, 0.044225", \
            "0.040309, 0.040325, 0.040442, 0.041008, 0.042307", \
            "0.042070, 0.041744, 0.041501, 0.041360, 0.041884", \
            "0.046394, 0.045603, 0.044839, 0.043663, 0.042793", \
            "0.056173, 0.054738, 0.053200, 0.050428, 0.047261" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.011966, -0.010941, -0.009915, -0.008473, -0.007461", \
            "-0.012348, -0.012224, -0.011948, -0.011024, -0.009390", \
            "-0.010785, -0.011018, -0.011151, -0.011016, -0.010025", \
            "-0.006668, -0.007393, -0.008080, -0.009064, -0.009521", \
            "0.002914, 0.001507, 0.000003, -0.002675, -0.005565" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 568.5222;
    leakage_power () { when : "!A"; value : 487.9044; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 649.1400; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.052173;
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
            "0.0187, 0.0211, 0.0245, 0.0347, 0.0621", \
            "0.0364, 0.0421, 0.0491, 0.0653, 0.0951", \
            "0.0451, 0.0529, 0.0626, 0.0854, 0.1266", \
            "0.0560, 0.0666, 0.0801, 0.1124, 0.1723", \
            "0.0685, 0.0829, 0.1014, 0.1466, 0.2329" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0177, 0.0197, 0.0225, 0.0308, 0.0528", \
            "0.0368, 0.0418, 0.0480, 0.0622, 0.0877", \
            "0.0470, 0.0540, 0.0628, 0.0831, 0.1194", \
            "0.0608, 0.0706, 0.0831, 0.1124, 0.1658", \
            "0.0789, 0.0925, 0.1099, 0.1519, 0.2303" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0095, 0.0121, 0.0165, 0.0305, 0.0694", \
            "0.0260, 0.0293, 0.0335, 0.0434, 0.0730", \
            "0.0372, 0.0421, 0.0480, 0.0619, 0.0887", \
            "0.0551, 0.0620, 0.0706, 0.0910, 0.1276", \
            "0.0838, 0.0935, 0.1059, 0.1356, 0.1899" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0076, 0.0095, 0.0128, 0.0234, 0.0526", \
            "0.0227, 0.0254, 0.0287, 0.0365, 0.0571", \
            "0.0338, 0.0377, 0.0425, 0.0534, 0.0735", \
            "0.0515, 0.0574, 0.0647, 0.0811, 0.1099", \
            "0.0803, 0.0890, 0.0997, 0.1247, 0.1686" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.059748, 0.060633, 0.061708, 0.063667, 0.065608", \
            "0.060318, 0.060301, 0.060384, 0.060886, 0.062412", \
            "0.063025, 0.062642, 0.062291, 0.061898, 0.062182", \
            "0.069626, 0.068737, 0.067777, 0.066082, 0.064418", \
            "0.084411, 0.082857, 0.081037, 0.077372, 0.072614" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.018051, -0.016954, -0.015701, -0.013552, -0.011689", \
            "-0.018505, -0.018401, -0.018160, -0.017232, -0.015106", \
            "-0.016122, -0.016396, -0.016617, -0.016696, -0.015786", \
            "-0.009903, -0.010695, -0.011545, -0.012998, -0.014175", \
            "0.004511, 0.003015, 0.001263, -0.002250, -0.006684" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 758.0304;
    leakage_power () { when : "!A"; value : 650.5428; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 865.5180; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.069413;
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
            "0.0188, 0.0206, 0.0233, 0.0311, 0.0518", \
            "0.0365, 0.0409, 0.0465, 0.0599, 0.0848", \
            "0.0452, 0.0511, 0.0589, 0.0777, 0.1131", \
            "0.0562, 0.0642, 0.0749, 0.1014, 0.1525", \
            "0.0689, 0.0798, 0.0943, 0.1310, 0.2039" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0178, 0.0193, 0.0215, 0.0279, 0.0446", \
            "0.0370, 0.0409, 0.0458, 0.0576, 0.0794", \
            "0.0473, 0.0527, 0.0597, 0.0765, 0.1077", \
            "0.0613, 0.0688, 0.0786, 0.1028, 0.1485", \
            "0.0795, 0.0899, 0.1036, 0.1379, 0.2045" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0095, 0.0114, 0.0146, 0.0251, 0.0544", \
            "0.0259, 0.0286, 0.0319, 0.0401, 0.0605", \
            "0.0372, 0.0409, 0.0457, 0.0571, 0.0790", \
            "0.0551, 0.0604, 0.0672, 0.0840, 0.1153", \
            "0.0839, 0.0913, 0.1010, 0.1253, 0.1718" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0076, 0.0090, 0.0114, 0.0194, 0.0416", \
            "0.0230, 0.0250, 0.0277, 0.0340, 0.0485", \
            "0.0341, 0.0372, 0.0410, 0.0501, 0.0670", \
            "0.0520, 0.0565, 0.0623, 0.0760, 0.1008", \
            "0.0809, 0.0876, 0.0961, 0.1167, 0.1547" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.079623, 0.080529, 0.081672, 0.084072, 0.086806", \
            "0.080418, 0.080380, 0.080428, 0.080870, 0.082457", \
            "0.084119, 0.083686, 0.083250, 0.082631, 0.082624", \
            "0.093078, 0.092108, 0.090994, 0.088850, 0.086429", \
            "0.112968, 0.111324, 0.109298, 0.104917, 0.098712" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.024117, -0.022984, -0.021597, -0.018906, -0.016168", \
            "-0.024625, -0.024536, -0.024323, -0.023433, -0.021046", \
            "-0.021417, -0.021718, -0.022000, -0.022260, -0.021546", \
            "-0.013101, -0.013931, -0.014886, -0.016698, -0.018547", \
            "0.006121, 0.004581, 0.002681, -0.001428, -0.007186" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 24.2260;
    leakage_power () { when : "!A"; value : 17.6201; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 30.8318; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.003012;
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
            "0.0296, 0.0801, 0.1539, 0.3813, 1.0137", \
            "0.0587, 0.1138, 0.1880, 0.4157, 1.0483", \
            "0.0765, 0.1479, 0.2220, 0.4499, 1.0825", \
            "0.1002, 0.2048, 0.2908, 0.5186, 1.1514", \
            "0.1295, 0.2826, 0.4104, 0.6570, 1.2896" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0269, 0.0688, 0.1300, 0.3187, 0.8434", \
            "0.0562, 0.1038, 0.1652, 0.3541, 0.8790", \
            "0.0748, 0.1388, 0.2005, 0.3894, 0.9143", \
            "0.1008, 0.1950, 0.2717, 0.4605, 0.9854", \
            "0.1358, 0.2750, 0.3898, 0.6036, 1.1280" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0229, 0.0941, 0.2002, 0.5278, 1.4396", \
            "0.0379, 0.0950, 0.2002, 0.5278, 1.4396", \
            "0.0546, 0.1060, 0.2009, 0.5278, 1.4396", \
            "0.0812, 0.1435, 0.2196, 0.5278, 1.4396", \
            "0.1220, 0.2146, 0.2914, 0.5468, 1.4396" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0181, 0.0742, 0.1577, 0.4160, 1.1345", \
            "0.0327, 0.0758, 0.1578, 0.4160, 1.1345", \
            "0.0483, 0.0878, 0.1595, 0.4160, 1.1345", \
            "0.0737, 0.1253, 0.1809, 0.4160, 1.1345", \
            "0.1136, 0.1917, 0.2546, 0.4419, 1.1345" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.003753, 0.003905, 0.003939, 0.003960, 0.003962", \
            "0.003635, 0.003767, 0.003852, 0.003922, 0.003953", \
            "0.003676, 0.003729, 0.003804, 0.003892, 0.003941", \
            "0.003841, 0.003764, 0.003785, 0.003858, 0.003922", \
            "0.004276, 0.004000, 0.003903, 0.003874, 0.003913" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000430, -0.000283, -0.000253, -0.000236, -0.000230", \
            "-0.000596, -0.000426, -0.000340, -0.000275, -0.000245", \
            "-0.000570, -0.000478, -0.000390, -0.000302, -0.000257", \
            "-0.000418, -0.000465, -0.000421, -0.000335, -0.000273", \
            "0.000007, -0.000255, -0.000328, -0.000326, -0.000281" );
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
    cell_leakage_power : 42.2041;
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
