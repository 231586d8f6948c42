/* test input written for the latch tests: xl_inv_1 of the sample library and a latch with made-up numbers */
library ("xl12_latch_sample") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.6;
  lu_table_template ("delay_3x3_32ff") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.5");
    index_2 ("0.002, 0.008, 0.032");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.015, 0.15, 1.5");
    index_2 ("0.015, 0.15, 1.5");
  }
  power_lut_template ("energy_3x3_32ff") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.5");
    index_2 ("0.002, 0.008, 0.032");
  }
  power_lut_template ("hidden_3") {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15, 0.5");
  }
  cell ("xl_inv_1") {
    area : 5.6304;
    cell_leakage_power : 0.252;
    leakage_power () {
      when : "!A";
      value : 0.004;
    }
    leakage_power () {
      when : "A";
      value : 0.5;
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
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.032;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.030, 0.050, 0.120", \
            "0.040, 0.062, 0.135", \
            "0.070, 0.095, 0.180");
        }
        rise_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.040, 0.090, 0.300", \
            "0.060, 0.105, 0.310", \
            "0.150, 0.190, 0.380");
        }
        cell_fall ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.020, 0.035, 0.090", \
            "0.028, 0.046, 0.104", \
            "0.050, 0.071, 0.140");
        }
        fall_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.025, 0.055, 0.180", \
            "0.045, 0.070, 0.190", \
            "0.120, 0.140, 0.250");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0070, 0.0072, 0.0075", \
            "0.0068, 0.0070, 0.0074", \
            "0.0080, 0.0078, 0.0076");
        }
        fall_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("-0.0010, -0.0008, -0.0006", \
            "-0.0014, -0.0011, -0.0008", \
            "-0.0008, -0.0010, -0.0009");
        }
      }
    }
  }
  cell ("xl_latq_1") {
    area : 16.8912;
    cell_leakage_power : 0.775;
    leakage_power () {
      when : "D&G&IQ";
      value : 0.80;
    }
    leakage_power () {
      when : "!D&G&!IQ";
      value : 0.70;
    }
    leakage_power () {
      when : "D&!G&IQ";
      value : 0.90;
    }
    leakage_power () {
      when : "!D&!G&!IQ";
      value : 0.65;
    }
    leakage_power () {
      when : "D&!G&!IQ";
      value : 0.85;
    }
    leakage_power () {
      when : "!D&!G&IQ";
      value : 0.75;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    latch ("IQ", "IQN") {
      enable : "G";
      data_in : "D";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("0.0020, 0.0021, 0.0024");
        }
        fall_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("0.0025, 0.0026, 0.0029");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.060, 0.085, 0.250", \
            "0.050, 0.075, 0.240", \
            "0.020, 0.045, 0.210");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.080, 0.105, 0.300", \
            "0.070, 0.095, 0.290", \
            "0.040, 0.065, 0.260");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.030, -0.055, -0.200", \
            "-0.020, -0.045, -0.190", \
            "0.010, -0.015, -0.160");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.040, -0.070, -0.240", \
            "-0.030, -0.060, -0.230", \
            "0.000, -0.030, -0.200");
        }
      }
    }
    pin ("G") {
      direction : "input";
      clock : true;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0020;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("0.0060, 0.0061, 0.0065");
        }
        fall_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("0.0070, 0.0071, 0.0075");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.032;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.150, 0.170, 0.240", \
            "0.160, 0.182, 0.255", \
            "0.190, 0.215, 0.290");
        }
        rise_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.050, 0.095, 0.300", \
            "0.055, 0.100, 0.305", \
            "0.070, 0.115, 0.320");
        }
        cell_fall ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.130, 0.146, 0.200", \
            "0.140, 0.158, 0.214", \
            "0.170, 0.190, 0.250");
        }
        fall_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.035, 0.065, 0.190", \
            "0.040, 0.070, 0.195", \
            "0.055, 0.085, 0.210");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.170, 0.190, 0.260", \
            "0.185, 0.206, 0.278", \
            "0.220, 0.243, 0.318");
        }
        rise_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.052, 0.096, 0.300", \
            "0.056, 0.102, 0.306", \
            "0.072, 0.118, 0.322");
        }
        cell_fall ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.160, 0.176, 0.230", \
            "0.172, 0.190, 0.246", \
            "0.205, 0.224, 0.284");
        }
        fall_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.036, 0.066, 0.190", \
            "0.041, 0.072, 0.196", \
            "0.056, 0.087, 0.212");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0120, 0.0122, 0.0126", \
            "0.0118, 0.0121, 0.0125", \
            "0.0125, 0.0127, 0.0130");
        }
        fall_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0090, 0.0092, 0.0095", \
            "0.0088, 0.0091, 0.0094", \
            "0.0096, 0.0098, 0.0100");
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0150, 0.0152, 0.0156", \
            "0.0148, 0.0151, 0.0155", \
            "0.0155, 0.0157, 0.0160");
        }
        fall_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0110, 0.0112, 0.0115", \
            "0.0108, 0.0111, 0.0114", \
            "0.0116, 0.0118, 0.0120");
        }
      }
    }
  }
}
