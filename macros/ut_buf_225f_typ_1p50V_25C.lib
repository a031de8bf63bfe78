/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner tt150 (mos_tt, 1.50 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_typ_1p50V_25C) {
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
    index_2 ("0.022500, 0.056250, 0.112500, 0.225000, 0.337500, 0.562500, 0.900000");
  }
  power_lut_template (ut_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.022500, 0.056250, 0.112500, 0.225000, 0.337500, 0.562500, 0.900000");
  }
  cell (ut_buf_225f) {
    area : 32.6592;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 1258.4370;
    leakage_power () { when : "!A"; value : 1772.5950; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 744.2790; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004993;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.900000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.0848, 0.0984, 0.1171, 0.1505, 0.1826, 0.2462, 0.3412", \
            "0.1148, 0.1284, 0.1470, 0.1803, 0.2124, 0.2760, 0.3710", \
            "0.1426, 0.1564, 0.1750, 0.2081, 0.2401, 0.3037, 0.3987", \
            "0.1833, 0.1986, 0.2186, 0.2522, 0.2840, 0.3471, 0.4418", \
            "0.2384, 0.2556, 0.2780, 0.3136, 0.3456, 0.4083, 0.5025", \
            "0.3112, 0.3305, 0.3566, 0.3969, 0.4306, 0.4934, 0.5868", \
            "0.4052, 0.4267, 0.4569, 0.5047, 0.5436, 0.6106, 0.7046" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.0994, 0.1133, 0.1318, 0.1623, 0.1899, 0.2425, 0.3195", \
            "0.1289, 0.1427, 0.1611, 0.1916, 0.2193, 0.2719, 0.3490", \
            "0.1574, 0.1711, 0.1895, 0.2199, 0.2476, 0.3001, 0.3772", \
            "0.2017, 0.2164, 0.2358, 0.2671, 0.2949, 0.3474, 0.4242", \
            "0.2615, 0.2776, 0.2989, 0.3325, 0.3613, 0.4144, 0.4912", \
            "0.3414, 0.3592, 0.3833, 0.4209, 0.4520, 0.5067, 0.5837", \
            "0.4481, 0.4678, 0.4954, 0.5389, 0.5746, 0.6346, 0.7145" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0325, 0.0451, 0.0657, 0.1098, 0.1556, 0.2492, 0.3906", \
            "0.0327, 0.0450, 0.0658, 0.1098, 0.1557, 0.2492, 0.3906", \
            "0.0354, 0.0470, 0.0668, 0.1101, 0.1558, 0.2492, 0.3906", \
            "0.0443, 0.0557, 0.0740, 0.1141, 0.1580, 0.2499, 0.3907", \
            "0.0578, 0.0693, 0.0871, 0.1234, 0.1644, 0.2532, 0.3922", \
            "0.0801, 0.0920, 0.1099, 0.1433, 0.1800, 0.2623, 0.3971", \
            "0.1157, 0.1269, 0.1466, 0.1824, 0.2141, 0.2875, 0.4129" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0357, 0.0464, 0.0625, 0.0940, 0.1264, 0.1928, 0.2946", \
            "0.0360, 0.0463, 0.0626, 0.0941, 0.1264, 0.1927, 0.2947", \
            "0.0375, 0.0474, 0.0632, 0.0946, 0.1268, 0.1929, 0.2947", \
            "0.0468, 0.0560, 0.0703, 0.0994, 0.1299, 0.1945, 0.2952", \
            "0.0612, 0.0701, 0.0841, 0.1112, 0.1396, 0.2010, 0.2990", \
            "0.0843, 0.0927, 0.1061, 0.1324, 0.1581, 0.2146, 0.3076", \
            "0.1200, 0.1269, 0.1431, 0.1688, 0.1938, 0.2455, 0.3306" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.054296, 0.055023, 0.055944, 0.057177, 0.057857, 0.058412, 0.058890", \
            "0.054519, 0.054644, 0.055054, 0.056150, 0.056844, 0.057687, 0.058275", \
            "0.057133, 0.055830, 0.055577, 0.055989, 0.056484, 0.057282, 0.058020", \
            "0.064850, 0.061022, 0.059376, 0.058500, 0.058528, 0.058890, 0.059370", \
            "0.079936, 0.072237, 0.068161, 0.065591, 0.064732, 0.064222, 0.064200", \
            "0.110176, 0.097638, 0.088734, 0.083017, 0.080502, 0.078345, 0.077385", \
            "0.169267, 0.151232, 0.134267, 0.122447, 0.116930, 0.111805, 0.108405" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.065930, 0.063869, 0.064147, 0.064902, 0.065402, 0.065988, 0.066231", \
            "0.065654, 0.063411, 0.063377, 0.064184, 0.064750, 0.065365, 0.065830", \
            "0.068233, 0.065080, 0.064308, 0.064654, 0.065114, 0.065736, 0.066242", \
            "0.076716, 0.070777, 0.068169, 0.067315, 0.067356, 0.067690, 0.068093", \
            "0.093861, 0.083824, 0.077706, 0.074555, 0.073702, 0.073285, 0.073297", \
            "0.125723, 0.111051, 0.099325, 0.091770, 0.089121, 0.087096, 0.086095", \
            "0.184155, 0.164931, 0.145852, 0.129972, 0.123854, 0.118601, 0.115406" );
        }
      }
    }
  }
}
