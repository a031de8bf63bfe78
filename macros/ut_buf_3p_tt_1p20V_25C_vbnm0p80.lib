/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.450) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_3p_tt_1p20V_25C_vbnm0p80) {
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
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  power_lut_template (ut_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("1.500000, 3.000000, 6.000000");
  }
  cell (ut_buf_3p) {
    area : 287.0400;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 4173.3784;
    leakage_power () { when : "!A"; value : 2370.6720; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 5918.0040; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005785;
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
            "0.4516, 0.5164, 0.6356", \
            "0.4854, 0.5503, 0.6694", \
            "0.5847, 0.6495, 0.7686" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.4497, 0.5186, 0.6427", \
            "0.4883, 0.5573, 0.6814", \
            "0.6040, 0.6730, 0.7971" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1350, 0.2099, 0.3714", \
            "0.1350, 0.2099, 0.3714", \
            "0.1350, 0.2098, 0.3714" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1399, 0.2147, 0.3690", \
            "0.1400, 0.2148, 0.3690", \
            "0.1401, 0.2148, 0.3690" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.441876, 0.450204, 0.457428", \
            "0.441504, 0.449772, 0.457200", \
            "0.440148, 0.448632, 0.455880" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.417632, 0.428933, 0.438356", \
            "0.417228, 0.428526, 0.437950", \
            "0.416083, 0.427338, 0.436793" );
        }
      }
    }
  }
}
