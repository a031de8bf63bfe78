/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.774), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_ss_1p08V_125C) {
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
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  cell (ut_buf_3p) {
    area : 186.8832;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 26430.1920;
    leakage_power () { when : "!A"; value : 14615.1000; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 38245.2840; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004661;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 6.000000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_3x3) {
          values ( \
            "0.5858, 0.6784, 0.8529", \
            "0.6211, 0.7136, 0.8880", \
            "0.7266, 0.8191, 0.9935" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.5629, 0.6498, 0.8041", \
            "0.5991, 0.6860, 0.8403", \
            "0.7076, 0.7945, 0.9488" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1851, 0.2985, 0.5396", \
            "0.1851, 0.2985, 0.5396", \
            "0.1851, 0.2985, 0.5396" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1805, 0.2714, 0.4594", \
            "0.1805, 0.2714, 0.4593", \
            "0.1805, 0.2714, 0.4594" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.326549, 0.333104, 0.336280", \
            "0.326333, 0.333180, 0.337846", \
            "0.325642, 0.332597, 0.338612" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.307642, 0.315368, 0.321579", \
            "0.307421, 0.315139, 0.321351", \
            "0.306653, 0.314355, 0.320590" );
        }
      }
    }
  }
}
