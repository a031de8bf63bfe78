/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.118) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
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
      capacitance : 0.004813;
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
            "0.1912, 0.2390, 0.3291", \
            "0.2297, 0.2775, 0.3676", \
            "0.3447, 0.3924, 0.4825" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2117, 0.2630, 0.3567", \
            "0.2453, 0.2966, 0.3904", \
            "0.3426, 0.3940, 0.4879" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0966, 0.1560, 0.2814", \
            "0.0966, 0.1560, 0.2814", \
            "0.0976, 0.1564, 0.2815" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1037, 0.1615, 0.2800", \
            "0.1037, 0.1616, 0.2800", \
            "0.1049, 0.1620, 0.2801" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.035150, 0.035970, 0.036533", \
            "0.034673, 0.035500, 0.036131", \
            "0.033654, 0.034412, 0.035188" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.038876, 0.040010, 0.040790", \
            "0.038477, 0.039580, 0.040415", \
            "0.037383, 0.038416, 0.039460" );
        }
      }
    }
  }
}
