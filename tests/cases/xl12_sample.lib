/* sample library in the characteriser's format, with round numbers for hand calculations */
library ("xl12_sample") {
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
  power_lut_template ("energy_3x3_32ff") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.5");
    index_2 ("0.002, 0.008, 0.032");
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
  cell ("xl_probe_xor2") {
    area : 8.4456;
    leakage_power () {
      when : "!A&!B";
      value : 0.1;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.3;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.2;
    }
    leakage_power () {
      when : "A&B";
      value : 0.6;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.004;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("X") {
      direction : "output";
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        when : "!B";
        cell_rise ("delay_3x3_32ff") {
          values ("0.06, 0.07, 0.10", "0.07, 0.080, 0.11", "0.09, 0.10, 0.13");
        }
        rise_transition ("delay_3x3_32ff") {
          values ("0.05, 0.08, 0.20", "0.06, 0.09, 0.21", "0.10, 0.12, 0.25");
        }
        cell_fall ("delay_3x3_32ff") {
          values ("0.05, 0.06, 0.09", "0.06, 0.070, 0.10", "0.08, 0.09, 0.12");
        }
        fall_transition ("delay_3x3_32ff") {
          values ("0.04, 0.07, 0.18", "0.05, 0.08, 0.19", "0.09, 0.11, 0.22");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        when : "B";
        cell_rise ("delay_3x3_32ff") {
          values ("0.07, 0.08, 0.11", "0.08, 0.095, 0.12", "0.10, 0.11, 0.14");
        }
        rise_transition ("delay_3x3_32ff") {
          values ("0.05, 0.08, 0.20", "0.06, 0.09, 0.21", "0.10, 0.12, 0.25");
        }
        cell_fall ("delay_3x3_32ff") {
          values ("0.04, 0.05, 0.08", "0.05, 0.060, 0.09", "0.07, 0.08, 0.11");
        }
        fall_transition ("delay_3x3_32ff") {
          values ("0.04, 0.07, 0.18", "0.05, 0.08, 0.19", "0.09, 0.11, 0.22");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise ("delay_3x3_32ff") {
          values ("0.05, 0.06, 0.09", "0.06, 0.075, 0.10", "0.08, 0.09, 0.12");
        }
        rise_transition ("delay_3x3_32ff") {
          values ("0.05, 0.08, 0.20", "0.06, 0.09, 0.21", "0.10, 0.12, 0.25");
        }
        cell_fall ("delay_3x3_32ff") {
          values ("0.04, 0.05, 0.08", "0.05, 0.065, 0.09", "0.07, 0.08, 0.11");
        }
        fall_transition ("delay_3x3_32ff") {
          values ("0.04, 0.07, 0.18", "0.05, 0.08, 0.19", "0.09, 0.11, 0.22");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("energy_3x3_32ff") {
          values ("0.010, 0.010, 0.010", "0.010, 0.010, 0.010", "0.010, 0.010, 0.010");
        }
        fall_power ("energy_3x3_32ff") {
          values ("0.002, 0.002, 0.002", "0.002, 0.002, 0.002", "0.002, 0.002, 0.002");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("energy_3x3_32ff") {
          values ("0.008, 0.008, 0.008", "0.008, 0.008, 0.008", "0.008, 0.008, 0.008");
        }
        fall_power ("energy_3x3_32ff") {
          values ("0.005, 0.005, 0.005", "0.005, 0.005, 0.005", "0.005, 0.005, 0.005");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_3x3_32ff") {
          values ("0.009, 0.009, 0.009", "0.009, 0.009, 0.009", "0.009, 0.009, 0.009");
        }
        fall_power ("energy_3x3_32ff") {
          values ("0.001, 0.001, 0.001", "0.001, 0.001, 0.001", "0.001, 0.001, 0.001");
        }
      }
    }
  }
  cell ("xl_tap") {
    area : 1.8768;
  }
}
