/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.071), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_tt_1p20V_25C) {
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
  default_max_transition : 0.3294;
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
  lu_table_template (ut_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.112500, 0.225000, 0.450000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.112500, 0.225000, 0.450000");
  }
  cell (ut_buf_225f) {
    area : 32.6592;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 482.4348;
    leakage_power () { when : "!A"; value : 611.7624; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 353.1072; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004834;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.450000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ut_delay_3x3) {
          values ( \
            "0.1652, 0.2119, 0.3018", \
            "0.2005, 0.2472, 0.3371", \
            "0.3013, 0.3478, 0.4374" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.1895, 0.2315, 0.3064", \
            "0.2229, 0.2650, 0.3399", \
            "0.3207, 0.3628, 0.4377" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0903, 0.1512, 0.2779", \
            "0.0903, 0.1512, 0.2779", \
            "0.0931, 0.1522, 0.2782" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.0872, 0.1316, 0.2230", \
            "0.0872, 0.1317, 0.2230", \
            "0.0892, 0.1326, 0.2234" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.034783, 0.035744, 0.036425", \
            "0.034292, 0.035222, 0.035994", \
            "0.033522, 0.034195, 0.035010" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.039351, 0.040364, 0.041079", \
            "0.038898, 0.039879, 0.040648", \
            "0.038261, 0.039080, 0.039987" );
        }
      }
    }
  }
}
