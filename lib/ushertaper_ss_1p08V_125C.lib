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
    cell_leakage_power : 301.8708;
    leakage_power () { when : "!A"; value : 132.9728; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 470.7688; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004309;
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
            "0.0307, 0.0714, 0.1298, 0.3092, 0.8077", \
            "0.0610, 0.1057, 0.1645, 0.3444, 0.8433", \
            "0.0797, 0.1405, 0.1995, 0.3796, 0.8786", \
            "0.1046, 0.1952, 0.2703, 0.4504, 0.9496", \
            "0.1353, 0.2703, 0.3841, 0.5931, 1.0921" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0286, 0.0632, 0.1129, 0.2655, 0.6899", \
            "0.0589, 0.0985, 0.1487, 0.3018, 0.7264", \
            "0.0783, 0.1337, 0.1846, 0.3378, 0.7626", \
            "0.1055, 0.1883, 0.2566, 0.4106, 0.8354", \
            "0.1415, 0.2658, 0.3697, 0.5575, 0.9816" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0213, 0.0770, 0.1601, 0.4168, 1.1313", \
            "0.0356, 0.0784, 0.1601, 0.4168, 1.1313", \
            "0.0524, 0.0910, 0.1621, 0.4168, 1.1313", \
            "0.0799, 0.1303, 0.1854, 0.4170, 1.1313", \
            "0.1227, 0.1995, 0.2630, 0.4472, 1.1313" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0169, 0.0614, 0.1278, 0.3328, 0.9033", \
            "0.0305, 0.0634, 0.1278, 0.3328, 0.9033", \
            "0.0464, 0.0767, 0.1308, 0.3328, 0.9033", \
            "0.0728, 0.1150, 0.1560, 0.3338, 0.9033", \
            "0.1150, 0.1805, 0.2329, 0.3692, 0.9033" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.004279, 0.004510, 0.004567, 0.004571, 0.004380", \
            "0.004095, 0.004285, 0.004414, 0.004522, 0.004427", \
            "0.004114, 0.004216, 0.004331, 0.004472, 0.004450", \
            "0.004245, 0.004222, 0.004276, 0.004406, 0.004467", \
            "0.004621, 0.004417, 0.004357, 0.004379, 0.004467" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000653, -0.000422, -0.000370, -0.000339, -0.000327", \
            "-0.000899, -0.000660, -0.000522, -0.000408, -0.000354", \
            "-0.000891, -0.000747, -0.000609, -0.000460, -0.000377", \
            "-0.000758, -0.000759, -0.000679, -0.000528, -0.000412", \
            "-0.000365, -0.000561, -0.000608, -0.000557, -0.000448" );
        }
      }
    }
  }
  cell (ut_inv_2) {
    area : 7.2576;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 603.5877;
    leakage_power () { when : "!A"; value : 265.6573; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 941.5181; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.008282;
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
            "0.0255, 0.0467, 0.0764, 0.1665, 0.4161", \
            "0.0523, 0.0811, 0.1108, 0.2014, 0.4514", \
            "0.0672, 0.1089, 0.1459, 0.2364, 0.4866", \
            "0.0863, 0.1481, 0.2033, 0.3073, 0.5575", \
            "0.1092, 0.1992, 0.2825, 0.4373, 0.7001" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0240, 0.0422, 0.0674, 0.1441, 0.3565", \
            "0.0510, 0.0771, 0.1029, 0.1800, 0.3928", \
            "0.0669, 0.1049, 0.1386, 0.2160, 0.4290", \
            "0.0887, 0.1452, 0.1955, 0.2890, 0.5017", \
            "0.1171, 0.2005, 0.2769, 0.4182, 0.6483" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0148, 0.0427, 0.0843, 0.2129, 0.5707", \
            "0.0308, 0.0494, 0.0853, 0.2129, 0.5707", \
            "0.0457, 0.0690, 0.0966, 0.2129, 0.5707", \
            "0.0697, 0.1041, 0.1352, 0.2278, 0.5707", \
            "0.1069, 0.1602, 0.2064, 0.2951, 0.5826" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0117, 0.0340, 0.0673, 0.1699, 0.4556", \
            "0.0266, 0.0413, 0.0687, 0.1699, 0.4556", \
            "0.0408, 0.0602, 0.0809, 0.1704, 0.4556", \
            "0.0641, 0.0934, 0.1190, 0.1878, 0.4556", \
            "0.1012, 0.1475, 0.1864, 0.2584, 0.4726" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.007677, 0.008144, 0.008321, 0.008435, 0.008366", \
            "0.007436, 0.007667, 0.007898, 0.008198, 0.008329", \
            "0.007524, 0.007607, 0.007757, 0.008047, 0.008274", \
            "0.007846, 0.007742, 0.007755, 0.007917, 0.008178", \
            "0.008687, 0.008310, 0.008120, 0.008004, 0.008110" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.002115, -0.001616, -0.001447, -0.001339, -0.001293", \
            "-0.002473, -0.002168, -0.001890, -0.001575, -0.001393", \
            "-0.002397, -0.002267, -0.002065, -0.001728, -0.001472", \
            "-0.002065, -0.002148, -0.002102, -0.001874, -0.001582", \
            "-0.001193, -0.001553, -0.001734, -0.001809, -0.001652" );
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
      capacitance : 0.012068;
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
            "0.0255, 0.0399, 0.0599, 0.1204, 0.2872", \
            "0.0522, 0.0733, 0.0943, 0.1551, 0.3224", \
            "0.0670, 0.0976, 0.1272, 0.1901, 0.3575", \
            "0.0860, 0.1312, 0.1753, 0.2601, 0.4283", \
            "0.1087, 0.1741, 0.2402, 0.3687, 0.5710" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0241, 0.0364, 0.0536, 0.1050, 0.2472", \
            "0.0509, 0.0702, 0.0889, 0.1408, 0.2834", \
            "0.0668, 0.0947, 0.1216, 0.1768, 0.3194", \
            "0.0885, 0.1299, 0.1702, 0.2475, 0.3922", \
            "0.1168, 0.1776, 0.2383, 0.3559, 0.5391" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0148, 0.0334, 0.0611, 0.1469, 0.3857", \
            "0.0308, 0.0428, 0.0644, 0.1469, 0.3857", \
            "0.0457, 0.0626, 0.0801, 0.1499, 0.3857", \
            "0.0695, 0.0949, 0.1193, 0.1757, 0.3865", \
            "0.1067, 0.1459, 0.1831, 0.2545, 0.4216" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0118, 0.0267, 0.0489, 0.1175, 0.3084", \
            "0.0267, 0.0366, 0.0527, 0.1175, 0.3084", \
            "0.0408, 0.0550, 0.0690, 0.1217, 0.3084", \
            "0.0641, 0.0857, 0.1061, 0.1492, 0.3105", \
            "0.1010, 0.1354, 0.1670, 0.2262, 0.3505" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.011605, 0.012172, 0.012463, 0.012695, 0.012731", \
            "0.011250, 0.011489, 0.011768, 0.012224, 0.012559", \
            "0.011384, 0.011456, 0.011608, 0.011981, 0.012406", \
            "0.011872, 0.011731, 0.011704, 0.011842, 0.012209", \
            "0.013137, 0.012689, 0.012401, 0.012134, 0.012158" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.002771, -0.002160, -0.001873, -0.001659, -0.001562", \
            "-0.003298, -0.002980, -0.002629, -0.002125, -0.001774", \
            "-0.003183, -0.003065, -0.002849, -0.002385, -0.001933", \
            "-0.002683, -0.002801, -0.002795, -0.002569, -0.002132", \
            "-0.001372, -0.001797, -0.002075, -0.002304, -0.002195" );
        }
      }
    }
  }
  cell (ut_inv_4) {
    area : 10.8864;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1207.1673;
    leakage_power () { when : "!A"; value : 531.3114; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1883.0232; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.016043;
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
            "0.0242, 0.0352, 0.0505, 0.0961, 0.2214", \
            "0.0497, 0.0674, 0.0849, 0.1307, 0.2565", \
            "0.0634, 0.0890, 0.1146, 0.1657, 0.2915", \
            "0.0809, 0.1183, 0.1564, 0.2311, 0.3623", \
            "0.1015, 0.1552, 0.2117, 0.3247, 0.5034" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0230, 0.0325, 0.0456, 0.0844, 0.1910", \
            "0.0487, 0.0648, 0.0808, 0.1200, 0.2271", \
            "0.0636, 0.0869, 0.1101, 0.1560, 0.2631", \
            "0.0838, 0.1181, 0.1530, 0.2211, 0.3359", \
            "0.1101, 0.1601, 0.2122, 0.3156, 0.4786" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0133, 0.0272, 0.0480, 0.1123, 0.2915", \
            "0.0294, 0.0391, 0.0535, 0.1123, 0.2915", \
            "0.0437, 0.0577, 0.0722, 0.1193, 0.2915", \
            "0.0666, 0.0878, 0.1088, 0.1521, 0.2972", \
            "0.1022, 0.1348, 0.1673, 0.2298, 0.3485" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0106, 0.0217, 0.0384, 0.0898, 0.2330", \
            "0.0256, 0.0339, 0.0445, 0.0900, 0.2330", \
            "0.0392, 0.0510, 0.0630, 0.0982, 0.2330", \
            "0.0615, 0.0798, 0.0974, 0.1324, 0.2411", \
            "0.0971, 0.1259, 0.1537, 0.2059, 0.2964" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.014976, 0.015671, 0.016103, 0.016466, 0.016610", \
            "0.014589, 0.014833, 0.015144, 0.015731, 0.016268", \
            "0.014796, 0.014850, 0.014996, 0.015418, 0.016012", \
            "0.015483, 0.015295, 0.015224, 0.015315, 0.015738", \
            "0.017224, 0.016685, 0.016298, 0.015871, 0.015768" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.004267, -0.003502, -0.003073, -0.002722, -0.002556", \
            "-0.004873, -0.004546, -0.004142, -0.003463, -0.002914", \
            "-0.004685, -0.004585, -0.004371, -0.003820, -0.003168", \
            "-0.003981, -0.004143, -0.004183, -0.003993, -0.003454", \
            "-0.002182, -0.002688, -0.003062, -0.003455, -0.003454" );
        }
      }
    }
  }
  cell (ut_inv_6) {
    area : 14.5152;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 1810.7669;
    leakage_power () { when : "!A"; value : 796.9882; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 2824.5456; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.023806;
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
            "0.0239, 0.0314, 0.0418, 0.0726, 0.1564", \
            "0.0489, 0.0618, 0.0756, 0.1070, 0.1913", \
            "0.0622, 0.0809, 0.1009, 0.1419, 0.2263", \
            "0.0791, 0.1062, 0.1360, 0.1971, 0.2971", \
            "0.0990, 0.1376, 0.1812, 0.2731, 0.4234" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0227, 0.0293, 0.0382, 0.0645, 0.1358", \
            "0.0481, 0.0598, 0.0724, 0.0998, 0.1717", \
            "0.0627, 0.0796, 0.0978, 0.1351, 0.2077", \
            "0.0823, 0.1072, 0.1344, 0.1902, 0.2807", \
            "0.1079, 0.1439, 0.1842, 0.2686, 0.4058" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0128, 0.0221, 0.0359, 0.0788, 0.1983", \
            "0.0290, 0.0362, 0.0446, 0.0802, 0.1983", \
            "0.0431, 0.0533, 0.0644, 0.0925, 0.1986", \
            "0.0656, 0.0811, 0.0975, 0.1317, 0.2157", \
            "0.1007, 0.1243, 0.1499, 0.2012, 0.2863" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0103, 0.0178, 0.0289, 0.0632, 0.1587", \
            "0.0253, 0.0313, 0.0379, 0.0651, 0.1587", \
            "0.0388, 0.0474, 0.0567, 0.0781, 0.1597", \
            "0.0608, 0.0742, 0.0881, 0.1164, 0.1790", \
            "0.0959, 0.1170, 0.1391, 0.1824, 0.2521" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.022277, 0.023091, 0.023702, 0.024373, 0.024738", \
            "0.021740, 0.021986, 0.022321, 0.023083, 0.023986", \
            "0.022069, 0.022101, 0.022229, 0.022686, 0.023531", \
            "0.023124, 0.022887, 0.022745, 0.022731, 0.023166", \
            "0.025771, 0.025141, 0.024609, 0.023899, 0.023494" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.006429, -0.005521, -0.004864, -0.004212, -0.003867", \
            "-0.007272, -0.006942, -0.006493, -0.005560, -0.004603", \
            "-0.006969, -0.006890, -0.006692, -0.006060, -0.005067", \
            "-0.005890, -0.006097, -0.006205, -0.006116, -0.005488", \
            "-0.003164, -0.003745, -0.004253, -0.004930, -0.005222" );
        }
      }
    }
  }
  cell (ut_inv_8) {
    area : 18.1440;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 2414.3292;
    leakage_power () { when : "!A"; value : 1062.6228; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 3766.0356; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.031563;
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
            "0.0238, 0.0295, 0.0375, 0.0609, 0.1240", \
            "0.0486, 0.0588, 0.0702, 0.0951, 0.1587", \
            "0.0617, 0.0764, 0.0930, 0.1282, 0.1936", \
            "0.0783, 0.0996, 0.1242, 0.1767, 0.2640", \
            "0.0979, 0.1281, 0.1637, 0.2421, 0.3743" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0227, 0.0277, 0.0346, 0.0546, 0.1083", \
            "0.0479, 0.0571, 0.0675, 0.0898, 0.1441", \
            "0.0623, 0.0757, 0.0908, 0.1228, 0.1800", \
            "0.0818, 0.1013, 0.1238, 0.1717, 0.2512", \
            "0.1070, 0.1353, 0.1683, 0.2404, 0.3612" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0126, 0.0195, 0.0299, 0.0621, 0.1517", \
            "0.0289, 0.0345, 0.0407, 0.0652, 0.1517", \
            "0.0428, 0.0508, 0.0599, 0.0808, 0.1544", \
            "0.0651, 0.0773, 0.0910, 0.1200, 0.1793", \
            "0.0999, 0.1185, 0.1398, 0.1841, 0.2577" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0102, 0.0158, 0.0242, 0.0500, 0.1217", \
            "0.0253, 0.0299, 0.0353, 0.0537, 0.1217", \
            "0.0387, 0.0455, 0.0531, 0.0697, 0.1254", \
            "0.0606, 0.0712, 0.0828, 0.1070, 0.1521", \
            "0.0954, 0.1121, 0.1305, 0.1682, 0.2291" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.029559, 0.030447, 0.031229, 0.032183, 0.032794", \
            "0.028883, 0.029132, 0.029478, 0.030347, 0.031571", \
            "0.029340, 0.029355, 0.029466, 0.029923, 0.030934", \
            "0.030769, 0.030496, 0.030299, 0.030178, 0.030559", \
            "0.034330, 0.033639, 0.032996, 0.032033, 0.031309" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.008597, -0.007602, -0.006762, -0.005795, -0.005224", \
            "-0.009671, -0.009342, -0.008873, -0.007772, -0.006423", \
            "-0.009252, -0.009187, -0.009007, -0.008354, -0.007100", \
            "-0.007797, -0.008032, -0.008193, -0.008210, -0.007589", \
            "-0.004141, -0.004769, -0.005375, -0.006296, -0.006911" );
        }
      }
    }
  }
  cell (ut_inv_12) {
    area : 25.4016;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 3621.5100;
    leakage_power () { when : "!A"; value : 1593.9504; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 5649.0696; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.047084;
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
            "0.0238, 0.0277, 0.0332, 0.0492, 0.0916", \
            "0.0484, 0.0556, 0.0642, 0.0834, 0.1261", \
            "0.0614, 0.0717, 0.0842, 0.1122, 0.1611", \
            "0.0778, 0.0927, 0.1110, 0.1526, 0.2248", \
            "0.0972, 0.1182, 0.1445, 0.2057, 0.3148" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0227, 0.0262, 0.0310, 0.0447, 0.0809", \
            "0.0480, 0.0545, 0.0623, 0.0798, 0.1165", \
            "0.0623, 0.0717, 0.0830, 0.1084, 0.1524", \
            "0.0816, 0.0953, 0.1121, 0.1500, 0.2158", \
            "0.1067, 0.1264, 0.1508, 0.2073, 0.3072" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0124, 0.0171, 0.0240, 0.0455, 0.1053", \
            "0.0287, 0.0326, 0.0375, 0.0516, 0.1053", \
            "0.0426, 0.0483, 0.0550, 0.0708, 0.1134", \
            "0.0647, 0.0734, 0.0837, 0.1066, 0.1478", \
            "0.0994, 0.1124, 0.1283, 0.1638, 0.2242" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0102, 0.0140, 0.0197, 0.0370, 0.0849", \
            "0.0254, 0.0287, 0.0327, 0.0435, 0.0852", \
            "0.0388, 0.0436, 0.0493, 0.0622, 0.0942", \
            "0.0606, 0.0681, 0.0769, 0.0962, 0.1298", \
            "0.0954, 0.1071, 0.1211, 0.1515, 0.2020" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.044090, 0.045066, 0.046088, 0.047583, 0.048746", \
            "0.043170, 0.043415, 0.043772, 0.044757, 0.046476", \
            "0.043885, 0.043879, 0.043956, 0.044377, 0.045566", \
            "0.046081, 0.045758, 0.045471, 0.045153, 0.045344", \
            "0.051491, 0.050718, 0.049907, 0.048515, 0.047158" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.012948, -0.011853, -0.010754, -0.009185, -0.008070", \
            "-0.014467, -0.014142, -0.013660, -0.012372, -0.010358", \
            "-0.013813, -0.013767, -0.013619, -0.012985, -0.011411", \
            "-0.011601, -0.011872, -0.012110, -0.012318, -0.011844", \
            "-0.006084, -0.006770, -0.007510, -0.008822, -0.010069" );
        }
      }
    }
  }
  cell (ut_inv_16) {
    area : 34.4736;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 4828.6692;
    leakage_power () { when : "!A"; value : 2125.2564; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 7532.0820; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.062604;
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
            "0.0240, 0.0270, 0.0312, 0.0434, 0.0756", \
            "0.0485, 0.0541, 0.0610, 0.0772, 0.1099", \
            "0.0614, 0.0694, 0.0794, 0.1029, 0.1449", \
            "0.0778, 0.0893, 0.1039, 0.1386, 0.2012", \
            "0.0972, 0.1133, 0.1342, 0.1848, 0.2789" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0229, 0.0255, 0.0292, 0.0398, 0.0674", \
            "0.0483, 0.0533, 0.0596, 0.0742, 0.1028", \
            "0.0626, 0.0699, 0.0790, 0.1002, 0.1383", \
            "0.0820, 0.0926, 0.1060, 0.1376, 0.1947", \
            "0.1071, 0.1223, 0.1417, 0.1886, 0.2748" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0124, 0.0159, 0.0211, 0.0372, 0.0822", \
            "0.0288, 0.0317, 0.0356, 0.0455, 0.0833", \
            "0.0426, 0.0470, 0.0524, 0.0654, 0.0950", \
            "0.0647, 0.0713, 0.0796, 0.0988, 0.1339", \
            "0.0994, 0.1094, 0.1220, 0.1518, 0.2043" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0102, 0.0132, 0.0175, 0.0306, 0.0668", \
            "0.0257, 0.0282, 0.0314, 0.0392, 0.0684", \
            "0.0392, 0.0429, 0.0474, 0.0581, 0.0808", \
            "0.0611, 0.0669, 0.0740, 0.0902, 0.1189", \
            "0.0960, 0.1050, 0.1162, 0.1419, 0.1860" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.058670, 0.059695, 0.060845, 0.062810, 0.064567", \
            "0.057474, 0.057716, 0.058076, 0.059119, 0.061181", \
            "0.058466, 0.058440, 0.058487, 0.058858, 0.060107", \
            "0.061458, 0.061093, 0.060733, 0.060233, 0.060196", \
            "0.068766, 0.067929, 0.066988, 0.065226, 0.063261" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.017317, -0.016167, -0.014897, -0.012807, -0.011078", \
            "-0.019264, -0.018943, -0.018459, -0.017081, -0.014567", \
            "-0.018368, -0.018334, -0.018212, -0.017621, -0.015896", \
            "-0.015394, -0.015688, -0.015979, -0.016345, -0.016080", \
            "-0.008018, -0.008736, -0.009564, -0.011176, -0.012997" );
        }
      }
    }
  }
  cell (ut_in) {
    area : 5.4432;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 141.6480;
    leakage_power () { when : "!A"; value : 51.9137; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 231.3824; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.002588;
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
            "0.0394, 0.1185, 0.2342, 0.5911, 1.5837", \
            "0.0733, 0.1538, 0.2700, 0.6272, 1.6200", \
            "0.0979, 0.1893, 0.3057, 0.6632, 1.6561", \
            "0.1319, 0.2606, 0.3777, 0.7354, 1.7285", \
            "0.1752, 0.3716, 0.5226, 0.8805, 1.8737" );
        }
        cell_fall (ut_delay_5x5) {
          values ( \
            "0.0371, 0.1079, 0.2115, 0.5309, 1.4195", \
            "0.0714, 0.1441, 0.2481, 0.5679, 1.4566", \
            "0.0969, 0.1805, 0.2846, 0.6046, 1.4934", \
            "0.1340, 0.2530, 0.3584, 0.6784, 1.5674", \
            "0.1853, 0.3665, 0.5064, 0.8269, 1.7157" );
        }
        rise_transition (ut_delay_5x5) {
          values ( \
            "0.0309, 0.1413, 0.3057, 0.8137, 2.2271", \
            "0.0401, 0.1413, 0.3057, 0.8137, 2.2271", \
            "0.0595, 0.1441, 0.3057, 0.8137, 2.2271", \
            "0.0915, 0.1695, 0.3094, 0.8137, 2.2271", \
            "0.1425, 0.2480, 0.3555, 0.8138, 2.2271" );
        }
        fall_transition (ut_delay_5x5) {
          values ( \
            "0.0264, 0.1207, 0.2612, 0.6953, 1.9033", \
            "0.0356, 0.1207, 0.2612, 0.6953, 1.9033", \
            "0.0538, 0.1241, 0.2612, 0.6953, 1.9033", \
            "0.0843, 0.1500, 0.2661, 0.6953, 1.9033", \
            "0.1336, 0.2261, 0.3137, 0.6963, 1.9033" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_5x5) {
          values ( \
            "0.002623, 0.002727, 0.002740, 0.002696, 0.002484", \
            "0.002492, 0.002640, 0.002697, 0.002702, 0.002526", \
            "0.002479, 0.002592, 0.002661, 0.002698, 0.002556", \
            "0.002510, 0.002555, 0.002617, 0.002683, 0.002602", \
            "0.002640, 0.002580, 0.002597, 0.002658, 0.002651" );
        }
        fall_power (ut_power_5x5) {
          values ( \
            "-0.000296, -0.000193, -0.000177, -0.000168, -0.000163", \
            "-0.000456, -0.000285, -0.000227, -0.000188, -0.000172", \
            "-0.000478, -0.000338, -0.000264, -0.000206, -0.000179", \
            "-0.000449, -0.000384, -0.000311, -0.000233, -0.000190", \
            "-0.000315, -0.000366, -0.000337, -0.000265, -0.000207" );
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
    cell_leakage_power : 10.2753;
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
