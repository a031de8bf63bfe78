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
      capacitance : 0.004972;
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
            "0.0233, 0.0493, 0.0867, 0.2015, 0.5202", \
            "0.0471, 0.0824, 0.1199, 0.2350, 0.5540", \
            "0.0599, 0.1099, 0.1535, 0.2685, 0.5876", \
            "0.0764, 0.1481, 0.2115, 0.3362, 0.6552", \
            "0.0963, 0.1978, 0.2910, 0.4663, 0.7911" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0213, 0.0422, 0.0720, 0.1637, 0.4181", \
            "0.0458, 0.0767, 0.1070, 0.1989, 0.4536", \
            "0.0598, 0.1041, 0.1422, 0.2341, 0.4888", \
            "0.0791, 0.1436, 0.1997, 0.3052, 0.5597", \
            "0.1045, 0.1978, 0.2815, 0.4363, 0.7023" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0153, 0.0514, 0.1053, 0.2717, 0.7348", \
            "0.0324, 0.0580, 0.1058, 0.2717, 0.7348", \
            "0.0464, 0.0771, 0.1157, 0.2717, 0.7348", \
            "0.0684, 0.1128, 0.1520, 0.2820, 0.7348", \
            "0.1027, 0.1682, 0.2253, 0.3416, 0.7398" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0114, 0.0383, 0.0785, 0.2025, 0.5478", \
            "0.0272, 0.0459, 0.0797, 0.2025, 0.5478", \
            "0.0405, 0.0645, 0.0910, 0.2026, 0.5478", \
            "0.0619, 0.0975, 0.1280, 0.2168, 0.5478", \
            "0.0959, 0.1502, 0.1955, 0.2811, 0.5583" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.005962, 0.006275, 0.006383, 0.006453, 0.006478", \
            "0.005861, 0.005988, 0.006135, 0.006320, 0.006428", \
            "0.006022, 0.005999, 0.006072, 0.006241, 0.006385", \
            "0.006479, 0.006238, 0.006168, 0.006208, 0.006338", \
            "0.007586, 0.007009, 0.006701, 0.006432, 0.006376" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.001111, -0.000788, -0.000694, -0.000635, -0.000611", \
            "-0.001320, -0.001119, -0.000942, -0.000760, -0.000663", \
            "-0.001188, -0.001152, -0.001030, -0.000836, -0.000700", \
            "-0.000758, -0.000961, -0.000985, -0.000884, -0.000742", \
            "0.000324, -0.000240, -0.000518, -0.000714, -0.000712" );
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
      capacitance : 0.009472;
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
            "0.0199, 0.0333, 0.0524, 0.1101, 0.2698", \
            "0.0399, 0.0635, 0.0855, 0.1434, 0.3034", \
            "0.0498, 0.0831, 0.1143, 0.1769, 0.3370", \
            "0.0624, 0.1092, 0.1545, 0.2416, 0.4046", \
            "0.0771, 0.1420, 0.2070, 0.3356, 0.5405" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0185, 0.0294, 0.0446, 0.0907, 0.2182", \
            "0.0393, 0.0602, 0.0794, 0.1258, 0.2536", \
            "0.0507, 0.0804, 0.1080, 0.1610, 0.2888", \
            "0.0661, 0.1088, 0.1493, 0.2262, 0.3597", \
            "0.0864, 0.1469, 0.2062, 0.3211, 0.5012" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0110, 0.0289, 0.0559, 0.1393, 0.3715", \
            "0.0280, 0.0424, 0.0617, 0.1393, 0.3715", \
            "0.0403, 0.0605, 0.0798, 0.1448, 0.3715", \
            "0.0594, 0.0891, 0.1167, 0.1747, 0.3741", \
            "0.0898, 0.1328, 0.1740, 0.2528, 0.4169" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0084, 0.0216, 0.0417, 0.1039, 0.2770", \
            "0.0239, 0.0352, 0.0484, 0.1040, 0.2770", \
            "0.0356, 0.0517, 0.0668, 0.1114, 0.2770", \
            "0.0544, 0.0788, 0.1006, 0.1434, 0.2825", \
            "0.0847, 0.1214, 0.1549, 0.2170, 0.3313" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.010508, 0.011050, 0.011337, 0.011566, 0.011674", \
            "0.010489, 0.010588, 0.010778, 0.011151, 0.011476", \
            "0.010885, 0.010761, 0.010784, 0.011003, 0.011345", \
            "0.011902, 0.011463, 0.011233, 0.011104, 0.011260", \
            "0.014267, 0.013351, 0.012725, 0.011983, 0.011558" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.003036, -0.002425, -0.002149, -0.001947, -0.001858", \
            "-0.003252, -0.003056, -0.002779, -0.002350, -0.002042", \
            "-0.002903, -0.002960, -0.002859, -0.002527, -0.002163", \
            "-0.001929, -0.002331, -0.002508, -0.002513, -0.002258", \
            "0.000395, -0.000516, -0.001118, -0.001768, -0.002035" );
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
      capacitance : 0.013594;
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
            "0.0199, 0.0290, 0.0419, 0.0807, 0.1875", \
            "0.0398, 0.0570, 0.0744, 0.1138, 0.2210", \
            "0.0497, 0.0738, 0.0984, 0.1474, 0.2545", \
            "0.0622, 0.0959, 0.1313, 0.2027, 0.3221", \
            "0.0768, 0.1234, 0.1735, 0.2779, 0.4491" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0186, 0.0260, 0.0364, 0.0674, 0.1529", \
            "0.0394, 0.0546, 0.0698, 0.1024, 0.1881", \
            "0.0507, 0.0723, 0.0941, 0.1371, 0.2233", \
            "0.0661, 0.0970, 0.1288, 0.1922, 0.2943", \
            "0.0863, 0.1299, 0.1760, 0.2700, 0.4215" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0109, 0.0229, 0.0409, 0.0966, 0.2516", \
            "0.0280, 0.0384, 0.0502, 0.0976, 0.2516", \
            "0.0402, 0.0549, 0.0699, 0.1088, 0.2516", \
            "0.0593, 0.0808, 0.1026, 0.1467, 0.2644", \
            "0.0896, 0.1206, 0.1530, 0.2175, 0.3278" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0085, 0.0172, 0.0307, 0.0723, 0.1881", \
            "0.0239, 0.0321, 0.0407, 0.0741, 0.1881", \
            "0.0356, 0.0474, 0.0592, 0.0865, 0.1885", \
            "0.0544, 0.0723, 0.0897, 0.1240, 0.2049", \
            "0.0847, 0.1114, 0.1382, 0.1897, 0.2727" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.015889, 0.016516, 0.016948, 0.017369, 0.017590", \
            "0.015869, 0.015952, 0.016141, 0.016624, 0.017176", \
            "0.016467, 0.016300, 0.016272, 0.016464, 0.016946", \
            "0.018003, 0.017482, 0.017133, 0.016814, 0.016883", \
            "0.021558, 0.020511, 0.019667, 0.018512, 0.017633" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.004099, -0.003377, -0.002939, -0.002556, -0.002368", \
            "-0.004407, -0.004223, -0.003918, -0.003309, -0.002753", \
            "-0.003880, -0.003977, -0.003918, -0.003552, -0.002978", \
            "-0.002415, -0.002894, -0.003186, -0.003356, -0.003098", \
            "0.001075, 0.000037, -0.000786, -0.001849, -0.002514" );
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
      capacitance : 0.018096;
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
            "0.0191, 0.0260, 0.0358, 0.0651, 0.1454", \
            "0.0378, 0.0520, 0.0669, 0.0982, 0.1788", \
            "0.0470, 0.0668, 0.0878, 0.1304, 0.2122", \
            "0.0585, 0.0859, 0.1159, 0.1780, 0.2799", \
            "0.0717, 0.1094, 0.1514, 0.2413, 0.3921" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0180, 0.0236, 0.0316, 0.0550, 0.1191", \
            "0.0376, 0.0502, 0.0633, 0.0899, 0.1543", \
            "0.0483, 0.0661, 0.0847, 0.1223, 0.1895", \
            "0.0626, 0.0879, 0.1150, 0.1703, 0.2599", \
            "0.0815, 0.1169, 0.1557, 0.2373, 0.3713" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0100, 0.0188, 0.0323, 0.0741, 0.1903", \
            "0.0268, 0.0353, 0.0444, 0.0771, 0.1903", \
            "0.0384, 0.0506, 0.0633, 0.0919, 0.1918", \
            "0.0568, 0.0745, 0.0932, 0.1311, 0.2132", \
            "0.0861, 0.1114, 0.1388, 0.1951, 0.2882" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0078, 0.0142, 0.0242, 0.0555, 0.1423", \
            "0.0230, 0.0297, 0.0369, 0.0594, 0.1423", \
            "0.0342, 0.0441, 0.0541, 0.0751, 0.1452", \
            "0.0523, 0.0671, 0.0822, 0.1120, 0.1694", \
            "0.0816, 0.1037, 0.1266, 0.1720, 0.2445" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.020417, 0.021137, 0.021725, 0.022344, 0.022718", \
            "0.020501, 0.020561, 0.020738, 0.021282, 0.022043", \
            "0.021343, 0.021120, 0.021035, 0.021168, 0.021731", \
            "0.023454, 0.022833, 0.022366, 0.021848, 0.021762", \
            "0.028280, 0.027081, 0.026028, 0.024473, 0.023111" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.006051, -0.005197, -0.004585, -0.003983, -0.003666", \
            "-0.006332, -0.006168, -0.005858, -0.005115, -0.004301", \
            "-0.005580, -0.005730, -0.005723, -0.005375, -0.004633", \
            "-0.003560, -0.004138, -0.004546, -0.004904, -0.004724", \
            "0.001184, -0.000007, -0.001043, -0.002510, -0.003631" );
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
      capacitance : 0.026720;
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
            "0.0189, 0.0236, 0.0303, 0.0501, 0.1039", \
            "0.0372, 0.0475, 0.0589, 0.0832, 0.1371", \
            "0.0461, 0.0603, 0.0765, 0.1109, 0.1706", \
            "0.0573, 0.0769, 0.0996, 0.1494, 0.2339", \
            "0.0702, 0.0969, 0.1285, 0.1995, 0.3239" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0179, 0.0218, 0.0272, 0.0431, 0.0861", \
            "0.0373, 0.0463, 0.0564, 0.0777, 0.1211", \
            "0.0477, 0.0604, 0.0748, 0.1053, 0.1563", \
            "0.0617, 0.0798, 0.1005, 0.1451, 0.2197", \
            "0.0801, 0.1053, 0.1348, 0.1997, 0.3112" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0098, 0.0154, 0.0245, 0.0523, 0.1299", \
            "0.0264, 0.0325, 0.0396, 0.0588, 0.1299", \
            "0.0379, 0.0466, 0.0564, 0.0777, 0.1366", \
            "0.0560, 0.0686, 0.0830, 0.1135, 0.1682", \
            "0.0849, 0.1030, 0.1239, 0.1692, 0.2455" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0077, 0.0118, 0.0185, 0.0394, 0.0974", \
            "0.0228, 0.0276, 0.0331, 0.0467, 0.0977", \
            "0.0339, 0.0410, 0.0488, 0.0653, 0.1060", \
            "0.0518, 0.0625, 0.0743, 0.0985, 0.1396", \
            "0.0808, 0.0966, 0.1144, 0.1515, 0.2118" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.030333, 0.031131, 0.031879, 0.032933, 0.033653", \
            "0.030519, 0.030550, 0.030699, 0.031278, 0.032368", \
            "0.031816, 0.031532, 0.031357, 0.031355, 0.031951", \
            "0.035031, 0.034306, 0.033669, 0.032800, 0.032335", \
            "0.042330, 0.040985, 0.039648, 0.037427, 0.035132" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.009077, -0.008109, -0.007249, -0.006209, -0.005569", \
            "-0.009408, -0.009267, -0.008970, -0.008091, -0.006815", \
            "-0.008249, -0.008451, -0.008523, -0.008270, -0.007333", \
            "-0.005177, -0.005848, -0.006419, -0.007114, -0.007216", \
            "0.001987, 0.000660, -0.000655, -0.002791, -0.004820" );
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
      capacitance : 0.035341;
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
            "0.0190, 0.0225, 0.0276, 0.0426, 0.0832", \
            "0.0370, 0.0451, 0.0545, 0.0751, 0.1163", \
            "0.0459, 0.0569, 0.0701, 0.0993, 0.1498", \
            "0.0569, 0.0721, 0.0905, 0.1325, 0.2061", \
            "0.0696, 0.0903, 0.1158, 0.1751, 0.2827" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0179, 0.0209, 0.0250, 0.0372, 0.0696", \
            "0.0372, 0.0443, 0.0526, 0.0707, 0.1046", \
            "0.0475, 0.0575, 0.0693, 0.0952, 0.1395", \
            "0.0615, 0.0755, 0.0924, 0.1302, 0.1954", \
            "0.0797, 0.0993, 0.1231, 0.1777, 0.2746" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0097, 0.0138, 0.0206, 0.0415, 0.0997", \
            "0.0263, 0.0311, 0.0367, 0.0506, 0.1006", \
            "0.0376, 0.0445, 0.0525, 0.0704, 0.1113", \
            "0.0556, 0.0655, 0.0773, 0.1032, 0.1487", \
            "0.0845, 0.0985, 0.1154, 0.1538, 0.2203" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0077, 0.0106, 0.0157, 0.0314, 0.0749", \
            "0.0228, 0.0266, 0.0310, 0.0413, 0.0766", \
            "0.0339, 0.0395, 0.0459, 0.0598, 0.0885", \
            "0.0517, 0.0601, 0.0698, 0.0905, 0.1259", \
            "0.0806, 0.0929, 0.1075, 0.1392, 0.1922" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.040232, 0.041070, 0.041967, 0.043364, 0.044484", \
            "0.040533, 0.040547, 0.040665, 0.041237, 0.042546", \
            "0.042299, 0.041970, 0.041726, 0.041586, 0.042115", \
            "0.046634, 0.045837, 0.045068, 0.043889, 0.043019", \
            "0.056419, 0.054981, 0.053438, 0.050656, 0.047484" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.012111, -0.011078, -0.010042, -0.008584, -0.007560", \
            "-0.012481, -0.012357, -0.012080, -0.011150, -0.009504", \
            "-0.010911, -0.011148, -0.011283, -0.011146, -0.010147", \
            "-0.006786, -0.007515, -0.008207, -0.009195, -0.009649", \
            "0.002800, 0.001392, -0.000116, -0.002803, -0.005697" );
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
      capacitance : 0.052586;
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
            "0.0191, 0.0215, 0.0250, 0.0352, 0.0626", \
            "0.0370, 0.0427, 0.0496, 0.0658, 0.0956", \
            "0.0458, 0.0535, 0.0632, 0.0860, 0.1271", \
            "0.0568, 0.0673, 0.0808, 0.1131, 0.1728", \
            "0.0695, 0.0838, 0.1022, 0.1473, 0.2335" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0181, 0.0201, 0.0230, 0.0313, 0.0533", \
            "0.0374, 0.0424, 0.0485, 0.0627, 0.0882", \
            "0.0477, 0.0547, 0.0634, 0.0837, 0.1198", \
            "0.0617, 0.0714, 0.0838, 0.1131, 0.1664", \
            "0.0799, 0.0935, 0.1108, 0.1526, 0.2310" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0096, 0.0123, 0.0168, 0.0307, 0.0696", \
            "0.0262, 0.0295, 0.0337, 0.0435, 0.0731", \
            "0.0375, 0.0423, 0.0482, 0.0620, 0.0888", \
            "0.0554, 0.0623, 0.0709, 0.0912, 0.1277", \
            "0.0843, 0.0939, 0.1063, 0.1358, 0.1901" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0077, 0.0097, 0.0130, 0.0235, 0.0527", \
            "0.0229, 0.0256, 0.0289, 0.0366, 0.0572", \
            "0.0340, 0.0380, 0.0427, 0.0536, 0.0736", \
            "0.0519, 0.0577, 0.0649, 0.0813, 0.1100", \
            "0.0808, 0.0894, 0.1001, 0.1250, 0.1687" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.059997, 0.060882, 0.061954, 0.063928, 0.065890", \
            "0.060576, 0.060556, 0.060638, 0.061139, 0.062674", \
            "0.063300, 0.062908, 0.062552, 0.062153, 0.062437", \
            "0.069926, 0.069026, 0.068055, 0.066344, 0.064672", \
            "0.084729, 0.083169, 0.081339, 0.077652, 0.072872" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.018199, -0.017097, -0.015834, -0.013666, -0.011780", \
            "-0.018619, -0.018519, -0.018279, -0.017349, -0.015213", \
            "-0.016218, -0.016501, -0.016728, -0.016813, -0.015900", \
            "-0.009977, -0.010778, -0.011639, -0.013107, -0.014292", \
            "0.004449, 0.002950, 0.001191, -0.002340, -0.006797" );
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
      capacitance : 0.069854;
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
            "0.0194, 0.0212, 0.0239, 0.0317, 0.0524", \
            "0.0373, 0.0416, 0.0472, 0.0606, 0.0854", \
            "0.0461, 0.0520, 0.0596, 0.0784, 0.1137", \
            "0.0572, 0.0652, 0.0758, 0.1022, 0.1532", \
            "0.0701, 0.0810, 0.0954, 0.1319, 0.2046" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0184, 0.0199, 0.0221, 0.0285, 0.0453", \
            "0.0378, 0.0416, 0.0465, 0.0583, 0.0800", \
            "0.0482, 0.0536, 0.0605, 0.0773, 0.1084", \
            "0.0623, 0.0698, 0.0795, 0.1036, 0.1493", \
            "0.0808, 0.0911, 0.1047, 0.1388, 0.2054" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0097, 0.0117, 0.0150, 0.0254, 0.0546", \
            "0.0262, 0.0288, 0.0321, 0.0403, 0.0607", \
            "0.0376, 0.0412, 0.0459, 0.0573, 0.0791", \
            "0.0555, 0.0607, 0.0675, 0.0842, 0.1155", \
            "0.0845, 0.0918, 0.1015, 0.1256, 0.1720" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0078, 0.0092, 0.0117, 0.0197, 0.0418", \
            "0.0232, 0.0253, 0.0279, 0.0342, 0.0487", \
            "0.0344, 0.0374, 0.0413, 0.0503, 0.0671", \
            "0.0524, 0.0569, 0.0626, 0.0762, 0.1009", \
            "0.0815, 0.0881, 0.0966, 0.1171, 0.1549" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.079854, 0.080767, 0.081903, 0.084311, 0.087088", \
            "0.080687, 0.080643, 0.080686, 0.081120, 0.082714", \
            "0.084421, 0.083975, 0.083526, 0.082892, 0.082877", \
            "0.093430, 0.092444, 0.091309, 0.089134, 0.086686", \
            "0.113357, 0.111703, 0.109663, 0.105242, 0.098986" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.024306, -0.023170, -0.021771, -0.019055, -0.016279", \
            "-0.024742, -0.024660, -0.024451, -0.023566, -0.021172", \
            "-0.021501, -0.021813, -0.022107, -0.022383, -0.021677", \
            "-0.013139, -0.013983, -0.014955, -0.016799, -0.018674", \
            "0.006113, 0.004566, 0.002654, -0.001488, -0.007294" );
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
      capacitance : 0.003199;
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
            "0.0296, 0.0801, 0.1540, 0.3814, 1.0138", \
            "0.0585, 0.1138, 0.1880, 0.4157, 1.0483", \
            "0.0762, 0.1479, 0.2220, 0.4499, 1.0826", \
            "0.0996, 0.2047, 0.2908, 0.5186, 1.1514", \
            "0.1287, 0.2824, 0.4103, 0.6570, 1.2896" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0268, 0.0688, 0.1300, 0.3187, 0.8434", \
            "0.0560, 0.1038, 0.1652, 0.3542, 0.8790", \
            "0.0745, 0.1388, 0.2005, 0.3894, 0.9144", \
            "0.1004, 0.1949, 0.2717, 0.4605, 0.9854", \
            "0.1351, 0.2748, 0.3897, 0.6036, 1.1280" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0226, 0.0938, 0.1999, 0.5275, 1.4392", \
            "0.0376, 0.0947, 0.1999, 0.5275, 1.4392", \
            "0.0543, 0.1057, 0.2006, 0.5275, 1.4392", \
            "0.0807, 0.1433, 0.2193, 0.5275, 1.4392", \
            "0.1213, 0.2143, 0.2912, 0.5464, 1.4392" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0178, 0.0739, 0.1575, 0.4157, 1.1343", \
            "0.0324, 0.0756, 0.1575, 0.4157, 1.1343", \
            "0.0480, 0.0876, 0.1593, 0.4157, 1.1343", \
            "0.0733, 0.1251, 0.1807, 0.4158, 1.1343", \
            "0.1130, 0.1914, 0.2544, 0.4417, 1.1343" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.003820, 0.003980, 0.004016, 0.004037, 0.004040", \
            "0.003698, 0.003837, 0.003925, 0.003998, 0.004031", \
            "0.003739, 0.003796, 0.003875, 0.003966, 0.004018", \
            "0.003904, 0.003829, 0.003853, 0.003931, 0.003998", \
            "0.004341, 0.004065, 0.003969, 0.003944, 0.003986" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000538, -0.000383, -0.000352, -0.000335, -0.000328", \
            "-0.000710, -0.000532, -0.000442, -0.000374, -0.000344", \
            "-0.000684, -0.000587, -0.000495, -0.000404, -0.000356", \
            "-0.000532, -0.000576, -0.000528, -0.000438, -0.000373", \
            "-0.000106, -0.000367, -0.000438, -0.000432, -0.000382" );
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
    cell_leakage_power : 42.2105;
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
