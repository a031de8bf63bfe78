/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.118), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_225f_ss_1p08V_125C) {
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
    cell_leakage_power : 2576.7180;
    leakage_power () { when : "!A"; value : 3606.6276; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1546.8084; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004660;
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
            "0.2604, 0.3332, 0.4737", \
            "0.2964, 0.3693, 0.5098", \
            "0.4047, 0.4775, 0.6181" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2918, 0.3597, 0.4829", \
            "0.3268, 0.3948, 0.5180", \
            "0.4321, 0.5001, 0.6235" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1401, 0.2342, 0.4301", \
            "0.1401, 0.2342, 0.4301", \
            "0.1404, 0.2343, 0.4301" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1382, 0.2120, 0.3644", \
            "0.1382, 0.2120, 0.3644", \
            "0.1386, 0.2122, 0.3644" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.027740, 0.028436, 0.028841", \
            "0.027476, 0.028182, 0.028678", \
            "0.026774, 0.027424, 0.028068" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.031205, 0.031991, 0.032567", \
            "0.030987, 0.031752, 0.032331", \
            "0.030322, 0.031069, 0.031760" );
        }
      }
    }
  }
}
