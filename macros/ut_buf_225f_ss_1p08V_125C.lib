/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 6.727), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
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
    area : 54.9120;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    cell_leakage_power : 2430.6264;
    leakage_power () { when : "!A"; value : 3460.5360; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1400.7168; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005443;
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
            "0.2896, 0.3639, 0.5054", \
            "0.3258, 0.4001, 0.5416", \
            "0.4343, 0.5085, 0.6501" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3255, 0.3961, 0.5218", \
            "0.3606, 0.4313, 0.5570", \
            "0.4661, 0.5368, 0.6626" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1469, 0.2400, 0.4352", \
            "0.1470, 0.2400, 0.4352", \
            "0.1473, 0.2401, 0.4352" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1472, 0.2208, 0.3727", \
            "0.1472, 0.2208, 0.3727", \
            "0.1474, 0.2210, 0.3727" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.030805, 0.031523, 0.031959", \
            "0.030596, 0.031319, 0.031851", \
            "0.030003, 0.030647, 0.031301" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.036239, 0.037055, 0.037702", \
            "0.036063, 0.036847, 0.037485", \
            "0.035505, 0.036241, 0.036945" );
        }
      }
    }
  }
}
