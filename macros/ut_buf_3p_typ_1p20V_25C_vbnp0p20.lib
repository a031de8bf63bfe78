/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF) at VBN = +0.20 V, SG13G2, corner tt (mos_tt, 1.20 V, 25 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = +0.20 V, an end of params/vbn_range.par).  Do not edit. */
library (ut_buf_3p_typ_1p20V_25C_vbnp0p20) {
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
    area : 186.8832;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VBN) { pg_type : pwell; physical_connection : device_layer; voltage_name : VBN; }
    is_macro_cell : true;
    dont_use : true;
    cell_leakage_power : 6324.9872;
    leakage_power () { when : "!A"; value : 5977.9920; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 6669.6480; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.004937;
      max_transition : 0.3294;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 5.668600;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_3x3) {
          values ( \
            "0.3689, 0.4280, 0.5394", \
            "0.4023, 0.4615, 0.5728", \
            "0.5017, 0.5609, 0.6722" );
        }
        cell_fall (ut_delay_3x3) {
          values ( \
            "0.3463, 0.3976, 0.4862", \
            "0.3805, 0.4318, 0.5204", \
            "0.4779, 0.5292, 0.6178" );
        }
        rise_transition (ut_delay_3x3) {
          values ( \
            "0.1178, 0.1913, 0.3465", \
            "0.1177, 0.1913, 0.3465", \
            "0.1179, 0.1913, 0.3465" );
        }
        fall_transition (ut_delay_3x3) {
          values ( \
            "0.1097, 0.1608, 0.2651", \
            "0.1097, 0.1608, 0.2651", \
            "0.1099, 0.1608, 0.2651" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_3x3) {
          values ( \
            "0.418692, 0.427212, 0.435432", \
            "0.418260, 0.426648, 0.435336", \
            "0.417588, 0.425604, 0.434340" );
        }
        fall_power (ut_power_3x3) {
          values ( \
            "0.396137, 0.404941, 0.412603", \
            "0.395627, 0.404431, 0.412100", \
            "0.394345, 0.403013, 0.410821" );
        }
      }
    }
  }
}
