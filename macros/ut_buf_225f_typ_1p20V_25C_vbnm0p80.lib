/* ushertaper tapered buffer ut_buf_225f (N = 2, F = 7.109, C_L = 225 fF) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_225f_typ_1p20V_25C_vbnm0p80) {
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
    area : 32.6592;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 428.0120;
    leakage_power () { when : "!A"; value : 598.4160; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 238.3596; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004879;
      max_transition : 0.3294;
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
            "0.1916, 0.2393, 0.3295", \
            "0.2300, 0.2778, 0.3680", \
            "0.3450, 0.3927, 0.4829" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.2120, 0.2634, 0.3572", \
            "0.2456, 0.2970, 0.3908", \
            "0.3430, 0.3944, 0.4883" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.0966, 0.1560, 0.2814", \
            "0.0966, 0.1560, 0.2814", \
            "0.0976, 0.1564, 0.2815" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1037, 0.1615, 0.2800", \
            "0.1037, 0.1616, 0.2800", \
            "0.1049, 0.1620, 0.2801" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.035050, 0.035869, 0.036432", \
            "0.034562, 0.035392, 0.036022", \
            "0.033534, 0.034292, 0.035070" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.039017, 0.040103, 0.040886", \
            "0.038615, 0.039721, 0.040555", \
            "0.037517, 0.038547, 0.039588" );
        }
      }
    }
  }
}
