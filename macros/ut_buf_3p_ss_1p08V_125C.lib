/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.450), SG13G2, corner ss (mos_ss, 1.08 V, 125 C).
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
    area : 287.0400;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 24826.8780;
    leakage_power () { when : "!A"; value : 13868.1720; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 35785.5840; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005631;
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
            "0.6302, 0.7275, 0.9123", \
            "0.6654, 0.7629, 0.9475", \
            "0.7710, 0.8685, 1.0532" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.6045, 0.6961, 0.8594", \
            "0.6408, 0.7324, 0.8957", \
            "0.7494, 0.8410, 1.0043" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1929, 0.3118, 0.5655", \
            "0.1929, 0.3118, 0.5655", \
            "0.1929, 0.3117, 0.5655" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1874, 0.2825, 0.4803", \
            "0.1873, 0.2825, 0.4804", \
            "0.1874, 0.2826, 0.4803" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.347760, 0.354208, 0.357761", \
            "0.347587, 0.354305, 0.359240", \
            "0.346939, 0.353765, 0.359942" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.336583, 0.344145, 0.350398", \
            "0.336394, 0.343940, 0.350193", \
            "0.335670, 0.343199, 0.349464" );
        }
      }
    }
  }
}
