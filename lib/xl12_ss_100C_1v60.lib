/* written by python3 -m exlatt.characterize */
library ("xl12_ss_100C_1v60") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  /* transitions are full-swing ramp times: the 20 % to 80 % time over 0.6 */
  slew_derate_from_library : 0.6;
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template ("delay_5x5_128ff") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
  }
  power_lut_template ("energy_5x5_128ff") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
  }
  cell ("xl_fill") {
    area : 1.8768;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
  }
  cell ("xl_inv_1") {
    area : 5.6304;
    cell_leakage_power : 1.41733;
    leakage_power () {
      when : "!A";
      value : 0.00924259;
    }
    leakage_power () {
      when : "A";
      value : 2.82541;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0024674;
      rise_capacitance : 0.00246931;
      fall_capacitance : 0.00246549;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0240843, 0.0354269, 0.0784073, 0.247603, 0.923149", \
            "0.0318073, 0.0430457, 0.0864047, 0.256011, 0.931715", \
            "0.0508986, 0.0664748, 0.110405, 0.280284, 0.956281", \
            "0.0794409, 0.110738, 0.188475, 0.366953, 1.04286", \
            "0.107522, 0.160797, 0.303319, 0.601635, 1.29206");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0344072, 0.0604212, 0.16446, 0.580552, 2.24488", \
            "0.0351967, 0.0604626, 0.164469, 0.580556, 2.24488", \
            "0.0607381, 0.0773827, 0.165813, 0.580578, 2.24489", \
            "0.12365, 0.158014, 0.241378, 0.585848, 2.24489", \
            "0.234936, 0.300804, 0.463062, 0.786261, 2.24618");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0194121, 0.0272106, 0.0569407, 0.174308, 0.643115", \
            "0.0274845, 0.0354299, 0.0655522, 0.183178, 0.652071", \
            "0.0451851, 0.0577989, 0.0907378, 0.20867, 0.677731", \
            "0.0775373, 0.101964, 0.164069, 0.299002, 0.768032", \
            "0.12453, 0.168193, 0.280884, 0.520032, 1.02723");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0210091, 0.0372577, 0.102349, 0.362805, 1.40467", \
            "0.0224496, 0.0373651, 0.102398, 0.362819, 1.40467", \
            "0.0416729, 0.0549951, 0.106188, 0.362891, 1.40469", \
            "0.0887658, 0.113321, 0.176321, 0.377362, 1.40469", \
            "0.188212, 0.231508, 0.341356, 0.581318, 1.42412");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00579121, 0.00592952, 0.00605518, 0.0060928, 0.00595248", \
            "0.00554347, 0.00568638, 0.00591336, 0.00604642, 0.00595388", \
            "0.00548674, 0.00552739, 0.00570883, 0.00594201, 0.00595758", \
            "0.00588495, 0.00582222, 0.00575014, 0.00582923, 0.00597348", \
            "0.00758022, 0.00733926, 0.00686902, 0.00631257, 0.00607301");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.00053412, -0.000421851, -0.000325672, -0.000289198, -0.000279711", \
            "-0.000831987, -0.000657359, -0.000434902, -0.000321802, -0.000287896", \
            "-0.00105396, -0.000929336, -0.000644417, -0.000403629, -0.00031162", \
            "-0.000904227, -0.000930007, -0.000844824, -0.000569869, -0.000371279", \
            "0.00056025, 0.000231744, -0.000263294, -0.000497353, -0.000398744");
        }
      }
    }
  }
  cell ("xl_tap") {
    area : 1.8768;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
  }
}
