/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.118), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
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
    cell_leakage_power : 482.4378;
    leakage_power () { when : "!A"; value : 611.7624; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 353.1132; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004852;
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
            "0.1657, 0.2124, 0.3022", \
            "0.2010, 0.2477, 0.3376", \
            "0.3018, 0.3483, 0.4380" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.1900, 0.2321, 0.3069", \
            "0.2235, 0.2655, 0.3405", \
            "0.3212, 0.3634, 0.4383" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0905, 0.1514, 0.2781", \
            "0.0906, 0.1514, 0.2781", \
            "0.0933, 0.1524, 0.2784" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.0875, 0.1318, 0.2233", \
            "0.0875, 0.1319, 0.2233", \
            "0.0894, 0.1329, 0.2236" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.035116, 0.036082, 0.036764", \
            "0.034624, 0.035536, 0.036331", \
            "0.033848, 0.034524, 0.035341" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.039534, 0.040550, 0.041269", \
            "0.039081, 0.040064, 0.040836", \
            "0.038438, 0.039259, 0.040170" );
        }
      }
    }
  }
}
