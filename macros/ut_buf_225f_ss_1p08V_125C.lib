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
    cell_leakage_power : 2430.6372;
    leakage_power () { when : "!A"; value : 3460.5468; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 1400.7276; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005382;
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
            "0.2891, 0.3633, 0.5048", \
            "0.3252, 0.3995, 0.5410", \
            "0.4338, 0.5079, 0.6495" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3249, 0.3954, 0.5211", \
            "0.3600, 0.4306, 0.5563", \
            "0.4655, 0.5361, 0.6619" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1468, 0.2399, 0.4350", \
            "0.1468, 0.2399, 0.4350", \
            "0.1471, 0.2399, 0.4351" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1470, 0.2207, 0.3725", \
            "0.1470, 0.2207, 0.3725", \
            "0.1473, 0.2208, 0.3726" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.030694, 0.031412, 0.031848", \
            "0.030484, 0.031208, 0.031739", \
            "0.029890, 0.030534, 0.031188" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.036134, 0.036950, 0.037596", \
            "0.035957, 0.036742, 0.037379", \
            "0.035397, 0.036134, 0.036838" );
        }
      }
    }
  }
}
