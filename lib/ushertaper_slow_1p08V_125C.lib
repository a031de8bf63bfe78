/* ushertaper leaf slices, SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by make liberty from the project's own ngspice runs on the slices'
   Magic R+C extractions (bench: end caps, taps, VBN = 0 V).  Do not edit. */
library (ushertaper_slow_1p08V_125C) {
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
    cell_leakage_power : 301.8649;
    leakage_power () { when : "!A"; value : 132.9653; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 470.7644; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004309;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.380660;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0307, 0.0447, 0.0714, 0.1298, 0.3092, 0.8077, 2.7979", \
            "0.0610, 0.0789, 0.1057, 0.1645, 0.3444, 0.8433, 2.8337", \
            "0.0797, 0.1057, 0.1405, 0.1995, 0.3796, 0.8786, 2.8691", \
            "0.1046, 0.1433, 0.1952, 0.2703, 0.4504, 0.9495, 2.9403", \
            "0.1352, 0.1920, 0.2703, 0.3841, 0.5931, 1.0921, 3.0829", \
            "0.1705, 0.2515, 0.3668, 0.5392, 0.8524, 1.3777, 3.3681", \
            "0.2070, 0.3196, 0.4840, 0.7386, 1.2163, 1.9423, 3.9395" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0286, 0.0405, 0.0632, 0.1129, 0.2655, 0.6899, 2.3841", \
            "0.0589, 0.0752, 0.0985, 0.1487, 0.3018, 0.7264, 2.4207", \
            "0.0783, 0.1020, 0.1337, 0.1846, 0.3378, 0.7626, 2.4570", \
            "0.1055, 0.1408, 0.1882, 0.2566, 0.4106, 0.8354, 2.5298", \
            "0.1415, 0.1940, 0.2657, 0.3697, 0.5575, 0.9816, 2.6759", \
            "0.1877, 0.2639, 0.3707, 0.5290, 0.8152, 1.2752, 2.9682", \
            "0.2463, 0.3537, 0.5081, 0.7447, 1.1833, 1.8457, 3.5544" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0213, 0.0398, 0.0770, 0.1601, 0.4169, 1.1313, 3.9840", \
            "0.0356, 0.0472, 0.0784, 0.1601, 0.4168, 1.1313, 3.9840", \
            "0.0524, 0.0670, 0.0911, 0.1621, 0.4169, 1.1313, 3.9840", \
            "0.0801, 0.1014, 0.1304, 0.1854, 0.4170, 1.1313, 3.9840", \
            "0.1231, 0.1562, 0.1997, 0.2632, 0.4473, 1.1313, 3.9840", \
            "0.1903, 0.2405, 0.3085, 0.4045, 0.5831, 1.1554, 3.9840", \
            "0.2998, 0.3717, 0.4754, 0.6260, 0.8909, 1.3649, 3.9841" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0169, 0.0317, 0.0614, 0.1278, 0.3328, 0.9033, 3.1813", \
            "0.0305, 0.0396, 0.0634, 0.1278, 0.3328, 0.9033, 3.1813", \
            "0.0464, 0.0585, 0.0768, 0.1308, 0.3328, 0.9033, 3.1813", \
            "0.0729, 0.0911, 0.1150, 0.1561, 0.3339, 0.9033, 3.1813", \
            "0.1154, 0.1440, 0.1808, 0.2331, 0.3693, 0.9033, 3.1813", \
            "0.1825, 0.2275, 0.2861, 0.3670, 0.5120, 0.9377, 3.1814", \
            "0.2925, 0.3593, 0.4520, 0.5813, 0.8032, 1.1639, 3.1814" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.004280, 0.004416, 0.004510, 0.004567, 0.004572, 0.004380, 0.003340", \
            "0.004095, 0.004173, 0.004286, 0.004415, 0.004522, 0.004427, 0.003460", \
            "0.004114, 0.004146, 0.004216, 0.004331, 0.004472, 0.004450, 0.003561", \
            "0.004245, 0.004220, 0.004223, 0.004275, 0.004405, 0.004466, 0.003736", \
            "0.004622, 0.004512, 0.004418, 0.004357, 0.004377, 0.004464, 0.003995", \
            "0.005538, 0.005293, 0.005041, 0.004789, 0.004562, 0.004503, 0.004298", \
            "0.007594, 0.007155, 0.006635, 0.006052, 0.005365, 0.004862, 0.004589" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.000653, -0.000512, -0.000422, -0.000370, -0.000339, -0.000327, -0.000318", \
            "-0.000899, -0.000797, -0.000660, -0.000522, -0.000408, -0.000354, -0.000327", \
            "-0.000891, -0.000843, -0.000747, -0.000609, -0.000460, -0.000377, -0.000334", \
            "-0.000758, -0.000777, -0.000759, -0.000679, -0.000528, -0.000412, -0.000345", \
            "-0.000365, -0.000470, -0.000561, -0.000608, -0.000557, -0.000447, -0.000359", \
            "0.000582, 0.000352, 0.000101, -0.000152, -0.000366, -0.000405, -0.000356", \
            "0.002690, 0.002283, 0.001786, 0.001198, 0.000487, -0.000010, -0.000238" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 603.5758;
    leakage_power () { when : "!A"; value : 265.6498; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 941.5019; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.008282;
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
            "0.0255, 0.0329, 0.0467, 0.0764, 0.1665, 0.4161, 1.4120", \
            "0.0523, 0.0642, 0.0811, 0.1108, 0.2014, 0.4514, 1.4476", \
            "0.0672, 0.0844, 0.1089, 0.1459, 0.2364, 0.4866, 1.4830", \
            "0.0863, 0.1115, 0.1480, 0.2032, 0.3073, 0.5575, 1.5540", \
            "0.1091, 0.1453, 0.1992, 0.2825, 0.4373, 0.7001, 1.6966", \
            "0.1342, 0.1846, 0.2620, 0.3850, 0.6204, 0.9821, 1.9820", \
            "0.1576, 0.2268, 0.3341, 0.5104, 0.8615, 1.4149, 2.5541" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0240, 0.0304, 0.0422, 0.0674, 0.1441, 0.3565, 1.2042", \
            "0.0510, 0.0617, 0.0771, 0.1029, 0.1800, 0.3928, 1.2407", \
            "0.0669, 0.0825, 0.1049, 0.1386, 0.2160, 0.4289, 1.2770", \
            "0.0886, 0.1117, 0.1451, 0.1955, 0.2890, 0.5017, 1.3498", \
            "0.1170, 0.1506, 0.2005, 0.2768, 0.4181, 0.6483, 1.4959", \
            "0.1532, 0.2011, 0.2733, 0.3875, 0.6034, 0.9334, 1.7887", \
            "0.1986, 0.2649, 0.3672, 0.5329, 0.8580, 1.3648, 2.3771" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0148, 0.0241, 0.0427, 0.0843, 0.2129, 0.5707, 1.9994", \
            "0.0308, 0.0374, 0.0494, 0.0853, 0.2129, 0.5707, 1.9994", \
            "0.0458, 0.0551, 0.0690, 0.0966, 0.2130, 0.5707, 1.9994", \
            "0.0698, 0.0841, 0.1042, 0.1353, 0.2278, 0.5707, 1.9994", \
            "0.1071, 0.1292, 0.1605, 0.2066, 0.2952, 0.5827, 1.9994", \
            "0.1672, 0.1992, 0.2469, 0.3190, 0.4495, 0.6869, 1.9995", \
            "0.2669, 0.3125, 0.3821, 0.4915, 0.6954, 1.0021, 2.0735" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0117, 0.0192, 0.0340, 0.0673, 0.1699, 0.4556, 1.5964", \
            "0.0266, 0.0322, 0.0413, 0.0687, 0.1699, 0.4556, 1.5964", \
            "0.0408, 0.0488, 0.0602, 0.0809, 0.1704, 0.4556, 1.5964", \
            "0.0642, 0.0765, 0.0935, 0.1191, 0.1878, 0.4556, 1.5964", \
            "0.1014, 0.1208, 0.1477, 0.1866, 0.2585, 0.4727, 1.5964", \
            "0.1613, 0.1909, 0.2331, 0.2952, 0.4043, 0.5852, 1.5965", \
            "0.2614, 0.3046, 0.3684, 0.4662, 0.6402, 0.8947, 1.6938" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.007677, 0.007916, 0.008145, 0.008322, 0.008436, 0.008366, 0.007224", \
            "0.007437, 0.007521, 0.007667, 0.007898, 0.008199, 0.008329, 0.007551", \
            "0.007525, 0.007544, 0.007607, 0.007757, 0.008046, 0.008274, 0.007718", \
            "0.007846, 0.007786, 0.007742, 0.007756, 0.007914, 0.008177, 0.007908", \
            "0.008688, 0.008507, 0.008310, 0.008121, 0.008000, 0.008103, 0.008116", \
            "0.010646, 0.010286, 0.009843, 0.009323, 0.008724, 0.008351, 0.008297", \
            "0.014960, 0.014348, 0.013518, 0.012437, 0.010973, 0.009669, 0.008736" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.002115, -0.001852, -0.001616, -0.001447, -0.001339, -0.001293, -0.001270", \
            "-0.002473, -0.002361, -0.002168, -0.001890, -0.001575, -0.001393, -0.001301", \
            "-0.002397, -0.002363, -0.002267, -0.002065, -0.001728, -0.001472, -0.001326", \
            "-0.002065, -0.002119, -0.002148, -0.002102, -0.001874, -0.001582, -0.001367", \
            "-0.001191, -0.001362, -0.001553, -0.001733, -0.001809, -0.001652, -0.001413", \
            "0.000820, 0.000489, 0.000064, -0.000454, -0.001060, -0.001389, -0.001379", \
            "0.005182, 0.004644, 0.003881, 0.002843, 0.001358, 0.000001, -0.000907" );
        }
      }
    }
  }
  cell (ut_inv_3) {
    area : 9.0720;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 905.4493;
    leakage_power () { when : "!A"; value : 398.6150; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1412.2836; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.012071;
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
            "0.0255, 0.0304, 0.0399, 0.0599, 0.1204, 0.2872, 0.9522", \
            "0.0522, 0.0605, 0.0733, 0.0943, 0.1551, 0.3224, 0.9878", \
            "0.0670, 0.0790, 0.0976, 0.1272, 0.1901, 0.3575, 1.0231", \
            "0.0859, 0.1036, 0.1311, 0.1753, 0.2601, 0.4283, 1.0941", \
            "0.1086, 0.1338, 0.1741, 0.2402, 0.3687, 0.5710, 1.2366", \
            "0.1336, 0.1687, 0.2257, 0.3219, 0.5157, 0.8220, 1.5221", \
            "0.1568, 0.2044, 0.2835, 0.4193, 0.7032, 1.1694, 2.0940" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0241, 0.0284, 0.0364, 0.0536, 0.1050, 0.2472, 0.8139", \
            "0.0509, 0.0585, 0.0702, 0.0889, 0.1408, 0.2834, 0.8504", \
            "0.0668, 0.0778, 0.0947, 0.1216, 0.1768, 0.3194, 0.8866", \
            "0.0885, 0.1046, 0.1299, 0.1702, 0.2475, 0.3922, 0.9594", \
            "0.1167, 0.1402, 0.1776, 0.2383, 0.3558, 0.5391, 1.1055", \
            "0.1528, 0.1860, 0.2398, 0.3294, 0.5077, 0.7878, 1.3987", \
            "0.1981, 0.2439, 0.3194, 0.4478, 0.7123, 1.1409, 1.9847" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0148, 0.0210, 0.0334, 0.0611, 0.1469, 0.3857, 1.3393", \
            "0.0308, 0.0355, 0.0428, 0.0644, 0.1470, 0.3857, 1.3393", \
            "0.0457, 0.0523, 0.0626, 0.0801, 0.1500, 0.3857, 1.3393", \
            "0.0696, 0.0797, 0.0950, 0.1194, 0.1758, 0.3865, 1.3393", \
            "0.1069, 0.1224, 0.1461, 0.1834, 0.2546, 0.4217, 1.3393", \
            "0.1668, 0.1890, 0.2248, 0.2827, 0.3918, 0.5644, 1.3494", \
            "0.2663, 0.2983, 0.3495, 0.4357, 0.6057, 0.8657, 1.5213" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0118, 0.0168, 0.0267, 0.0489, 0.1175, 0.3084, 1.0708", \
            "0.0267, 0.0306, 0.0366, 0.0527, 0.1175, 0.3084, 1.0708", \
            "0.0409, 0.0464, 0.0550, 0.0691, 0.1217, 0.3084, 1.0708", \
            "0.0642, 0.0728, 0.0858, 0.1062, 0.1493, 0.3106, 1.0708", \
            "0.1013, 0.1150, 0.1356, 0.1673, 0.2264, 0.3506, 1.0709", \
            "0.1610, 0.1818, 0.2138, 0.2644, 0.3568, 0.4983, 1.0889", \
            "0.2609, 0.2913, 0.3394, 0.4174, 0.5649, 0.7827, 1.2793" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.011616, 0.011876, 0.012182, 0.012464, 0.012696, 0.012732, 0.011917", \
            "0.011253, 0.011336, 0.011491, 0.011769, 0.012224, 0.012560, 0.012099", \
            "0.011386, 0.011401, 0.011458, 0.011608, 0.011980, 0.012405, 0.012210", \
            "0.011871, 0.011800, 0.011733, 0.011707, 0.011838, 0.012206, 0.012336", \
            "0.013138, 0.012940, 0.012688, 0.012401, 0.012136, 0.012148, 0.012412", \
            "0.016082, 0.015700, 0.015157, 0.014448, 0.013509, 0.012777, 0.012549", \
            "0.022556, 0.021886, 0.020922, 0.019538, 0.017424, 0.015300, 0.013477" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.002771, -0.002483, -0.002160, -0.001873, -0.001659, -0.001562, -0.001516", \
            "-0.003298, -0.003187, -0.002980, -0.002629, -0.002125, -0.001774, -0.001582", \
            "-0.003183, -0.003153, -0.003065, -0.002849, -0.002385, -0.001933, -0.001638", \
            "-0.002683, -0.002746, -0.002801, -0.002795, -0.002569, -0.002132, -0.001725", \
            "-0.001370, -0.001554, -0.001796, -0.002074, -0.002303, -0.002194, -0.001815", \
            "0.001648, 0.001299, 0.000791, 0.000097, -0.000852, -0.001552, -0.001709", \
            "0.008193, 0.007633, 0.006752, 0.005435, 0.003334, 0.001139, -0.000676" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1207.1635;
    leakage_power () { when : "!A"; value : 531.3038; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1883.0232; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.016046;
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
            "0.0242, 0.0280, 0.0352, 0.0505, 0.0961, 0.2214, 0.7201", \
            "0.0497, 0.0566, 0.0674, 0.0849, 0.1307, 0.2565, 0.7557", \
            "0.0634, 0.0733, 0.0890, 0.1146, 0.1657, 0.2915, 0.7909", \
            "0.0808, 0.0952, 0.1183, 0.1564, 0.2311, 0.3623, 0.8619", \
            "0.1015, 0.1218, 0.1552, 0.2117, 0.3247, 0.5034, 1.0044", \
            "0.1236, 0.1517, 0.1988, 0.2800, 0.4486, 0.7212, 1.2900", \
            "0.1436, 0.1816, 0.2460, 0.3599, 0.6037, 1.0150, 1.8412" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0230, 0.0263, 0.0325, 0.0456, 0.0844, 0.1910, 0.6160", \
            "0.0487, 0.0549, 0.0648, 0.0808, 0.1200, 0.2271, 0.6524", \
            "0.0636, 0.0726, 0.0869, 0.1101, 0.1560, 0.2631, 0.6886", \
            "0.0838, 0.0969, 0.1181, 0.1529, 0.2211, 0.3359, 0.7613", \
            "0.1100, 0.1290, 0.1600, 0.2121, 0.3156, 0.4786, 0.9076", \
            "0.1433, 0.1700, 0.2144, 0.2904, 0.4462, 0.6957, 1.2013", \
            "0.1853, 0.2218, 0.2835, 0.3917, 0.6199, 0.9992, 1.7541" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0133, 0.0179, 0.0272, 0.0480, 0.1123, 0.2915, 1.0068", \
            "0.0294, 0.0332, 0.0391, 0.0535, 0.1123, 0.2915, 1.0068", \
            "0.0437, 0.0492, 0.0578, 0.0722, 0.1194, 0.2915, 1.0068", \
            "0.0667, 0.0749, 0.0878, 0.1089, 0.1522, 0.2972, 1.0068", \
            "0.1026, 0.1151, 0.1351, 0.1675, 0.2300, 0.3486, 1.0068", \
            "0.1600, 0.1783, 0.2081, 0.2578, 0.3547, 0.5061, 1.0434", \
            "0.2581, 0.2819, 0.3246, 0.3984, 0.5479, 0.7804, 1.2776" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0106, 0.0143, 0.0217, 0.0384, 0.0898, 0.2330, 0.8047", \
            "0.0256, 0.0288, 0.0339, 0.0445, 0.0900, 0.2330, 0.8047", \
            "0.0393, 0.0438, 0.0511, 0.0630, 0.0982, 0.2330, 0.8047", \
            "0.0617, 0.0688, 0.0799, 0.0975, 0.1325, 0.2411, 0.8047", \
            "0.0975, 0.1086, 0.1262, 0.1538, 0.2061, 0.2965, 0.8047", \
            "0.1550, 0.1718, 0.1991, 0.2431, 0.3258, 0.4511, 0.8527", \
            "0.2531, 0.2759, 0.3163, 0.3839, 0.5150, 0.7123, 1.1029" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.014989, 0.015278, 0.015672, 0.016104, 0.016467, 0.016611, 0.015948", \
            "0.014592, 0.014674, 0.014834, 0.015147, 0.015732, 0.016268, 0.016093", \
            "0.014798, 0.014804, 0.014851, 0.014995, 0.015417, 0.016010, 0.016156", \
            "0.015483, 0.015394, 0.015295, 0.015225, 0.015312, 0.015733, 0.016178", \
            "0.017224, 0.016995, 0.016686, 0.016297, 0.015873, 0.015756, 0.016134", \
            "0.021235, 0.020795, 0.020156, 0.019261, 0.017987, 0.016881, 0.016338", \
            "0.029958, 0.029214, 0.028142, 0.026434, 0.023707, 0.020781, 0.017972" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.004267, -0.003928, -0.003502, -0.003073, -0.002722, -0.002556, -0.002479", \
            "-0.004873, -0.004762, -0.004546, -0.004142, -0.003463, -0.002914, -0.002593", \
            "-0.004685, -0.004662, -0.004585, -0.004371, -0.003820, -0.003168, -0.002688", \
            "-0.003980, -0.004058, -0.004143, -0.004183, -0.003992, -0.003453, -0.002834", \
            "-0.002179, -0.002391, -0.002686, -0.003060, -0.003454, -0.003453, -0.002967", \
            "0.001914, 0.001526, 0.000932, 0.000071, -0.001206, -0.002307, -0.002737", \
            "0.010728, 0.010106, 0.009114, 0.007548, 0.004884, 0.001878, -0.000957" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1810.7577;
    leakage_power () { when : "!A"; value : 796.9806; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2824.5348; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.023807;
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
            "0.0239, 0.0264, 0.0314, 0.0418, 0.0726, 0.1564, 0.4892", \
            "0.0489, 0.0537, 0.0618, 0.0756, 0.1070, 0.1913, 0.5247", \
            "0.0622, 0.0692, 0.0809, 0.1009, 0.1419, 0.2263, 0.5599", \
            "0.0791, 0.0891, 0.1062, 0.1359, 0.1971, 0.2972, 0.6307", \
            "0.0990, 0.1131, 0.1376, 0.1811, 0.2731, 0.4234, 0.7733", \
            "0.1202, 0.1398, 0.1739, 0.2357, 0.3708, 0.5990, 1.0589", \
            "0.1389, 0.1651, 0.2117, 0.2974, 0.4897, 0.8287, 1.5317" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0227, 0.0250, 0.0293, 0.0382, 0.0645, 0.1358, 0.4195", \
            "0.0481, 0.0525, 0.0598, 0.0724, 0.0998, 0.1717, 0.4558", \
            "0.0627, 0.0690, 0.0796, 0.0978, 0.1351, 0.2077, 0.4920", \
            "0.0823, 0.0915, 0.1072, 0.1344, 0.1902, 0.2807, 0.5647", \
            "0.1078, 0.1211, 0.1439, 0.1841, 0.2685, 0.4058, 0.7111", \
            "0.1403, 0.1589, 0.1911, 0.2492, 0.3746, 0.5842, 1.0038", \
            "0.1809, 0.2061, 0.2508, 0.3326, 0.5139, 0.8282, 1.4721" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0128, 0.0159, 0.0221, 0.0359, 0.0788, 0.1983, 0.6754", \
            "0.0290, 0.0316, 0.0362, 0.0446, 0.0802, 0.1983, 0.6754", \
            "0.0432, 0.0469, 0.0533, 0.0644, 0.0925, 0.1986, 0.6754", \
            "0.0657, 0.0715, 0.0812, 0.0976, 0.1317, 0.2158, 0.6754", \
            "0.1010, 0.1098, 0.1247, 0.1502, 0.2015, 0.2865, 0.6804", \
            "0.1579, 0.1708, 0.1925, 0.2312, 0.3110, 0.4377, 0.7657", \
            "0.2552, 0.2723, 0.3029, 0.3586, 0.4791, 0.6773, 1.0695" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0103, 0.0128, 0.0178, 0.0289, 0.0632, 0.1587, 0.5402", \
            "0.0253, 0.0275, 0.0313, 0.0379, 0.0651, 0.1587, 0.5402", \
            "0.0388, 0.0421, 0.0474, 0.0567, 0.0782, 0.1597, 0.5402", \
            "0.0609, 0.0660, 0.0743, 0.0882, 0.1164, 0.1791, 0.5402", \
            "0.0963, 0.1040, 0.1173, 0.1393, 0.1826, 0.2523, 0.5491", \
            "0.1530, 0.1653, 0.1853, 0.2197, 0.2888, 0.3951, 0.6436", \
            "0.2504, 0.2666, 0.2961, 0.3476, 0.4560, 0.6257, 0.9501" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.022278, 0.022605, 0.023092, 0.023703, 0.024375, 0.024741, 0.024383", \
            "0.021741, 0.021824, 0.021987, 0.022322, 0.023084, 0.023988, 0.024366", \
            "0.022070, 0.022070, 0.022103, 0.022230, 0.022685, 0.023530, 0.024274", \
            "0.023127, 0.023020, 0.022885, 0.022747, 0.022731, 0.023160, 0.024065", \
            "0.025770, 0.025522, 0.025142, 0.024611, 0.023903, 0.023486, 0.023868", \
            "0.031842, 0.031349, 0.030622, 0.029460, 0.027631, 0.025779, 0.024445", \
            "0.044973, 0.044209, 0.042942, 0.040862, 0.037160, 0.032750, 0.027899" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.006429, -0.006059, -0.005521, -0.004864, -0.004212, -0.003867, -0.003702", \
            "-0.007272, -0.007162, -0.006942, -0.006493, -0.005560, -0.004603, -0.003951", \
            "-0.006969, -0.006953, -0.006890, -0.006692, -0.006060, -0.005067, -0.004153", \
            "-0.005889, -0.005979, -0.006096, -0.006205, -0.006115, -0.005487, -0.004444", \
            "-0.003160, -0.003389, -0.003742, -0.004251, -0.004929, -0.005221, -0.004652", \
            "0.003019, 0.002600, 0.001921, 0.000840, -0.000970, -0.002838, -0.004016", \
            "0.016284, 0.015619, 0.014531, 0.012641, 0.009104, 0.004646, -0.000317" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 2414.3551;
    leakage_power () { when : "!A"; value : 1062.6422; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 3766.0680; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.031567;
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
            "0.0238, 0.0257, 0.0295, 0.0375, 0.0609, 0.1240, 0.3738", \
            "0.0486, 0.0523, 0.0588, 0.0702, 0.0951, 0.1587, 0.4091", \
            "0.0617, 0.0671, 0.0764, 0.0930, 0.1282, 0.1936, 0.4443", \
            "0.0783, 0.0860, 0.0996, 0.1242, 0.1767, 0.2640, 0.5151", \
            "0.0979, 0.1087, 0.1280, 0.1637, 0.2421, 0.3743, 0.6577", \
            "0.1188, 0.1337, 0.1606, 0.2107, 0.3246, 0.5240, 0.9334", \
            "0.1369, 0.1570, 0.1936, 0.2627, 0.4230, 0.7155, 1.3399" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0227, 0.0244, 0.0277, 0.0346, 0.0546, 0.1083, 0.3213", \
            "0.0479, 0.0513, 0.0571, 0.0675, 0.0898, 0.1441, 0.3576", \
            "0.0623, 0.0672, 0.0757, 0.0908, 0.1228, 0.1800, 0.3936", \
            "0.0817, 0.0888, 0.1013, 0.1238, 0.1717, 0.2512, 0.4663", \
            "0.1069, 0.1171, 0.1352, 0.1682, 0.2403, 0.3612, 0.6129", \
            "0.1390, 0.1532, 0.1788, 0.2260, 0.3321, 0.5158, 0.8896", \
            "0.1790, 0.1985, 0.2338, 0.2997, 0.4516, 0.7242, 1.2971" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0126, 0.0149, 0.0195, 0.0299, 0.0621, 0.1517, 0.5098", \
            "0.0289, 0.0309, 0.0345, 0.0407, 0.0652, 0.1517, 0.5098", \
            "0.0429, 0.0458, 0.0508, 0.0600, 0.0808, 0.1544, 0.5098", \
            "0.0652, 0.0697, 0.0775, 0.0911, 0.1201, 0.1794, 0.5098", \
            "0.1003, 0.1069, 0.1188, 0.1401, 0.1844, 0.2579, 0.5277", \
            "0.1569, 0.1668, 0.1837, 0.2155, 0.2842, 0.3966, 0.6440", \
            "0.2539, 0.2664, 0.2903, 0.3357, 0.4380, 0.6128, 0.9606" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0102, 0.0121, 0.0158, 0.0242, 0.0500, 0.1217, 0.4080", \
            "0.0253, 0.0270, 0.0299, 0.0353, 0.0537, 0.1217, 0.4080", \
            "0.0387, 0.0412, 0.0455, 0.0531, 0.0698, 0.1254, 0.4080", \
            "0.0607, 0.0646, 0.0713, 0.0829, 0.1071, 0.1521, 0.4080", \
            "0.0958, 0.1017, 0.1123, 0.1308, 0.1684, 0.2293, 0.4315", \
            "0.1523, 0.1616, 0.1774, 0.2063, 0.2661, 0.3609, 0.5554", \
            "0.2492, 0.2615, 0.2841, 0.3266, 0.4199, 0.5712, 0.8614" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.029560, 0.029887, 0.030448, 0.031231, 0.032185, 0.032795, 0.032710", \
            "0.028887, 0.028966, 0.029134, 0.029479, 0.030349, 0.031572, 0.032477", \
            "0.029341, 0.029338, 0.029358, 0.029467, 0.029921, 0.030931, 0.032201", \
            "0.030773, 0.030657, 0.030496, 0.030301, 0.030181, 0.030551, 0.031767", \
            "0.034329, 0.034068, 0.033639, 0.032996, 0.032034, 0.031312, 0.031520", \
            "0.042461, 0.041950, 0.041151, 0.039811, 0.037486, 0.034917, 0.032696", \
            "0.059995, 0.059237, 0.057824, 0.055529, 0.051044, 0.045256, 0.038411" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.008597, -0.008210, -0.007602, -0.006762, -0.005795, -0.005224, -0.004940", \
            "-0.009671, -0.009562, -0.009342, -0.008873, -0.007772, -0.006423, -0.005371", \
            "-0.009252, -0.009239, -0.009187, -0.009008, -0.008354, -0.007100, -0.005709", \
            "-0.007796, -0.007892, -0.008031, -0.008193, -0.008210, -0.007589, -0.006167", \
            "-0.004137, -0.004374, -0.004765, -0.005372, -0.006294, -0.006909, -0.006408", \
            "0.004129, 0.003690, 0.002967, 0.001727, -0.000519, -0.003100, -0.005168", \
            "0.021842, 0.021154, 0.019998, 0.017891, 0.013687, 0.007954, 0.000870" );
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
      capacitance : 0.047085;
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
            "0.0238, 0.0251, 0.0277, 0.0332, 0.0492, 0.0916, 0.2586", \
            "0.0484, 0.0510, 0.0556, 0.0642, 0.0834, 0.1261, 0.2937", \
            "0.0614, 0.0651, 0.0717, 0.0842, 0.1122, 0.1611, 0.3288", \
            "0.0778, 0.0831, 0.0927, 0.1110, 0.1526, 0.2248, 0.3996", \
            "0.0971, 0.1045, 0.1181, 0.1444, 0.2057, 0.3148, 0.5421", \
            "0.1179, 0.1279, 0.1467, 0.1834, 0.2711, 0.4334, 0.7796", \
            "0.1356, 0.1495, 0.1747, 0.2251, 0.3472, 0.5808, 1.1042" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0227, 0.0239, 0.0262, 0.0310, 0.0447, 0.0809, 0.2233", \
            "0.0480, 0.0503, 0.0545, 0.0623, 0.0798, 0.1165, 0.2594", \
            "0.0623, 0.0656, 0.0717, 0.0830, 0.1084, 0.1524, 0.2955", \
            "0.0816, 0.0864, 0.0953, 0.1121, 0.1500, 0.2158, 0.3682", \
            "0.1066, 0.1136, 0.1263, 0.1507, 0.2073, 0.3072, 0.5144", \
            "0.1384, 0.1480, 0.1659, 0.2008, 0.2829, 0.4329, 0.7498", \
            "0.1780, 0.1915, 0.2158, 0.2641, 0.3802, 0.5997, 1.0817" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0124, 0.0140, 0.0171, 0.0240, 0.0455, 0.1053, 0.3442", \
            "0.0288, 0.0301, 0.0326, 0.0375, 0.0516, 0.1053, 0.3442", \
            "0.0427, 0.0447, 0.0483, 0.0550, 0.0709, 0.1134, 0.3442", \
            "0.0648, 0.0679, 0.0735, 0.0838, 0.1067, 0.1479, 0.3465", \
            "0.0998, 0.1044, 0.1128, 0.1286, 0.1640, 0.2244, 0.3886", \
            "0.1562, 0.1626, 0.1748, 0.1983, 0.2525, 0.3462, 0.5397", \
            "0.2529, 0.2616, 0.2778, 0.3110, 0.3901, 0.5337, 0.8299" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0102, 0.0115, 0.0140, 0.0197, 0.0370, 0.0849, 0.2759", \
            "0.0254, 0.0266, 0.0287, 0.0327, 0.0435, 0.0852, 0.2759", \
            "0.0389, 0.0406, 0.0436, 0.0493, 0.0622, 0.0943, 0.2759", \
            "0.0607, 0.0635, 0.0683, 0.0770, 0.0963, 0.1299, 0.2801", \
            "0.0957, 0.0999, 0.1074, 0.1213, 0.1517, 0.2022, 0.3265", \
            "0.1521, 0.1584, 0.1698, 0.1911, 0.2392, 0.3193, 0.4790", \
            "0.2488, 0.2573, 0.2728, 0.3045, 0.3774, 0.5040, 0.7536" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.044092, 0.044471, 0.045086, 0.046090, 0.047585, 0.048748, 0.049204", \
            "0.043172, 0.043256, 0.043420, 0.043774, 0.044758, 0.046478, 0.048378", \
            "0.043889, 0.043879, 0.043879, 0.043960, 0.044376, 0.045562, 0.047701", \
            "0.046081, 0.045956, 0.045757, 0.045470, 0.045154, 0.045333, 0.046898", \
            "0.051489, 0.051208, 0.050720, 0.049907, 0.048515, 0.047166, 0.046800", \
            "0.063748, 0.063228, 0.062309, 0.060725, 0.057633, 0.053761, 0.049681", \
            "0.090118, 0.089357, 0.087827, 0.085218, 0.079517, 0.071331, 0.060463" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.012948, -0.012544, -0.011853, -0.010754, -0.009185, -0.008070, -0.007464", \
            "-0.014467, -0.014360, -0.014142, -0.013660, -0.012372, -0.010358, -0.008383", \
            "-0.013813, -0.013805, -0.013767, -0.013619, -0.012985, -0.011411, -0.009057", \
            "-0.011599, -0.011703, -0.011871, -0.012109, -0.012317, -0.011843, -0.009866", \
            "-0.006078, -0.006325, -0.006765, -0.007505, -0.008818, -0.010066, -0.010002", \
            "0.006356, 0.005898, 0.005112, 0.003665, 0.000761, -0.003077, -0.007062", \
            "0.032960, 0.032250, 0.030996, 0.028669, 0.023464, 0.015589, 0.004465" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 4828.6800;
    leakage_power () { when : "!A"; value : 2125.2564; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 7532.1036; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.062609;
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
            "0.0240, 0.0250, 0.0270, 0.0312, 0.0434, 0.0756, 0.2011", \
            "0.0485, 0.0505, 0.0541, 0.0610, 0.0772, 0.1099, 0.2361", \
            "0.0614, 0.0642, 0.0694, 0.0794, 0.1029, 0.1449, 0.2711", \
            "0.0778, 0.0818, 0.0892, 0.1039, 0.1386, 0.2012, 0.3419", \
            "0.0972, 0.1028, 0.1133, 0.1341, 0.1847, 0.2788, 0.4800", \
            "0.1181, 0.1256, 0.1401, 0.1690, 0.2409, 0.3791, 0.6850", \
            "0.1361, 0.1467, 0.1658, 0.2052, 0.3046, 0.5015, 0.9590" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0229, 0.0238, 0.0255, 0.0292, 0.0398, 0.0674, 0.1746", \
            "0.0483, 0.0500, 0.0533, 0.0596, 0.0742, 0.1028, 0.2107", \
            "0.0626, 0.0652, 0.0699, 0.0790, 0.1002, 0.1383, 0.2467", \
            "0.0820, 0.0857, 0.0925, 0.1060, 0.1376, 0.1946, 0.3194", \
            "0.1070, 0.1124, 0.1222, 0.1416, 0.1885, 0.2748, 0.4582", \
            "0.1390, 0.1462, 0.1601, 0.1875, 0.2550, 0.3835, 0.6638", \
            "0.1788, 0.1891, 0.2075, 0.2455, 0.3404, 0.5263, 0.9493" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0124, 0.0136, 0.0159, 0.0211, 0.0372, 0.0822, 0.2615", \
            "0.0288, 0.0298, 0.0318, 0.0357, 0.0455, 0.0833, 0.2615", \
            "0.0427, 0.0442, 0.0470, 0.0524, 0.0654, 0.0951, 0.2615", \
            "0.0648, 0.0672, 0.0715, 0.0798, 0.0990, 0.1339, 0.2701", \
            "0.0998, 0.1033, 0.1097, 0.1223, 0.1520, 0.2045, 0.3274", \
            "0.1563, 0.1611, 0.1707, 0.1892, 0.2339, 0.3153, 0.4855", \
            "0.2531, 0.2597, 0.2723, 0.2983, 0.3625, 0.4861, 0.7495" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0102, 0.0112, 0.0132, 0.0175, 0.0306, 0.0668, 0.2104", \
            "0.0257, 0.0266, 0.0282, 0.0314, 0.0392, 0.0684, 0.2104", \
            "0.0392, 0.0405, 0.0429, 0.0475, 0.0582, 0.0808, 0.2104", \
            "0.0612, 0.0633, 0.0671, 0.0741, 0.0903, 0.1190, 0.2216", \
            "0.0963, 0.0994, 0.1053, 0.1166, 0.1421, 0.1862, 0.2823", \
            "0.1528, 0.1576, 0.1666, 0.1835, 0.2237, 0.2940, 0.4355", \
            "0.2497, 0.2561, 0.2682, 0.2932, 0.3531, 0.4634, 0.6877" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.058672, 0.059041, 0.059697, 0.060846, 0.062811, 0.064568, 0.065550", \
            "0.057480, 0.057559, 0.057717, 0.058082, 0.059121, 0.061183, 0.064009", \
            "0.058467, 0.058451, 0.058441, 0.058488, 0.058862, 0.060102, 0.062931", \
            "0.061457, 0.061320, 0.061091, 0.060731, 0.060232, 0.060195, 0.061854", \
            "0.068764, 0.068465, 0.067936, 0.066992, 0.065227, 0.063277, 0.062179", \
            "0.085207, 0.084664, 0.083664, 0.081930, 0.078194, 0.073131, 0.067191", \
            "0.120411, 0.119641, 0.118084, 0.115125, 0.108608, 0.098423, 0.083688" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.017317, -0.016903, -0.016167, -0.014898, -0.012807, -0.011078, -0.010053", \
            "-0.019264, -0.019158, -0.018943, -0.018458, -0.017081, -0.014567, -0.011601", \
            "-0.018368, -0.018363, -0.018334, -0.018212, -0.017621, -0.015896, -0.012664", \
            "-0.015393, -0.015501, -0.015687, -0.015978, -0.016344, -0.016079, -0.013792", \
            "-0.008010, -0.008262, -0.008727, -0.009556, -0.011170, -0.012993, -0.013586", \
            "0.008581, 0.008115, 0.007289, 0.005727, 0.002340, -0.002568, -0.008472", \
            "0.044054, 0.043335, 0.042026, 0.039559, 0.033674, 0.024081, 0.009239" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 141.6421;
    leakage_power () { when : "!A"; value : 51.9060; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 231.3781; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002588;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.199419;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0394, 0.0663, 0.1185, 0.2342, 0.5911, 1.5837, 5.5467", \
            "0.0733, 0.1011, 0.1538, 0.2700, 0.6272, 1.6200, 5.5832", \
            "0.0979, 0.1360, 0.1893, 0.3057, 0.6632, 1.6561, 5.6194", \
            "0.1319, 0.1894, 0.2606, 0.3777, 0.7354, 1.7285, 5.6920", \
            "0.1752, 0.2625, 0.3715, 0.5225, 0.8805, 1.8737, 5.8374", \
            "0.2262, 0.3557, 0.5226, 0.7551, 1.1713, 2.1642, 6.1280", \
            "0.2810, 0.4669, 0.7159, 1.0733, 1.7029, 2.7465, 6.7093" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0371, 0.0612, 0.1079, 0.2115, 0.5309, 1.4195, 4.9676", \
            "0.0714, 0.0969, 0.1441, 0.2481, 0.5679, 1.4566, 5.0048", \
            "0.0969, 0.1322, 0.1805, 0.2846, 0.6046, 1.4934, 5.0416", \
            "0.1340, 0.1870, 0.2530, 0.3584, 0.6784, 1.5674, 5.1156", \
            "0.1853, 0.2657, 0.3664, 0.5064, 0.8269, 1.7157, 5.2639", \
            "0.2539, 0.3743, 0.5283, 0.7431, 1.1253, 2.0127, 5.5605", \
            "0.3449, 0.5200, 0.7514, 1.0814, 1.6635, 2.6091, 6.1543" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0310, 0.0677, 0.1413, 0.3057, 0.8137, 2.2271, 7.8708", \
            "0.0401, 0.0695, 0.1413, 0.3057, 0.8137, 2.2271, 7.8708", \
            "0.0596, 0.0831, 0.1441, 0.3057, 0.8137, 2.2271, 7.8708", \
            "0.0916, 0.1224, 0.1696, 0.3094, 0.8137, 2.2271, 7.8708", \
            "0.1428, 0.1897, 0.2482, 0.3557, 0.8139, 2.2271, 7.8708", \
            "0.2215, 0.2961, 0.3855, 0.5103, 0.8718, 2.2271, 7.8708", \
            "0.3449, 0.4596, 0.6022, 0.7934, 1.1401, 2.2710, 7.8708" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0264, 0.0578, 0.1207, 0.2612, 0.6953, 1.9033, 6.7268", \
            "0.0356, 0.0599, 0.1207, 0.2612, 0.6953, 1.9033, 6.7268", \
            "0.0538, 0.0735, 0.1241, 0.2612, 0.6953, 1.9033, 6.7268", \
            "0.0844, 0.1113, 0.1501, 0.2661, 0.6953, 1.9033, 6.7268", \
            "0.1339, 0.1754, 0.2263, 0.3138, 0.6964, 1.9033, 6.7268", \
            "0.2115, 0.2783, 0.3572, 0.4656, 0.7597, 1.9034, 6.7268", \
            "0.3342, 0.4394, 0.5668, 0.7348, 1.0315, 1.9587, 6.7269" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.002624, 0.002694, 0.002728, 0.002740, 0.002697, 0.002484, 0.001558", \
            "0.002493, 0.002567, 0.002641, 0.002697, 0.002702, 0.002526, 0.001617", \
            "0.002479, 0.002526, 0.002592, 0.002662, 0.002698, 0.002556, 0.001672", \
            "0.002511, 0.002520, 0.002555, 0.002616, 0.002683, 0.002602, 0.001774", \
            "0.002640, 0.002598, 0.002580, 0.002596, 0.002656, 0.002649, 0.001950", \
            "0.002982, 0.002861, 0.002759, 0.002685, 0.002663, 0.002685, 0.002211", \
            "0.003783, 0.003536, 0.003296, 0.003061, 0.002840, 0.002748, 0.002510" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "-0.000296, -0.000226, -0.000193, -0.000177, -0.000168, -0.000164, -0.000159", \
            "-0.000456, -0.000367, -0.000285, -0.000227, -0.000189, -0.000172, -0.000162", \
            "-0.000478, -0.000418, -0.000339, -0.000264, -0.000206, -0.000179, -0.000163", \
            "-0.000449, -0.000433, -0.000384, -0.000311, -0.000233, -0.000190, -0.000167", \
            "-0.000315, -0.000355, -0.000366, -0.000336, -0.000265, -0.000207, -0.000172", \
            "0.000041, -0.000079, -0.000181, -0.000249, -0.000257, -0.000216, -0.000177", \
            "0.000870, 0.000630, 0.000387, 0.000146, -0.000071, -0.000155, -0.000163" );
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
    cell_leakage_power : 10.2676;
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
