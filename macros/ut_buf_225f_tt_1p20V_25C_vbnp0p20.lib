/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 6.727) at VBN = +0.20 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = +0.20 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_225f_tt_1p20V_25C_vbnp0p20) {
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
  voltage_map (VBN, 0.2);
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
    area : 54.9120;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 596.5759;
    leakage_power () { when : "!A"; value : 639.3120; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 551.4468; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005648;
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
            "0.1749, 0.2220, 0.3120", \
            "0.2091, 0.2562, 0.3463", \
            "0.3071, 0.3541, 0.4439" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2035, 0.2449, 0.3166", \
            "0.2370, 0.2784, 0.3502", \
            "0.3365, 0.3779, 0.4498" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0928, 0.1532, 0.2794", \
            "0.0928, 0.1532, 0.2794", \
            "0.0954, 0.1541, 0.2797" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.0884, 0.1293, 0.2134", \
            "0.0885, 0.1294, 0.2134", \
            "0.0896, 0.1303, 0.2137" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.038946, 0.039905, 0.040684", \
            "0.038540, 0.039454, 0.040290", \
            "0.038010, 0.038596, 0.039397" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.046089, 0.047047, 0.047785", \
            "0.045708, 0.046616, 0.047385", \
            "0.045324, 0.046008, 0.046848" );
        }
      }
    }
  }
}
