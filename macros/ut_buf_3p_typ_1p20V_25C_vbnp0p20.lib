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
  default_max_transition : 2.5074;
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
  lu_table_template (ut_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.300000, 0.750000, 1.500000, 3.000000, 4.500000, 7.500000, 12.000000");
  }
  power_lut_template (ut_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.1740, 0.3294, 0.6408, 1.2630, 2.5074");
    index_2 ("0.300000, 0.750000, 1.500000, 3.000000, 4.500000, 7.500000, 12.000000");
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
      capacitance : 0.004950;
      max_transition : 2.5074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 12.000000;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VBN;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ut_delay_7x7) {
          values ( \
            "0.3081, 0.3346, 0.3689, 0.4280, 0.4841, 0.5944, 0.7590", \
            "0.3416, 0.3681, 0.4023, 0.4615, 0.5176, 0.6279, 0.7924", \
            "0.3751, 0.4016, 0.4359, 0.4950, 0.5511, 0.6614, 0.8260", \
            "0.4410, 0.4675, 0.5017, 0.5609, 0.6169, 0.7273, 0.8918", \
            "0.5533, 0.5800, 0.6144, 0.6735, 0.7296, 0.8399, 1.0044", \
            "0.7137, 0.7417, 0.7770, 0.8366, 0.8925, 1.0026, 1.1670", \
            "0.9311, 0.9621, 0.9998, 1.0608, 1.1168, 1.2264, 1.3903" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.2885, 0.3142, 0.3463, 0.3976, 0.4430, 0.5283, 0.6523", \
            "0.3227, 0.3484, 0.3805, 0.4318, 0.4772, 0.5625, 0.6865", \
            "0.3565, 0.3822, 0.4143, 0.4656, 0.5110, 0.5964, 0.7204", \
            "0.4201, 0.4458, 0.4779, 0.5292, 0.5746, 0.6599, 0.7839", \
            "0.5203, 0.5461, 0.5782, 0.6296, 0.6750, 0.7603, 0.8844", \
            "0.6605, 0.6870, 0.7195, 0.7713, 0.8169, 0.9023, 1.0262", \
            "0.8475, 0.8751, 0.9097, 0.9628, 1.0089, 1.0944, 1.2182" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0623, 0.0832, 0.1178, 0.1913, 0.2681, 0.4257, 0.6650", \
            "0.0620, 0.0831, 0.1177, 0.1913, 0.2681, 0.4257, 0.6650", \
            "0.0620, 0.0832, 0.1178, 0.1913, 0.2681, 0.4257, 0.6650", \
            "0.0623, 0.0831, 0.1179, 0.1913, 0.2681, 0.4257, 0.6650", \
            "0.0639, 0.0844, 0.1187, 0.1917, 0.2683, 0.4257, 0.6650", \
            "0.0706, 0.0908, 0.1231, 0.1943, 0.2697, 0.4264, 0.6651", \
            "0.0819, 0.1025, 0.1361, 0.2009, 0.2740, 0.4281, 0.6658" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0661, 0.0836, 0.1097, 0.1608, 0.2125, 0.3185, 0.4815", \
            "0.0661, 0.0836, 0.1097, 0.1608, 0.2125, 0.3185, 0.4814", \
            "0.0661, 0.0836, 0.1098, 0.1609, 0.2125, 0.3185, 0.4814", \
            "0.0662, 0.0837, 0.1099, 0.1608, 0.2126, 0.3185, 0.4815", \
            "0.0670, 0.0845, 0.1105, 0.1612, 0.2127, 0.3186, 0.4815", \
            "0.0708, 0.0878, 0.1137, 0.1634, 0.2145, 0.3195, 0.4819", \
            "0.0790, 0.0974, 0.1224, 0.1709, 0.2196, 0.3221, 0.4830" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.413838, 0.413640, 0.418692, 0.427212, 0.432504, 0.437832, 0.441840", \
            "0.413366, 0.413160, 0.418260, 0.426648, 0.431904, 0.437364, 0.441360", \
            "0.412978, 0.412896, 0.417864, 0.426312, 0.431496, 0.437304, 0.441000", \
            "0.412792, 0.412596, 0.417588, 0.425604, 0.430896, 0.436764, 0.440880", \
            "0.415759, 0.413892, 0.417588, 0.424872, 0.429480, 0.435756, 0.440040", \
            "0.430024, 0.423468, 0.424764, 0.431244, 0.435540, 0.441072, 0.446520", \
            "0.449642, 0.436992, 0.444384, 0.450444, 0.454260, 0.456912, 0.459960" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.393054, 0.390157, 0.396137, 0.404941, 0.409715, 0.414524, 0.417704", \
            "0.392570, 0.389651, 0.395627, 0.404431, 0.409208, 0.414024, 0.417209", \
            "0.392101, 0.389154, 0.395098, 0.403902, 0.408690, 0.413524, 0.416722", \
            "0.391891, 0.388711, 0.394345, 0.403013, 0.407851, 0.412816, 0.416140", \
            "0.394084, 0.389404, 0.393821, 0.402025, 0.406979, 0.412303, 0.415998", \
            "0.403444, 0.394934, 0.396830, 0.403325, 0.407970, 0.413491, 0.417610", \
            "0.424410, 0.412421, 0.408529, 0.411467, 0.415093, 0.419893, 0.424086" );
        }
      }
    }
  }
}
