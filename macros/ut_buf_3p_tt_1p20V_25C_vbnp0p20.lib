/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.735) at VBN = +0.20 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = +0.20 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_3p_tt_1p20V_25C_vbnp0p20) {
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
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  cell (ut_buf_3p) {
    area : 188.6976;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 6399.3808;
    leakage_power () { when : "!A"; value : 6057.6000; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6738.8280; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004850;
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
            "0.3741, 0.4338, 0.5467", \
            "0.4077, 0.4673, 0.5802", \
            "0.5078, 0.5674, 0.6803" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3434, 0.3944, 0.4834", \
            "0.3776, 0.4286, 0.5176", \
            "0.4766, 0.5276, 0.6166" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1178, 0.1943, 0.3561", \
            "0.1177, 0.1943, 0.3561", \
            "0.1178, 0.1944, 0.3561" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1066, 0.1597, 0.2687", \
            "0.1067, 0.1598, 0.2687", \
            "0.1066, 0.1597, 0.2688" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.420984, 0.428628, 0.435720", \
            "0.420492, 0.428220, 0.435168", \
            "0.419688, 0.427248, 0.434640" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.400278, 0.408614, 0.415390", \
            "0.399809, 0.408143, 0.414925", \
            "0.398618, 0.406876, 0.413802" );
        }
      }
    }
  }
}
