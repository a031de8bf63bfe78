/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.450) at VBN = +0.20 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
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
    area : 287.0400;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 5969.8483;
    leakage_power () { when : "!A"; value : 5646.4200; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6286.1400; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005835;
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
            "0.3935, 0.4556, 0.5738", \
            "0.4271, 0.4893, 0.6073", \
            "0.5271, 0.5893, 0.7074" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3687, 0.4227, 0.5164", \
            "0.4029, 0.4570, 0.5507", \
            "0.5017, 0.5557, 0.6494" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1225, 0.2003, 0.3651", \
            "0.1226, 0.2003, 0.3652", \
            "0.1225, 0.2003, 0.3652" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1135, 0.1670, 0.2774", \
            "0.1134, 0.1671, 0.2774", \
            "0.1135, 0.1671, 0.2774" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.444060, 0.451848, 0.460224", \
            "0.443508, 0.451416, 0.459828", \
            "0.442956, 0.450480, 0.458748" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.430960, 0.439348, 0.446723", \
            "0.430488, 0.438870, 0.446249", \
            "0.429222, 0.437504, 0.444983" );
        }
      }
    }
  }
}
