/* written by python3 -m exlatt.characterize */
library ("xl12_tt_025C_1v80") {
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
    cell_leakage_power : 0.255547;
    leakage_power () {
      when : "!A";
      value : 0.00344498;
    }
    leakage_power () {
      when : "A";
      value : 0.507649;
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
      capacitance : 0.00250793;
      rise_capacitance : 0.00250777;
      fall_capacitance : 0.0025081;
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
          values ("0.0182961, 0.0273063, 0.0612051, 0.193686, 0.721995", \
            "0.0261954, 0.034781, 0.0687139, 0.201623, 0.730148", \
            "0.0411846, 0.0553431, 0.0920476, 0.224758, 0.753563", \
            "0.0662455, 0.0920607, 0.15962, 0.308595, 0.836414", \
            "0.106693, 0.146282, 0.25843, 0.515285, 1.07687");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0253867, 0.0458178, 0.127501, 0.454165, 1.76078", \
            "0.0288656, 0.0464788, 0.127523, 0.454171, 1.76078", \
            "0.0536321, 0.070193, 0.133066, 0.454183, 1.76079", \
            "0.103506, 0.136118, 0.216136, 0.47181, 1.76079", \
            "0.200039, 0.25196, 0.397894, 0.702847, 1.78289");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0131857, 0.0183607, 0.0379714, 0.115182, 0.42349", \
            "0.0198518, 0.0258747, 0.0456679, 0.123056, 0.431428", \
            "0.028924, 0.0399396, 0.0678927, 0.145752, 0.454187", \
            "0.0392044, 0.0594942, 0.112145, 0.225418, 0.534445", \
            "0.0377344, 0.0720935, 0.162733, 0.363501, 0.766277");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0129977, 0.0235361, 0.0657542, 0.234709, 0.910565", \
            "0.0182598, 0.0260826, 0.0658297, 0.234727, 0.910571", \
            "0.035907, 0.0473668, 0.0790712, 0.234851, 0.910603", \
            "0.0768008, 0.0977022, 0.152127, 0.280333, 0.910602", \
            "0.169276, 0.203498, 0.294387, 0.500756, 1.00763");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0069704, 0.00720111, 0.00746081, 0.00758217, 0.00760407", \
            "0.00671295, 0.00685964, 0.00718605, 0.0074686, 0.00756691", \
            "0.00686105, 0.00685135, 0.00695202, 0.00726504, 0.00748745", \
            "0.00804366, 0.00785704, 0.00753104, 0.00730166, 0.00742046", \
            "0.0123331, 0.0117914, 0.0107275, 0.00923377, 0.00804735");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.000947448, -0.000781566, -0.00063076, -0.000571651, -0.000555362", \
            "-0.0013193, -0.00110533, -0.000797215, -0.000623878, -0.000568946", \
            "-0.00150362, -0.001385, -0.00107396, -0.000744972, -0.000605324", \
            "-0.000764978, -0.00100888, -0.00115173, -0.000931005, -0.00068334", \
            "0.00325437, 0.00235358, 0.000685188, -0.000424021, -0.000602061");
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
