/* test input written for the head tests: xl_inv_1 of the sample library and a head with made-up numbers */
library ("xl12_head_sample") {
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
  cell ("xl_head_x1") {
    area : 11.2608;
    cell_leakage_power : 0.0125;
    leakage_power () {
      when : "!CLK&!KB";
      value : 0.03;
    }
    leakage_power () {
      when : "!CLK&KB";
      value : 0.01;
    }
    leakage_power () {
      when : "CLK&!KB";
      value : 0.005;
    }
    leakage_power () {
      when : "CLK&KB";
      value : 0.005;
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    pin ("CLK") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0015;
      max_transition : 0.5;
      internal_power () {
        rise_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("-0.003, -0.0035, -0.004");
        }
        fall_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("0.003, 0.0035, 0.004");
        }
      }
    }
    pin ("KB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0027;
      rise_capacitance : 0.0027;
      fall_capacitance : 0.0027;
      max_transition : 0.5;
      internal_power () {
        rise_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("-0.006, -0.0065, -0.007");
        }
        fall_power ("hidden_3") {
          index_1 ("0.05, 0.15, 0.5");
          values ("0.006, 0.0065, 0.007");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "!(CLK&KB)";
      three_state : "CLK&KB";
      capacitance : 0.0009;
      rise_capacitance : 0.0009;
      fall_capacitance : 0.0009;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.032;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.020, 0.050, 0.180", \
            "0.030, 0.060, 0.190", \
            "0.060, 0.090, 0.220");
        }
        rise_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.040, 0.120, 0.450", \
            "0.050, 0.130, 0.460", \
            "0.080, 0.160, 0.490");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0045, 0.0045, 0.0045", \
            "0.0046, 0.0046, 0.0046", \
            "0.0048, 0.0048, 0.0048");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.370, 0.940, 3.250", \
            "0.400, 0.970, 3.280", \
            "0.500, 1.070, 3.380");
        }
        rise_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.620, 1.840, 6.730", \
            "0.630, 1.850, 6.740", \
            "0.660, 1.880, 6.770");
        }
      }
      internal_power () {
        related_pin : "KB";
        rise_power ("energy_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.0079, 0.0079, 0.0078", \
            "0.0080, 0.0080, 0.0079", \
            "0.0082, 0.0082, 0.0081");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("-0.010, -0.010, -0.010", \
            "-0.037, -0.037, -0.037", \
            "-0.130, -0.130, -0.130");
        }
        fall_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.028, 0.028, 0.028", \
            "0.079, 0.079, 0.079", \
            "0.257, 0.257, 0.257");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.011, 0.011, 0.011", \
            "0.008, 0.008, 0.008", \
            "-0.110, -0.110, -0.110");
        }
        fall_transition ("delay_3x3_32ff") {
          index_1 ("0.05, 0.15, 0.5");
          index_2 ("0.002, 0.008, 0.032");
          values ("0.029, 0.029, 0.029", \
            "0.054, 0.054, 0.054", \
            "0.282, 0.282, 0.282");
        }
      }
    }
  }
}
