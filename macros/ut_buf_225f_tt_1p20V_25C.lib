/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 6.727), SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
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
    area : 54.9120;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 482.4348;
    leakage_power () { when : "!A"; value : 611.7636; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 353.1060; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005635;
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
            "0.1821, 0.2295, 0.3196", \
            "0.2175, 0.2649, 0.3550", \
            "0.3206, 0.3679, 0.4579" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2100, 0.2536, 0.3297", \
            "0.2436, 0.2872, 0.3633", \
            "0.3428, 0.3864, 0.4627" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0944, 0.1544, 0.2803", \
            "0.0944, 0.1545, 0.2803", \
            "0.0963, 0.1552, 0.2805" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.0923, 0.1365, 0.2269", \
            "0.0923, 0.1365, 0.2269", \
            "0.0935, 0.1371, 0.2272" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.038930, 0.039869, 0.040613", \
            "0.038521, 0.039426, 0.040224", \
            "0.037820, 0.038470, 0.039284" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.045783, 0.046811, 0.047592", \
            "0.045414, 0.046393, 0.047205", \
            "0.044821, 0.045614, 0.046526" );
        }
      }
    }
  }
}
