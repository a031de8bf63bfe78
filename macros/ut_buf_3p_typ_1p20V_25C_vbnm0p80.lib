/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF) at VBN = -0.80 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = -0.80 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_3p_typ_1p20V_25C_vbnm0p80) {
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
    area : 186.8832;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 4382.0905;
    leakage_power () { when : "!A"; value : 2459.0520; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6285.4200; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004885;
      max_transition : 0.3294;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5.518979;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_3x3) {
          values ( \
            "0.4219, 0.4835, 0.5959", \
            "0.4556, 0.5172, 0.6296", \
            "0.5542, 0.6158, 0.7282" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.4217, 0.4872, 0.6044", \
            "0.4603, 0.5258, 0.6429", \
            "0.5757, 0.6412, 0.7584" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1296, 0.2006, 0.3529", \
            "0.1295, 0.2006, 0.3529", \
            "0.1295, 0.2006, 0.3528" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1355, 0.2065, 0.3517", \
            "0.1356, 0.2065, 0.3517", \
            "0.1356, 0.2065, 0.3517" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.416208, 0.425004, 0.432660", \
            "0.416076, 0.424764, 0.432312", \
            "0.414660, 0.423216, 0.430800" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.381914, 0.393778, 0.403517", \
            "0.381472, 0.393332, 0.403074", \
            "0.380268, 0.392074, 0.401866" );
        }
      }
    }
  }
}
