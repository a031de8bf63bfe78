/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_slow_1p08V_125C) {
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
    cell_leakage_power : 2576.7234;
    leakage_power () { when : "!A"; value : 3606.6276; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1546.8192; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004727;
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
            "0.1912, 0.2213, 0.2621, 0.3354, 0.4062, 0.5466, 0.7564", \
            "0.2272, 0.2574, 0.2981, 0.3714, 0.4423, 0.5827, 0.7925", \
            "0.2632, 0.2932, 0.3339, 0.4072, 0.4781, 0.6185, 0.8284", \
            "0.3357, 0.3656, 0.4062, 0.4794, 0.5503, 0.6909, 0.9008", \
            "0.4648, 0.4976, 0.5393, 0.6121, 0.6826, 0.8227, 1.0324", \
            "0.6494, 0.6905, 0.7392, 0.8158, 0.8862, 1.0249, 1.2329", \
            "0.9005, 0.9531, 1.0148, 1.1032, 1.1767, 1.3149, 1.5212" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.2214, 0.2529, 0.2936, 0.3621, 0.4251, 0.5467, 0.7262", \
            "0.2564, 0.2878, 0.3286, 0.3971, 0.4601, 0.5818, 0.7615", \
            "0.2914, 0.3227, 0.3635, 0.4319, 0.4950, 0.6167, 0.7965", \
            "0.3619, 0.3931, 0.4338, 0.5023, 0.5654, 0.6872, 0.8671", \
            "0.4912, 0.5240, 0.5654, 0.6340, 0.6970, 0.8187, 0.9985", \
            "0.6760, 0.7154, 0.7628, 0.8361, 0.9004, 1.0220, 1.2006", \
            "0.9186, 0.9679, 1.0262, 1.1099, 1.1784, 1.3025, 1.4808" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0705, 0.0961, 0.1408, 0.2353, 0.3330, 0.5316, 0.8313", \
            "0.0705, 0.0962, 0.1408, 0.2353, 0.3331, 0.5316, 0.8313", \
            "0.0704, 0.0963, 0.1407, 0.2353, 0.3331, 0.5316, 0.8312", \
            "0.0712, 0.0969, 0.1411, 0.2354, 0.3331, 0.5316, 0.8313", \
            "0.0887, 0.1099, 0.1489, 0.2384, 0.3343, 0.5319, 0.8313", \
            "0.1267, 0.1477, 0.1806, 0.2585, 0.3469, 0.5371, 0.8331", \
            "0.1881, 0.2120, 0.2435, 0.3074, 0.3836, 0.5584, 0.8444" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0789, 0.1024, 0.1395, 0.2139, 0.2901, 0.4460, 0.6837", \
            "0.0789, 0.1024, 0.1395, 0.2139, 0.2901, 0.4460, 0.6837", \
            "0.0790, 0.1025, 0.1396, 0.2139, 0.2901, 0.4460, 0.6837", \
            "0.0794, 0.1028, 0.1398, 0.2140, 0.2901, 0.4460, 0.6837", \
            "0.0929, 0.1127, 0.1462, 0.2171, 0.2918, 0.4466, 0.6839", \
            "0.1309, 0.1493, 0.1783, 0.2408, 0.3090, 0.4559, 0.6878", \
            "0.1913, 0.2109, 0.2382, 0.2925, 0.3517, 0.4854, 0.7063" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.026241, 0.026923, 0.027665, 0.028366, 0.028656, 0.028781, 0.028504", \
            "0.026054, 0.026694, 0.027397, 0.028108, 0.028441, 0.028676, 0.028557", \
            "0.025925, 0.026489, 0.027122, 0.027815, 0.028178, 0.028506, 0.028535", \
            "0.025766, 0.026166, 0.026688, 0.027342, 0.027734, 0.028165, 0.028396", \
            "0.026154, 0.026200, 0.026523, 0.027043, 0.027407, 0.027873, 0.028245", \
            "0.027679, 0.027183, 0.027146, 0.027407, 0.027638, 0.028037, 0.028431", \
            "0.031665, 0.030155, 0.029348, 0.029109, 0.029237, 0.029463, 0.029752" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.029840, 0.030524, 0.031322, 0.032074, 0.032436, 0.032849, 0.033096", \
            "0.029679, 0.030331, 0.031102, 0.031872, 0.032226, 0.032607, 0.032948", \
            "0.029571, 0.030146, 0.030860, 0.031619, 0.032000, 0.032401, 0.032760", \
            "0.029414, 0.029829, 0.030435, 0.031182, 0.031605, 0.032062, 0.032442", \
            "0.029843, 0.029888, 0.030246, 0.030861, 0.031280, 0.031788, 0.032193", \
            "0.031612, 0.030945, 0.030845, 0.031132, 0.031438, 0.031904, 0.032327", \
            "0.036027, 0.034039, 0.033122, 0.032808, 0.032848, 0.033085, 0.033424" );
        }
      }
    }
  }
}
