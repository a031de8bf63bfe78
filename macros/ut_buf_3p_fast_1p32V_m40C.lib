/* ushertaper tapered buffer ut_buf_3p (N = 3, F = 8.767, C_L = 3000 fF), SG13G2, corner ff (mos_ff, 1.32 V, -40 C).
   Written by ushertaper macro from the project's own ngspice runs on the macro's
   Magic R+C extraction (VBN = 0 V).  Do not edit. */
library (ut_buf_3p_fast_1p32V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff_op) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : ff_op;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  voltage_map (VBN, 0);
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
    cell_leakage_power : 9726.3936;
    leakage_power () { when : "!A"; value : 7070.0388; related_pg_pin : VDD; }
    leakage_power () { when : "A"; value : 12382.7484; related_pg_pin : VDD; }
    pin (A) {
      direction : input;
      capacitance : 0.005129;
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
            "0.2126, 0.2310, 0.2548, 0.2943, 0.3309, 0.4019, 0.5070", \
            "0.2443, 0.2626, 0.2863, 0.3260, 0.3625, 0.4334, 0.5386", \
            "0.2751, 0.2935, 0.3172, 0.3569, 0.3934, 0.4644, 0.5695", \
            "0.3297, 0.3481, 0.3718, 0.4115, 0.4480, 0.5189, 0.6241", \
            "0.4085, 0.4274, 0.4514, 0.4912, 0.5278, 0.5987, 0.7038", \
            "0.5123, 0.5322, 0.5572, 0.5977, 0.6344, 0.7051, 0.8101", \
            "0.6454, 0.6669, 0.6940, 0.7362, 0.7736, 0.8442, 0.9490" );
        }
        cell_fall (ut_delay_7x7) {
          values ( \
            "0.2058, 0.2238, 0.2466, 0.2834, 0.3160, 0.3772, 0.4661", \
            "0.2392, 0.2572, 0.2801, 0.3168, 0.3494, 0.4106, 0.4996", \
            "0.2714, 0.2894, 0.3122, 0.3489, 0.3815, 0.4428, 0.5317", \
            "0.3268, 0.3447, 0.3676, 0.4043, 0.4369, 0.4981, 0.5871", \
            "0.4084, 0.4266, 0.4496, 0.4865, 0.5191, 0.5804, 0.6693", \
            "0.5227, 0.5416, 0.5652, 0.6025, 0.6354, 0.6967, 0.7855", \
            "0.6803, 0.7003, 0.7254, 0.7646, 0.7982, 0.8596, 0.9484" );
        }
        rise_transition (ut_delay_7x7) {
          values ( \
            "0.0448, 0.0593, 0.0820, 0.1292, 0.1782, 0.2791, 0.4332", \
            "0.0448, 0.0592, 0.0822, 0.1292, 0.1781, 0.2791, 0.4332", \
            "0.0447, 0.0594, 0.0820, 0.1293, 0.1782, 0.2791, 0.4332", \
            "0.0451, 0.0597, 0.0825, 0.1294, 0.1782, 0.2791, 0.4332", \
            "0.0477, 0.0618, 0.0840, 0.1304, 0.1789, 0.2794, 0.4333", \
            "0.0528, 0.0677, 0.0896, 0.1336, 0.1808, 0.2804, 0.4335", \
            "0.0622, 0.0764, 0.0981, 0.1412, 0.1861, 0.2835, 0.4349" );
        }
        fall_transition (ut_delay_7x7) {
          values ( \
            "0.0463, 0.0595, 0.0789, 0.1168, 0.1551, 0.2338, 0.3546", \
            "0.0463, 0.0592, 0.0790, 0.1168, 0.1552, 0.2338, 0.3546", \
            "0.0465, 0.0593, 0.0788, 0.1167, 0.1552, 0.2338, 0.3546", \
            "0.0465, 0.0597, 0.0790, 0.1169, 0.1551, 0.2339, 0.3547", \
            "0.0483, 0.0612, 0.0803, 0.1176, 0.1557, 0.2341, 0.3548", \
            "0.0521, 0.0656, 0.0843, 0.1204, 0.1579, 0.2354, 0.3553", \
            "0.0610, 0.0730, 0.0912, 0.1278, 0.1649, 0.2393, 0.3570" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (ut_power_7x7) {
          values ( \
            "0.545710, 0.534178, 0.535933, 0.543391, 0.548024, 0.554004, 0.558228", \
            "0.544871, 0.532778, 0.535207, 0.542652, 0.547932, 0.553872, 0.557964", \
            "0.545015, 0.533412, 0.534996, 0.542335, 0.547562, 0.553344, 0.557700", \
            "0.548604, 0.535286, 0.535801, 0.542216, 0.547232, 0.553344, 0.557964", \
            "0.564361, 0.546005, 0.543629, 0.546348, 0.550572, 0.556512, 0.561000", \
            "0.595114, 0.573791, 0.567072, 0.565646, 0.570464, 0.575388, 0.578952", \
            "0.662742, 0.617892, 0.597089, 0.558162, 0.574121, 0.586080, 0.594396" );
        }
        fall_power (ut_power_7x7) {
          values ( \
            "0.515765, 0.497203, 0.498808, 0.507238, 0.512663, 0.518496, 0.522521", \
            "0.515001, 0.496500, 0.498073, 0.506502, 0.511947, 0.517803, 0.521838", \
            "0.514620, 0.496262, 0.497603, 0.505934, 0.511372, 0.517272, 0.521364", \
            "0.517123, 0.497195, 0.497673, 0.505515, 0.511045, 0.517260, 0.521688", \
            "0.530119, 0.505351, 0.502401, 0.508257, 0.513452, 0.519821, 0.524642", \
            "0.561718, 0.527949, 0.518734, 0.519858, 0.523519, 0.528907, 0.533772", \
            "0.626151, 0.576142, 0.555207, 0.551410, 0.551744, 0.554640, 0.558276" );
        }
      }
    }
  }
}
