/* ushertaper leaf slices, SG13G2, corner ff (mos_ff, 1.32 V, -40 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_fast_1p32V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff_op) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : ff_op;
  voltage_map (VDD, 1.32);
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
    cell_leakage_power : 52.3146;
    leakage_power () { when : "!A"; value : 75.5633; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 29.0660; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004707;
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
            "0.0165, 0.0221, 0.0331, 0.0570, 0.1300, 0.3328, 1.1419", \
            "0.0309, 0.0435, 0.0613, 0.0883, 0.1615, 0.3644, 1.1736", \
            "0.0378, 0.0546, 0.0789, 0.1162, 0.1930, 0.3958, 1.2051", \
            "0.0463, 0.0689, 0.1021, 0.1544, 0.2555, 0.4593, 1.2684", \
            "0.0555, 0.0859, 0.1311, 0.2037, 0.3487, 0.5869, 1.3955", \
            "0.0631, 0.1039, 0.1651, 0.2646, 0.4687, 0.8113, 1.6504", \
            "0.0650, 0.1185, 0.2007, 0.3357, 0.6177, 1.1079, 2.1612" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0159, 0.0208, 0.0300, 0.0501, 0.1115, 0.2819, 0.9620", \
            "0.0318, 0.0433, 0.0593, 0.0832, 0.1447, 0.3153, 0.9955", \
            "0.0405, 0.0561, 0.0782, 0.1116, 0.1780, 0.3485, 1.0287", \
            "0.0524, 0.0737, 0.1045, 0.1520, 0.2427, 0.4154, 1.0955", \
            "0.0684, 0.0975, 0.1401, 0.2074, 0.3388, 0.5502, 1.2296", \
            "0.0894, 0.1288, 0.1875, 0.2814, 0.4696, 0.7787, 1.4985", \
            "0.1175, 0.1699, 0.2497, 0.3793, 0.6444, 1.0927, 2.0369" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0100, 0.0166, 0.0320, 0.0666, 0.1737, 0.4716, 1.6611", \
            "0.0257, 0.0342, 0.0461, 0.0721, 0.1737, 0.4716, 1.6611", \
            "0.0362, 0.0477, 0.0641, 0.0895, 0.1776, 0.4716, 1.6611", \
            "0.0531, 0.0690, 0.0919, 0.1272, 0.2047, 0.4722, 1.6611", \
            "0.0810, 0.1027, 0.1347, 0.1847, 0.2829, 0.5070, 1.6611", \
            "0.1281, 0.1581, 0.2022, 0.2723, 0.4125, 0.6469, 1.6684", \
            "0.2140, 0.2516, 0.3119, 0.4092, 0.6072, 0.9414, 1.8325" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0082, 0.0134, 0.0255, 0.0532, 0.1386, 0.3762, 1.3253", \
            "0.0228, 0.0297, 0.0395, 0.0591, 0.1386, 0.3762, 1.3253", \
            "0.0331, 0.0427, 0.0561, 0.0767, 0.1436, 0.3762, 1.3253", \
            "0.0500, 0.0636, 0.0826, 0.1116, 0.1717, 0.3781, 1.3253", \
            "0.0783, 0.0977, 0.1249, 0.1664, 0.2466, 0.4167, 1.3253", \
            "0.1266, 0.1538, 0.1926, 0.2524, 0.3685, 0.5586, 1.3390", \
            "0.2136, 0.2484, 0.3046, 0.3905, 0.5581, 0.8326, 1.5166" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.006521, 0.006719, 0.006934, 0.007114, 0.007242, 0.007298, 0.007326", \
            "0.006955, 0.006869, 0.006836, 0.006899, 0.007080, 0.007230, 0.007318", \
            "0.007712, 0.007486, 0.007273, 0.007120, 0.007111, 0.007215, 0.007310", \
            "0.009439, 0.009019, 0.008535, 0.008024, 0.007540, 0.007359, 0.007347", \
            "0.013175, 0.012501, 0.011625, 0.010542, 0.009176, 0.008152, 0.007603", \
            "0.020963, 0.019981, 0.018609, 0.016671, 0.013798, 0.010988, 0.008728", \
            "0.036937, 0.035575, 0.033592, 0.030558, 0.025327, 0.019252, 0.012778" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.001655, -0.001416, -0.001185, -0.001009, -0.000892, -0.000843, -0.000821", \
            "-0.001413, -0.001461, -0.001433, -0.001299, -0.001077, -0.000926, -0.000846", \
            "-0.000725, -0.000936, -0.001103, -0.001174, -0.001086, -0.000948, -0.000853", \
            "0.000929, 0.000481, 0.000004, -0.000445, -0.000779, -0.000848, -0.000824", \
            "0.004597, 0.003839, 0.002892, 0.001795, 0.000566, -0.000220, -0.000613", \
            "0.012329, 0.011212, 0.009651, 0.007533, 0.004643, 0.002145, 0.000321", \
            "0.028220, 0.026724, 0.024445, 0.020977, 0.015296, 0.009345, 0.003724" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 104.5988;
    leakage_power () { when : "!A"; value : 151.1030; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 58.0945; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.009077;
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
            "0.0145, 0.0176, 0.0232, 0.0353, 0.0722, 0.1739, 0.5793", \
            "0.0256, 0.0335, 0.0454, 0.0644, 0.1035, 0.2054, 0.6110", \
            "0.0309, 0.0412, 0.0572, 0.0832, 0.1344, 0.2369, 0.6424", \
            "0.0371, 0.0509, 0.0724, 0.1080, 0.1804, 0.3004, 0.7058", \
            "0.0433, 0.0617, 0.0907, 0.1391, 0.2404, 0.4121, 0.8332", \
            "0.0471, 0.0715, 0.1103, 0.1760, 0.3154, 0.5601, 1.0882", \
            "0.0437, 0.0755, 0.1269, 0.2153, 0.4054, 0.7462, 1.5112" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0141, 0.0169, 0.0217, 0.0319, 0.0629, 0.1484, 0.4891", \
            "0.0270, 0.0342, 0.0451, 0.0620, 0.0960, 0.1817, 0.5226", \
            "0.0341, 0.0437, 0.0584, 0.0820, 0.1279, 0.2149, 0.5558", \
            "0.0437, 0.0568, 0.0770, 0.1098, 0.1754, 0.2820, 0.6226", \
            "0.0566, 0.0743, 0.1020, 0.1476, 0.2409, 0.3957, 0.7570", \
            "0.0739, 0.0975, 0.1351, 0.1979, 0.3288, 0.5525, 1.0259", \
            "0.0971, 0.1279, 0.1783, 0.2640, 0.4455, 0.7630, 1.4564" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0083, 0.0111, 0.0180, 0.0353, 0.0891, 0.2387, 0.8361", \
            "0.0222, 0.0275, 0.0355, 0.0483, 0.0917, 0.2387, 0.8361", \
            "0.0314, 0.0386, 0.0495, 0.0670, 0.1058, 0.2392, 0.8361", \
            "0.0466, 0.0564, 0.0715, 0.0959, 0.1449, 0.2572, 0.8361", \
            "0.0724, 0.0856, 0.1062, 0.1402, 0.2098, 0.3276, 0.8400", \
            "0.1172, 0.1347, 0.1626, 0.2098, 0.3076, 0.4746, 0.9225", \
            "0.1989, 0.2220, 0.2579, 0.3227, 0.4586, 0.6960, 1.2179" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0091, 0.0145, 0.0282, 0.0711, 0.1905, 0.6674", \
            "0.0199, 0.0243, 0.0308, 0.0413, 0.0743, 0.1905, 0.6674", \
            "0.0291, 0.0352, 0.0442, 0.0585, 0.0887, 0.1918, 0.6674", \
            "0.0444, 0.0529, 0.0658, 0.0861, 0.1261, 0.2115, 0.6674", \
            "0.0701, 0.0822, 0.1006, 0.1297, 0.1871, 0.2827, 0.6746", \
            "0.1156, 0.1323, 0.1579, 0.1996, 0.2823, 0.4194, 0.7637", \
            "0.1974, 0.2204, 0.2556, 0.3143, 0.4332, 0.6314, 1.0579" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.011957, 0.012194, 0.012551, 0.012968, 0.013355, 0.013555, 0.013350", \
            "0.013103, 0.012942, 0.012798, 0.012746, 0.012955, 0.013311, 0.013531", \
            "0.014746, 0.014403, 0.013993, 0.013571, 0.013258, 0.013339, 0.013576", \
            "0.018359, 0.017785, 0.017002, 0.016011, 0.014775, 0.013980, 0.013746", \
            "0.026024, 0.025164, 0.023889, 0.022060, 0.019312, 0.016670, 0.014747", \
            "0.041799, 0.040642, 0.038767, 0.035840, 0.030752, 0.024821, 0.018645", \
            "0.073926, 0.072437, 0.069856, 0.065608, 0.057313, 0.045948, 0.031178" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.004279, -0.003965, -0.003541, -0.003097, -0.002722, -0.002544, -0.002464", \
            "-0.003474, -0.003599, -0.003670, -0.003594, -0.003225, -0.002818, -0.002549", \
            "-0.001946, -0.002287, -0.002659, -0.002984, -0.003080, -0.002844, -0.002568", \
            "0.001558, 0.000931, 0.000110, -0.000859, -0.001900, -0.002393, -0.002441", \
            "0.009115, 0.008147, 0.006734, 0.004764, 0.002049, -0.000214, -0.001640", \
            "0.024829, 0.023474, 0.021362, 0.018064, 0.012580, 0.006828, 0.001583", \
            "0.056898, 0.055126, 0.052245, 0.047380, 0.038026, 0.026002, 0.012245" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 156.9190;
    leakage_power () { when : "!A"; value : 226.6704; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 87.1677; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.013263;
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
            "0.0144, 0.0166, 0.0204, 0.0286, 0.0535, 0.1216, 0.3928", \
            "0.0255, 0.0310, 0.0399, 0.0547, 0.0848, 0.1530, 0.4244", \
            "0.0307, 0.0379, 0.0497, 0.0698, 0.1114, 0.1845, 0.4558", \
            "0.0369, 0.0465, 0.0623, 0.0896, 0.1476, 0.2460, 0.5192", \
            "0.0430, 0.0557, 0.0769, 0.1139, 0.1941, 0.3347, 0.6466", \
            "0.0467, 0.0637, 0.0919, 0.1417, 0.2511, 0.4485, 0.8866", \
            "0.0432, 0.0654, 0.1027, 0.1690, 0.3174, 0.5893, 1.2171" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0141, 0.0161, 0.0194, 0.0264, 0.0473, 0.1047, 0.3333", \
            "0.0270, 0.0321, 0.0401, 0.0535, 0.0804, 0.1379, 0.3667", \
            "0.0340, 0.0408, 0.0517, 0.0701, 0.1075, 0.1712, 0.3998", \
            "0.0436, 0.0527, 0.0676, 0.0931, 0.1461, 0.2345, 0.4667", \
            "0.0565, 0.0688, 0.0891, 0.1242, 0.1988, 0.3267, 0.6012", \
            "0.0737, 0.0899, 0.1175, 0.1654, 0.2692, 0.4517, 0.8472", \
            "0.0969, 0.1182, 0.1548, 0.2196, 0.3624, 0.6186, 1.1930" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0083, 0.0101, 0.0143, 0.0256, 0.0615, 0.1614, 0.5605", \
            "0.0221, 0.0258, 0.0317, 0.0417, 0.0679, 0.1614, 0.5606", \
            "0.0313, 0.0363, 0.0444, 0.0580, 0.0862, 0.1665, 0.5606", \
            "0.0465, 0.0533, 0.0643, 0.0833, 0.1227, 0.1956, 0.5606", \
            "0.0722, 0.0812, 0.0965, 0.1226, 0.1782, 0.2737, 0.5843", \
            "0.1168, 0.1292, 0.1493, 0.1852, 0.2629, 0.3990, 0.7093", \
            "0.1987, 0.2144, 0.2417, 0.2902, 0.3965, 0.5881, 1.0165" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0069, 0.0083, 0.0117, 0.0206, 0.0493, 0.1293, 0.4487", \
            "0.0199, 0.0230, 0.0278, 0.0360, 0.0561, 0.1293, 0.4487", \
            "0.0291, 0.0333, 0.0401, 0.0513, 0.0743, 0.1355, 0.4487", \
            "0.0443, 0.0503, 0.0599, 0.0758, 0.1081, 0.1653, 0.4489", \
            "0.0700, 0.0786, 0.0922, 0.1149, 0.1614, 0.2395, 0.4772", \
            "0.1154, 0.1271, 0.1454, 0.1783, 0.2452, 0.3580, 0.6054", \
            "0.1972, 0.2141, 0.2385, 0.2841, 0.3792, 0.5424, 0.8947" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.018036, 0.018275, 0.018687, 0.019257, 0.019932, 0.020329, 0.020526", \
            "0.019773, 0.019586, 0.019377, 0.019217, 0.019342, 0.019848, 0.020370", \
            "0.022250, 0.021873, 0.021360, 0.020733, 0.020088, 0.019989, 0.020344", \
            "0.027684, 0.027063, 0.026145, 0.024827, 0.022938, 0.021397, 0.020728", \
            "0.039184, 0.038273, 0.036826, 0.034552, 0.030720, 0.026536, 0.022823", \
            "0.062837, 0.061646, 0.059547, 0.056076, 0.049447, 0.040779, 0.030495", \
            "0.110980, 0.109485, 0.106588, 0.101808, 0.091555, 0.076035, 0.053514" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.005888, -0.005567, -0.005059, -0.004406, -0.003729, -0.003361, -0.003186", \
            "-0.004653, -0.004800, -0.004931, -0.004940, -0.004556, -0.003909, -0.003380", \
            "-0.002353, -0.002726, -0.003206, -0.003732, -0.004103, -0.003899, -0.003424", \
            "0.002910, 0.002242, 0.001262, -0.000068, -0.001771, -0.002877, -0.003153", \
            "0.014244, 0.013235, 0.011623, 0.009131, 0.005190, 0.001382, -0.001486", \
            "0.037798, 0.036403, 0.034055, 0.030123, 0.022801, 0.014036, 0.004893", \
            "0.085860, 0.084023, 0.080915, 0.075315, 0.063677, 0.046745, 0.024775" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 209.2306;
    leakage_power () { when : "!A"; value : 302.2298; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 116.2313; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.017636;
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
            "0.0139, 0.0157, 0.0186, 0.0249, 0.0436, 0.0948, 0.2983", \
            "0.0242, 0.0286, 0.0359, 0.0484, 0.0744, 0.1262, 0.3298", \
            "0.0290, 0.0347, 0.0444, 0.0612, 0.0970, 0.1577, 0.3613", \
            "0.0346, 0.0422, 0.0550, 0.0778, 0.1273, 0.2130, 0.4247", \
            "0.0400, 0.0501, 0.0672, 0.0979, 0.1657, 0.2871, 0.5521", \
            "0.0426, 0.0560, 0.0789, 0.1201, 0.2121, 0.3808, 0.7632", \
            "0.0381, 0.0553, 0.0851, 0.1402, 0.2645, 0.4954, 1.0375" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0136, 0.0153, 0.0179, 0.0232, 0.0390, 0.0821, 0.2535", \
            "0.0258, 0.0299, 0.0365, 0.0479, 0.0711, 0.1153, 0.2868", \
            "0.0324, 0.0378, 0.0467, 0.0623, 0.0946, 0.1486, 0.3200", \
            "0.0415, 0.0487, 0.0609, 0.0822, 0.1276, 0.2049, 0.3869", \
            "0.0535, 0.0632, 0.0799, 0.1090, 0.1725, 0.2836, 0.5212", \
            "0.0696, 0.0825, 0.1047, 0.1446, 0.2324, 0.3896, 0.7363", \
            "0.0916, 0.1088, 0.1379, 0.1916, 0.3117, 0.5307, 1.0300" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0080, 0.0092, 0.0122, 0.0202, 0.0471, 0.1221, 0.4217", \
            "0.0212, 0.0241, 0.0290, 0.0374, 0.0566, 0.1226, 0.4217", \
            "0.0300, 0.0340, 0.0406, 0.0522, 0.0763, 0.1322, 0.4217", \
            "0.0448, 0.0501, 0.0593, 0.0751, 0.1090, 0.1676, 0.4239", \
            "0.0698, 0.0770, 0.0893, 0.1113, 0.1587, 0.2414, 0.4656", \
            "0.1138, 0.1233, 0.1400, 0.1700, 0.2355, 0.3526, 0.6135", \
            "0.1961, 0.2051, 0.2284, 0.2683, 0.3584, 0.5224, 0.8950" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0066, 0.0076, 0.0100, 0.0163, 0.0378, 0.0978, 0.3374", \
            "0.0191, 0.0216, 0.0256, 0.0325, 0.0476, 0.0987, 0.3374", \
            "0.0280, 0.0314, 0.0370, 0.0465, 0.0662, 0.1090, 0.3374", \
            "0.0429, 0.0476, 0.0556, 0.0690, 0.0969, 0.1447, 0.3413", \
            "0.0681, 0.0750, 0.0861, 0.1051, 0.1452, 0.2132, 0.3861", \
            "0.1124, 0.1212, 0.1374, 0.1645, 0.2218, 0.3199, 0.5332", \
            "0.1939, 0.2068, 0.2269, 0.2647, 0.3459, 0.4875, 0.7955" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.023478, 0.023690, 0.024178, 0.024879, 0.025828, 0.026470, 0.026805", \
            "0.025954, 0.025727, 0.025449, 0.025187, 0.025172, 0.025748, 0.026527", \
            "0.029330, 0.028902, 0.028286, 0.027467, 0.026486, 0.026107, 0.026512", \
            "0.036667, 0.035976, 0.034931, 0.033324, 0.030827, 0.028512, 0.027220", \
            "0.052110, 0.051107, 0.049523, 0.046864, 0.042096, 0.036431, 0.030767", \
            "0.083777, 0.082422, 0.080281, 0.076337, 0.068401, 0.057350, 0.042977", \
            "0.148026, 0.146490, 0.143509, 0.138192, 0.126329, 0.107400, 0.077652" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.008515, -0.008190, -0.007615, -0.006777, -0.005771, -0.005165, -0.004863", \
            "-0.006686, -0.006868, -0.007066, -0.007174, -0.006848, -0.006016, -0.005192", \
            "-0.003533, -0.003957, -0.004549, -0.005274, -0.005957, -0.005896, -0.005253", \
            "0.003585, 0.002859, 0.001726, 0.000066, -0.002286, -0.004095, -0.004754", \
            "0.018818, 0.017738, 0.015942, 0.013019, 0.007975, 0.002622, -0.001929", \
            "0.050343, 0.048884, 0.046323, 0.041882, 0.033064, 0.021499, 0.008313", \
            "0.114573, 0.112661, 0.109319, 0.103165, 0.089738, 0.068715, 0.038757" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 313.8432;
    leakage_power () { when : "!A"; value : 453.3461; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 174.3403; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.026191;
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
            "0.0138, 0.0151, 0.0172, 0.0214, 0.0341, 0.0685, 0.2044", \
            "0.0239, 0.0269, 0.0322, 0.0418, 0.0626, 0.0998, 0.2358", \
            "0.0286, 0.0325, 0.0395, 0.0522, 0.0805, 0.1301, 0.2673", \
            "0.0340, 0.0393, 0.0485, 0.0656, 0.1042, 0.1740, 0.3308", \
            "0.0392, 0.0462, 0.0585, 0.0814, 0.1339, 0.2313, 0.4504", \
            "0.0416, 0.0509, 0.0671, 0.0978, 0.1688, 0.3026, 0.6155", \
            "0.0368, 0.0485, 0.0700, 0.1104, 0.2055, 0.3877, 0.8247" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0136, 0.0148, 0.0167, 0.0203, 0.0311, 0.0600, 0.1746", \
            "0.0256, 0.0284, 0.0333, 0.0420, 0.0606, 0.0931, 0.2079", \
            "0.0321, 0.0358, 0.0423, 0.0541, 0.0799, 0.1243, 0.2411", \
            "0.0410, 0.0460, 0.0548, 0.0709, 0.1067, 0.1701, 0.3080", \
            "0.0528, 0.0596, 0.0715, 0.0934, 0.1431, 0.2330, 0.4307", \
            "0.0687, 0.0777, 0.0937, 0.1232, 0.1914, 0.3173, 0.6035", \
            "0.0905, 0.1024, 0.1228, 0.1624, 0.2549, 0.4292, 0.8360" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0079, 0.0087, 0.0105, 0.0154, 0.0332, 0.0832, 0.2832", \
            "0.0209, 0.0229, 0.0265, 0.0329, 0.0469, 0.0864, 0.2832", \
            "0.0297, 0.0324, 0.0372, 0.0460, 0.0651, 0.1014, 0.2832", \
            "0.0443, 0.0481, 0.0546, 0.0665, 0.0931, 0.1405, 0.2957", \
            "0.0692, 0.0741, 0.0832, 0.0994, 0.1365, 0.2035, 0.3586", \
            "0.1132, 0.1200, 0.1314, 0.1533, 0.2047, 0.2984, 0.5123", \
            "0.1954, 0.2010, 0.2179, 0.2466, 0.3155, 0.4461, 0.7500" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0066, 0.0072, 0.0087, 0.0127, 0.0267, 0.0668, 0.2269", \
            "0.0190, 0.0207, 0.0237, 0.0289, 0.0403, 0.0706, 0.2269", \
            "0.0278, 0.0302, 0.0343, 0.0415, 0.0572, 0.0857, 0.2270", \
            "0.0426, 0.0458, 0.0516, 0.0619, 0.0841, 0.1228, 0.2418", \
            "0.0676, 0.0721, 0.0805, 0.0949, 0.1267, 0.1824, 0.3061", \
            "0.1117, 0.1180, 0.1297, 0.1500, 0.1954, 0.2749, 0.4507", \
            "0.1931, 0.2007, 0.2171, 0.2428, 0.3083, 0.4226, 0.6770" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.034972, 0.035192, 0.035662, 0.036513, 0.037984, 0.039186, 0.039908", \
            "0.038836, 0.038578, 0.038212, 0.037768, 0.037466, 0.038003, 0.039273", \
            "0.043972, 0.043504, 0.042765, 0.041658, 0.040079, 0.039031, 0.039314", \
            "0.055059, 0.054327, 0.053122, 0.051125, 0.047618, 0.043824, 0.040944", \
            "0.078280, 0.077225, 0.075480, 0.072346, 0.066111, 0.057836, 0.048151", \
            "0.125840, 0.124396, 0.122082, 0.117539, 0.107893, 0.092818, 0.070792", \
            "0.222213, 0.220622, 0.217653, 0.211345, 0.197566, 0.173433, 0.130893" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.012754, -0.012435, -0.011810, -0.010742, -0.009141, -0.007968, -0.007325", \
            "-0.009875, -0.010086, -0.010363, -0.010626, -0.010503, -0.009474, -0.008021", \
            "-0.005088, -0.005551, -0.006264, -0.007277, -0.008533, -0.008944, -0.008103", \
            "0.005644, 0.004879, 0.003590, 0.001503, -0.001933, -0.005175, -0.006955", \
            "0.028543, 0.027414, 0.025453, 0.021994, 0.015292, 0.007087, -0.001165", \
            "0.075865, 0.074364, 0.071632, 0.066556, 0.055661, 0.039404, 0.018195", \
            "0.172231, 0.170275, 0.166719, 0.159911, 0.144067, 0.116833, 0.072192" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 418.4723;
    leakage_power () { when : "!A"; value : 604.4729; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 232.4718; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.034746;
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
            "0.0138, 0.0149, 0.0165, 0.0198, 0.0294, 0.0553, 0.1575", \
            "0.0238, 0.0262, 0.0303, 0.0381, 0.0556, 0.0866, 0.1889", \
            "0.0285, 0.0316, 0.0370, 0.0473, 0.0710, 0.1137, 0.2203", \
            "0.0340, 0.0380, 0.0452, 0.0589, 0.0910, 0.1508, 0.2838", \
            "0.0392, 0.0444, 0.0540, 0.0724, 0.1158, 0.1984, 0.3890", \
            "0.0416, 0.0486, 0.0612, 0.0856, 0.1442, 0.2569, 0.5264", \
            "0.0368, 0.0455, 0.0625, 0.0942, 0.1723, 0.3252, 0.6984" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0137, 0.0146, 0.0161, 0.0189, 0.0272, 0.0491, 0.1352", \
            "0.0257, 0.0278, 0.0317, 0.0388, 0.0545, 0.0821, 0.1684", \
            "0.0321, 0.0350, 0.0401, 0.0497, 0.0713, 0.1098, 0.2016", \
            "0.0410, 0.0448, 0.0518, 0.0647, 0.0947, 0.1492, 0.2684", \
            "0.0528, 0.0581, 0.0673, 0.0849, 0.1262, 0.2029, 0.3758", \
            "0.0687, 0.0756, 0.0878, 0.1117, 0.1680, 0.2748, 0.5229", \
            "0.0905, 0.0995, 0.1155, 0.1473, 0.2231, 0.3700, 0.7200" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0079, 0.0084, 0.0097, 0.0133, 0.0262, 0.0638, 0.2139", \
            "0.0208, 0.0224, 0.0251, 0.0304, 0.0422, 0.0697, 0.2139", \
            "0.0296, 0.0317, 0.0354, 0.0425, 0.0585, 0.0877, 0.2153", \
            "0.0442, 0.0470, 0.0521, 0.0617, 0.0840, 0.1246, 0.2367", \
            "0.0690, 0.0729, 0.0798, 0.0928, 0.1237, 0.1809, 0.3110", \
            "0.1130, 0.1182, 0.1262, 0.1450, 0.1869, 0.2668, 0.4518", \
            "0.1952, 0.1996, 0.2115, 0.2353, 0.2921, 0.4021, 0.6632" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0066, 0.0071, 0.0081, 0.0109, 0.0213, 0.0514, 0.1716", \
            "0.0190, 0.0203, 0.0227, 0.0269, 0.0365, 0.0578, 0.1716", \
            "0.0278, 0.0296, 0.0328, 0.0388, 0.0520, 0.0757, 0.1739", \
            "0.0426, 0.0451, 0.0497, 0.0580, 0.0767, 0.1100, 0.1966", \
            "0.0676, 0.0710, 0.0776, 0.0894, 0.1160, 0.1639, 0.2702", \
            "0.1117, 0.1167, 0.1254, 0.1419, 0.1800, 0.2487, 0.4016", \
            "0.1931, 0.1988, 0.2122, 0.2333, 0.2861, 0.3842, 0.6054" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.046456, 0.046650, 0.047147, 0.048093, 0.049938, 0.051764, 0.052903", \
            "0.051755, 0.051466, 0.051038, 0.050447, 0.049862, 0.050208, 0.051875", \
            "0.058680, 0.058182, 0.057355, 0.056024, 0.053911, 0.052149, 0.052065", \
            "0.073533, 0.072767, 0.071449, 0.069189, 0.064850, 0.059664, 0.054971", \
            "0.104545, 0.103466, 0.101584, 0.098131, 0.090821, 0.080249, 0.066606", \
            "0.167983, 0.166507, 0.164018, 0.159283, 0.148204, 0.129946, 0.100844", \
            "0.296465, 0.294858, 0.291874, 0.285204, 0.270018, 0.241828, 0.188181" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.016999, -0.016686, -0.016043, -0.014837, -0.012738, -0.010936, -0.009850", \
            "-0.013045, -0.013274, -0.013607, -0.013997, -0.014105, -0.013058, -0.011003", \
            "-0.006618, -0.007104, -0.007894, -0.009122, -0.010890, -0.011885, -0.011058", \
            "0.007726, 0.006939, 0.005559, 0.003182, -0.001138, -0.005769, -0.008985", \
            "0.038280, 0.037124, 0.035077, 0.031267, 0.023343, 0.012595, 0.000489", \
            "0.101382, 0.099859, 0.097046, 0.091582, 0.079201, 0.059200, 0.030280", \
            "0.229858, 0.227882, 0.224222, 0.216997, 0.199527, 0.167624, 0.110048" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 627.6560;
    leakage_power () { when : "!A"; value : 906.6552; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 348.6569; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.051854;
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
            "0.0140, 0.0147, 0.0160, 0.0182, 0.0248, 0.0423, 0.1107", \
            "0.0241, 0.0257, 0.0286, 0.0343, 0.0478, 0.0728, 0.1420", \
            "0.0289, 0.0309, 0.0347, 0.0421, 0.0602, 0.0945, 0.1735", \
            "0.0344, 0.0371, 0.0421, 0.0520, 0.0762, 0.1235, 0.2329", \
            "0.0398, 0.0433, 0.0500, 0.0631, 0.0957, 0.1602, 0.3155", \
            "0.0424, 0.0471, 0.0559, 0.0735, 0.1171, 0.2047, 0.4207", \
            "0.0378, 0.0437, 0.0551, 0.0778, 0.1359, 0.2540, 0.5504" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0139, 0.0145, 0.0157, 0.0177, 0.0233, 0.0382, 0.0960", \
            "0.0261, 0.0275, 0.0302, 0.0354, 0.0477, 0.0700, 0.1291", \
            "0.0326, 0.0345, 0.0381, 0.0451, 0.0617, 0.0927, 0.1623", \
            "0.0416, 0.0442, 0.0490, 0.0584, 0.0812, 0.1247, 0.2232", \
            "0.0536, 0.0571, 0.0635, 0.0762, 0.1074, 0.1681, 0.3098", \
            "0.0696, 0.0744, 0.0827, 0.0998, 0.1422, 0.2259, 0.4269", \
            "0.0916, 0.0977, 0.1090, 0.1310, 0.1882, 0.3021, 0.5829" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0079, 0.0082, 0.0090, 0.0112, 0.0194, 0.0444, 0.1447", \
            "0.0208, 0.0219, 0.0238, 0.0276, 0.0366, 0.0546, 0.1447", \
            "0.0296, 0.0310, 0.0336, 0.0387, 0.0510, 0.0743, 0.1516", \
            "0.0444, 0.0463, 0.0497, 0.0567, 0.0736, 0.1060, 0.1833", \
            "0.0693, 0.0720, 0.0766, 0.0860, 0.1093, 0.1544, 0.2603", \
            "0.1134, 0.1168, 0.1229, 0.1356, 0.1674, 0.2298, 0.3798", \
            "0.1957, 0.1986, 0.2047, 0.2232, 0.2648, 0.3505, 0.5603" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0067, 0.0070, 0.0076, 0.0094, 0.0160, 0.0361, 0.1165", \
            "0.0192, 0.0201, 0.0218, 0.0249, 0.0323, 0.0464, 0.1167", \
            "0.0281, 0.0293, 0.0316, 0.0359, 0.0461, 0.0650, 0.1245", \
            "0.0430, 0.0446, 0.0478, 0.0540, 0.0683, 0.0951, 0.1567", \
            "0.0682, 0.0704, 0.0751, 0.0834, 0.1041, 0.1423, 0.2292", \
            "0.1124, 0.1159, 0.1213, 0.1338, 0.1629, 0.2176, 0.3429", \
            "0.1940, 0.1977, 0.2069, 0.2222, 0.2622, 0.3391, 0.5203" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.069373, 0.069626, 0.070101, 0.071097, 0.073484, 0.076417, 0.078729", \
            "0.077703, 0.077382, 0.076844, 0.076010, 0.074893, 0.074663, 0.076773", \
            "0.088311, 0.087765, 0.086800, 0.085132, 0.082079, 0.078914, 0.077587", \
            "0.110773, 0.109968, 0.108491, 0.105847, 0.100191, 0.092461, 0.083915", \
            "0.157414, 0.156301, 0.154249, 0.150448, 0.141488, 0.127095, 0.105901", \
            "0.252567, 0.251077, 0.248388, 0.243424, 0.230546, 0.207232, 0.165550", \
            "0.445280, 0.443651, 0.440586, 0.433873, 0.416548, 0.382428, 0.310490" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.025516, -0.025212, -0.024552, -0.023210, -0.020379, -0.017290, -0.015087", \
            "-0.019326, -0.019581, -0.019990, -0.020575, -0.021128, -0.020346, -0.017327", \
            "-0.009604, -0.010118, -0.011004, -0.012530, -0.015158, -0.017394, -0.017118", \
            "0.011952, 0.011144, 0.009669, 0.006922, 0.001271, -0.005906, -0.012453", \
            "0.057774, 0.056597, 0.054455, 0.050243, 0.040623, 0.025663, 0.005910", \
            "0.152376, 0.150840, 0.147946, 0.142024, 0.127709, 0.102081, 0.059068", \
            "0.344979, 0.342991, 0.339192, 0.331555, 0.311966, 0.273389, 0.194458" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 836.9018;
    leakage_power () { when : "!A"; value : 1208.8996; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 464.9040; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.068968;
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
            "0.0143, 0.0149, 0.0158, 0.0176, 0.0226, 0.0360, 0.0876", \
            "0.0245, 0.0257, 0.0279, 0.0324, 0.0435, 0.0647, 0.1188", \
            "0.0294, 0.0309, 0.0338, 0.0397, 0.0543, 0.0833, 0.1503", \
            "0.0352, 0.0372, 0.0410, 0.0487, 0.0683, 0.1078, 0.2024", \
            "0.0409, 0.0435, 0.0486, 0.0589, 0.0850, 0.1386, 0.2715", \
            "0.0440, 0.0475, 0.0542, 0.0676, 0.1026, 0.1751, 0.3585", \
            "0.0399, 0.0443, 0.0529, 0.0706, 0.1167, 0.2140, 0.4643" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0142, 0.0147, 0.0155, 0.0171, 0.0215, 0.0329, 0.0766", \
            "0.0266, 0.0277, 0.0298, 0.0339, 0.0440, 0.0630, 0.1098", \
            "0.0333, 0.0347, 0.0375, 0.0430, 0.0566, 0.0829, 0.1428", \
            "0.0425, 0.0444, 0.0481, 0.0555, 0.0741, 0.1107, 0.1963", \
            "0.0548, 0.0574, 0.0623, 0.0723, 0.0975, 0.1482, 0.2704", \
            "0.0713, 0.0748, 0.0811, 0.0946, 0.1285, 0.1983, 0.3701", \
            "0.0939, 0.0984, 0.1070, 0.1239, 0.1692, 0.2640, 0.5026" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0079, 0.0082, 0.0087, 0.0104, 0.0161, 0.0348, 0.1103", \
            "0.0209, 0.0217, 0.0232, 0.0262, 0.0336, 0.0479, 0.1113", \
            "0.0299, 0.0309, 0.0329, 0.0368, 0.0469, 0.0665, 0.1224", \
            "0.0449, 0.0462, 0.0488, 0.0542, 0.0678, 0.0951, 0.1597", \
            "0.0702, 0.0721, 0.0752, 0.0829, 0.1013, 0.1390, 0.2303", \
            "0.1143, 0.1171, 0.1217, 0.1313, 0.1564, 0.2082, 0.3369", \
            "0.1967, 0.1988, 0.2032, 0.2180, 0.2499, 0.3210, 0.4998" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0068, 0.0070, 0.0075, 0.0088, 0.0135, 0.0287, 0.0894", \
            "0.0196, 0.0202, 0.0215, 0.0240, 0.0300, 0.0417, 0.0908", \
            "0.0286, 0.0295, 0.0312, 0.0347, 0.0430, 0.0590, 0.1024", \
            "0.0437, 0.0448, 0.0473, 0.0521, 0.0639, 0.0866, 0.1392", \
            "0.0691, 0.0707, 0.0744, 0.0811, 0.0978, 0.1301, 0.2052", \
            "0.1140, 0.1164, 0.1203, 0.1304, 0.1537, 0.1998, 0.3080", \
            "0.1956, 0.1984, 0.2053, 0.2179, 0.2478, 0.3142, 0.4694" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.092364, 0.092595, 0.093073, 0.094071, 0.096819, 0.100712, 0.104305", \
            "0.103877, 0.103509, 0.102874, 0.101838, 0.100205, 0.099314, 0.101459", \
            "0.118362, 0.117767, 0.116691, 0.114724, 0.110829, 0.106264, 0.103318", \
            "0.148652, 0.147806, 0.146265, 0.143258, 0.136506, 0.126427, 0.113942", \
            "0.211032, 0.209887, 0.207734, 0.203646, 0.193512, 0.175877, 0.147505", \
            "0.337894, 0.336381, 0.333597, 0.328349, 0.314149, 0.287241, 0.234392", \
            "0.594754, 0.593125, 0.590011, 0.583286, 0.563995, 0.526060, 0.439560" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.034066, -0.033765, -0.033093, -0.031694, -0.028381, -0.024099, -0.020565", \
            "-0.025522, -0.025794, -0.026258, -0.026991, -0.027941, -0.027606, -0.023987", \
            "-0.012497, -0.013028, -0.013973, -0.015700, -0.019011, -0.022450, -0.023202", \
            "0.016240, 0.015426, 0.013898, 0.010922, 0.004342, -0.005047, -0.015136", \
            "0.077230, 0.076055, 0.073870, 0.069447, 0.058732, 0.040505, 0.013488", \
            "0.203196, 0.201667, 0.198741, 0.192592, 0.177041, 0.147407, 0.092183", \
            "0.459706, 0.457722, 0.453885, 0.446027, 0.425140, 0.381984, 0.286309" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 27.2863;
    leakage_power () { when : "!A"; value : 34.2011; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 20.3716; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002790;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.465907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0198, 0.0308, 0.0520, 0.0989, 0.2429, 0.6435, 2.2428", \
            "0.0390, 0.0585, 0.0838, 0.1307, 0.2750, 0.6757, 2.2750", \
            "0.0487, 0.0753, 0.1105, 0.1627, 0.3069, 0.7077, 2.3070", \
            "0.0611, 0.0974, 0.1471, 0.2207, 0.3714, 0.7720, 2.3713", \
            "0.0758, 0.1251, 0.1942, 0.2998, 0.4994, 0.9013, 2.5003", \
            "0.0913, 0.1580, 0.2526, 0.4008, 0.6908, 1.1606, 2.7585", \
            "0.1040, 0.1930, 0.3216, 0.5259, 0.9380, 1.6192, 3.2766" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0188, 0.0283, 0.0467, 0.0872, 0.2117, 0.5581, 1.9407", \
            "0.0386, 0.0563, 0.0794, 0.1200, 0.2447, 0.5911, 1.9738", \
            "0.0494, 0.0737, 0.1059, 0.1529, 0.2776, 0.6240, 2.0067", \
            "0.0642, 0.0979, 0.1434, 0.2106, 0.3439, 0.6900, 2.0726", \
            "0.0838, 0.1303, 0.1944, 0.2911, 0.4733, 0.8230, 2.2051", \
            "0.1089, 0.1726, 0.2620, 0.3993, 0.6647, 1.0900, 2.4703", \
            "0.1409, 0.2273, 0.3501, 0.5422, 0.9229, 1.5454, 3.0027" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0130, 0.0278, 0.0582, 0.1261, 0.3359, 0.9197, 3.2507", \
            "0.0302, 0.0429, 0.0647, 0.1263, 0.3359, 0.9197, 3.2507", \
            "0.0425, 0.0600, 0.0833, 0.1348, 0.3359, 0.9197, 3.2507", \
            "0.0621, 0.0866, 0.1195, 0.1689, 0.3423, 0.9197, 3.2507", \
            "0.0937, 0.1278, 0.1745, 0.2443, 0.3951, 0.9205, 3.2507", \
            "0.1458, 0.1931, 0.2589, 0.3589, 0.5506, 0.9875, 3.2507", \
            "0.2378, 0.3002, 0.3919, 0.5335, 0.8105, 1.2653, 3.2637" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0110, 0.0232, 0.0485, 0.1051, 0.2798, 0.7661, 2.7078", \
            "0.0273, 0.0381, 0.0557, 0.1057, 0.2798, 0.7661, 2.7078", \
            "0.0393, 0.0543, 0.0742, 0.1152, 0.2798, 0.7661, 2.7078", \
            "0.0587, 0.0800, 0.1082, 0.1502, 0.2887, 0.7661, 2.7078", \
            "0.0905, 0.1210, 0.1614, 0.2212, 0.3443, 0.7693, 2.7078", \
            "0.1435, 0.1870, 0.2450, 0.3318, 0.4958, 0.8454, 2.7078", \
            "0.2360, 0.2954, 0.3794, 0.5044, 0.7429, 1.1306, 2.7345" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.003947, 0.004094, 0.004202, 0.004270, 0.004312, 0.004327, 0.004340", \
            "0.004045, 0.004027, 0.004067, 0.004153, 0.004253, 0.004310, 0.004339", \
            "0.004358, 0.004240, 0.004171, 0.004171, 0.004237, 0.004298, 0.004335", \
            "0.005117, 0.004851, 0.004611, 0.004416, 0.004316, 0.004316, 0.004339", \
            "0.006818, 0.006342, 0.005832, 0.005302, 0.004773, 0.004500, 0.004390", \
            "0.010456, 0.009702, 0.008790, 0.007704, 0.006349, 0.005300, 0.004662", \
            "0.018004, 0.016913, 0.015472, 0.013526, 0.010726, 0.007999, 0.005753" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.000800, -0.000641, -0.000534, -0.000471, -0.000434, -0.000420, -0.000414", \
            "-0.000787, -0.000777, -0.000706, -0.000602, -0.000499, -0.000447, -0.000422", \
            "-0.000503, -0.000604, -0.000641, -0.000606, -0.000519, -0.000458, -0.000425", \
            "0.000228, -0.000042, -0.000263, -0.000413, -0.000461, -0.000442, -0.000420", \
            "0.001912, 0.001398, 0.000872, 0.000369, -0.000074, -0.000283, -0.000370", \
            "0.005540, 0.004722, 0.003733, 0.002608, 0.001322, 0.000418, -0.000122", \
            "0.013100, 0.011927, 0.010343, 0.008233, 0.005364, 0.002826, 0.000859" );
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
    cell_leakage_power : 171.4654;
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
