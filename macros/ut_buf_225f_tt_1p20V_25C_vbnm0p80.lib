/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 6.727) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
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
    area : 54.9120;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 427.9977;
    leakage_power () { when : "!A"; value : 598.4184; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 238.3284; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005596;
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
            "0.2114, 0.2603, 0.3510", \
            "0.2501, 0.2989, 0.3896", \
            "0.3656, 0.4145, 0.5052" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2337, 0.2864, 0.3813", \
            "0.2674, 0.3202, 0.4150", \
            "0.3663, 0.4190, 0.5140" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1015, 0.1600, 0.2840", \
            "0.1016, 0.1600, 0.2841", \
            "0.1021, 0.1603, 0.2842" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1086, 0.1661, 0.2835", \
            "0.1087, 0.1660, 0.2835", \
            "0.1094, 0.1664, 0.2836" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.038948, 0.039802, 0.040429", \
            "0.038550, 0.039396, 0.040072", \
            "0.037664, 0.038414, 0.039200" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.045036, 0.046213, 0.047076", \
            "0.044722, 0.045850, 0.046746", \
            "0.043746, 0.044762, 0.045819" );
        }
      }
    }
  }
}
