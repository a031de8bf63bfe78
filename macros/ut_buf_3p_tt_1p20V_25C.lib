/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.774), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_tt_1p20V_25C) {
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
    cell_leakage_power : 5109.6660;
    leakage_power () { when : "!A"; value : 3781.3680; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6437.9640; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004853;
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
            "0.3804, 0.4406, 0.5531", \
            "0.4139, 0.4741, 0.5866", \
            "0.5130, 0.5732, 0.6857" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3624, 0.4170, 0.5119", \
            "0.3978, 0.4524, 0.5473", \
            "0.5004, 0.5550, 0.6499" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1214, 0.1958, 0.3537", \
            "0.1213, 0.1959, 0.3537", \
            "0.1215, 0.1959, 0.3537" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1158, 0.1718, 0.2861", \
            "0.1158, 0.1718, 0.2861", \
            "0.1158, 0.1718, 0.2861" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.418068, 0.425976, 0.433824", \
            "0.417540, 0.425568, 0.433356", \
            "0.416520, 0.424656, 0.432132" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.392263, 0.401626, 0.409391", \
            "0.391772, 0.401137, 0.408908", \
            "0.390458, 0.399732, 0.407626" );
        }
      }
    }
  }
}
