/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.071) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_225f_tt_1p20V_25C_vbnm0p80) {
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
  voltage_map (VBN, -0.8);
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
    cell_leakage_power : 427.9994;
    leakage_power () { when : "!A"; value : 598.4160; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 238.3344; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004795;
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
            "0.1907, 0.2384, 0.3286", \
            "0.2292, 0.2769, 0.3671", \
            "0.3441, 0.3918, 0.4819" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2111, 0.2624, 0.3561", \
            "0.2447, 0.2960, 0.3898", \
            "0.3420, 0.3934, 0.4873" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0963, 0.1558, 0.2812", \
            "0.0964, 0.1558, 0.2812", \
            "0.0974, 0.1562, 0.2813" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1034, 0.1613, 0.2798", \
            "0.1034, 0.1613, 0.2798", \
            "0.1046, 0.1618, 0.2799" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.034816, 0.035633, 0.036192", \
            "0.034339, 0.035164, 0.035791", \
            "0.033324, 0.034079, 0.034853" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.038694, 0.039824, 0.040601", \
            "0.038295, 0.039395, 0.040227", \
            "0.037206, 0.038236, 0.039276" );
        }
      }
    }
  }
}
