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
  power_lut_template ("hidden_5") {
    variable_1 : input_transition_time;
    index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.015, 0.15, 1.5");
    index_2 ("0.015, 0.15, 1.5");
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
  cell ("xl_foot_x1") {
    area : 5.6304;
    cell_leakage_power : 0;
    leakage_power () {
      when : "!CLK";
      value : 0;
    }
    leakage_power () {
      when : "CLK";
      value : 0;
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
      capacitance : 0.00162979;
      rise_capacitance : 0.00178939;
      fall_capacitance : 0.00147019;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-3.31073e-05, -3.24633e-05, -3.21098e-05, -3.18465e-05, -3.16733e-05");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("3.30899e-05, 3.24105e-05, 3.20606e-05, 3.18317e-05, 3.16684e-05");
        }
      }
    }
    pin ("F") {
      direction : "output";
      function : "!CLK";
      three_state : "!CLK";
      capacitance : 0.000948049;
      rise_capacitance : 0.000947891;
      fall_capacitance : 0.000948207;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00796214, 0.0109567, 0.0228912, 0.0705981, 0.261418", \
            "0.0125545, 0.0177772, 0.030987, 0.0786193, 0.269419", \
            "0.0168306, 0.0265971, 0.0498405, 0.101738, 0.292366", \
            "0.0110744, 0.0318425, 0.0785311, 0.171274, 0.37336", \
            "-0.0501393, -0.00491451, 0.0897358, 0.264691, 0.590439");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0073217, 0.0130603, 0.0388837, 0.142388, 0.556399", \
            "0.0143829, 0.0204377, 0.040594, 0.142409, 0.556406", \
            "0.0285641, 0.0383992, 0.0628992, 0.145512, 0.55646", \
            "0.0640112, 0.082513, 0.125873, 0.219107, 0.561103", \
            "0.150962, 0.183986, 0.257663, 0.413838, 0.743833");
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-1.65588e-05, -1.65383e-05, -1.65305e-05, -1.65281e-05, -1.65275e-05", \
            "-1.65044e-05, -1.65442e-05, -1.6543e-05, -1.65315e-05, -1.65283e-05", \
            "-1.65499e-05, -1.65419e-05, -1.65192e-05, -1.65362e-05, -1.65295e-05", \
            "-1.6534e-05, -1.65314e-05, -1.65284e-05, -1.6527e-05, -1.65279e-05", \
            "-1.65295e-05, -1.65286e-05, -1.65276e-05, -1.65273e-05, -1.65275e-05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.00244092, -0.00244092, -0.00244092, -0.00244092, -0.00244092", \
            "-0.0112013, -0.0112013, -0.0112013, -0.0112013, -0.0112013", \
            "-0.0362044, -0.0362044, -0.0362044, -0.0362044, -0.0362044", \
            "-0.12372, -0.12372, -0.12372, -0.12372, -0.12372", \
            "-0.373746, -0.373746, -0.373746, -0.373746, -0.373746");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0086162, 0.0086162, 0.0086162, 0.0086162, 0.0086162", \
            "0.0266649, 0.0266649, 0.0266649, 0.0266649, 0.0266649", \
            "0.0790071, 0.0790071, 0.0790071, 0.0790071, 0.0790071", \
            "0.262259, 0.262259, 0.262259, 0.262259, 0.262259", \
            "0.786006, 0.786006, 0.786006, 0.786006, 0.786006");
        }
      }
    }
  }
  cell ("xl_head_x1") {
    area : 11.2608;
    cell_leakage_power : 1.8735e-08;
    leakage_power () {
      when : "!CLK&!KB";
      value : 3.74701e-08;
    }
    leakage_power () {
      when : "!CLK&KB";
      value : 1.249e-08;
    }
    leakage_power () {
      when : "CLK&!KB";
      value : 1.249e-08;
    }
    leakage_power () {
      when : "CLK&KB";
      value : 1.249e-08;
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
      capacitance : 0.00150294;
      rise_capacitance : 0.0014523;
      fall_capacitance : 0.00155358;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00325587, -0.00341981, -0.00354985, -0.00363006, -0.00367701");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00324947, 0.00341107, 0.00354171, 0.00362763, 0.00367605");
        }
      }
    }
    pin ("KB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00268572;
      rise_capacitance : 0.00264095;
      fall_capacitance : 0.00273049;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00645756, -0.00648922, -0.0065284, -0.00659945, -0.00670672");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00643027, 0.00644461, 0.00649648, 0.00659074, 0.00670393");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "!(CLK&KB)";
      three_state : "CLK&KB";
      capacitance : 0.000846639;
      rise_capacitance : 0.000846448;
      fall_capacitance : 0.000846831;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0136529, 0.0219831, 0.0550401, 0.1871, 0.715279", \
            "0.021597, 0.0304031, 0.0633361, 0.195354, 0.723522", \
            "0.0321219, 0.0488969, 0.0873094, 0.219061, 0.747149", \
            "0.0342647, 0.0711805, 0.149484, 0.302854, 0.83029", \
            "-0.027971, 0.0504807, 0.211339, 0.498608, 1.06892");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0193956, 0.0398303, 0.121515, 0.44818, 1.75479", \
            "0.0255513, 0.0418222, 0.121523, 0.448187, 1.75479", \
            "0.0501963, 0.0678613, 0.12891, 0.448224, 1.75481", \
            "0.11814, 0.147716, 0.220143, 0.468155, 1.7548", \
            "0.289043, 0.338767, 0.457496, 0.720983, 1.77913");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00451004, 0.00451037, 0.00451062, 0.00451071, 0.00451073", \
            "0.00450614, 0.00450278, 0.00450137, 0.00450081, 0.00450065", \
            "0.00451442, 0.00451121, 0.00448881, 0.00448654, 0.00448576", \
            "0.00451325, 0.00451331, 0.00451502, 0.00450694, 0.00450598", \
            "0.00451391, 0.00451392, 0.00451415, 0.00451414, 0.00451158");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.222081, 0.366319, 0.942517, 3.24673, 12.4633", \
            "0.233891, 0.378138, 0.954314, 3.25852, 12.4751", \
            "0.268045, 0.412276, 0.988447, 3.29265, 12.5093", \
            "0.388254, 0.532433, 1.10857, 3.41276, 12.6294", \
            "0.727822, 0.875396, 1.45144, 3.7556, 12.9722");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.3112, 0.61707, 1.83977, 6.72946, 26.2877", \
            "0.311213, 0.617083, 1.83977, 6.72947, 26.2877", \
            "0.311288, 0.61713, 1.83978, 6.72947, 26.2877", \
            "0.311289, 0.61713, 1.83979, 6.72947, 26.2877", \
            "0.376326, 0.630954, 1.83979, 6.72947, 26.2877");
        }
      }
      internal_power () {
        related_pin : "KB";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00787543, 0.00787695, 0.00787784, 0.00787812, 0.00787687", \
            "0.0078636, 0.00786618, 0.00786758, 0.00786797, 0.00786671", \
            "0.00786636, 0.00786801, 0.00786901, 0.00786922, 0.00786794", \
            "0.00788067, 0.00788115, 0.00788143, 0.00788143, 0.00788023", \
            "0.00788432, 0.00788446, 0.00788455, 0.00788453, 0.00788368");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.000915176, -0.000915176, -0.000915176, -0.000915176, -0.000915176", \
            "-0.0105205, -0.0105205, -0.0105205, -0.0105205, -0.0105205", \
            "-0.0371476, -0.0371476, -0.0371476, -0.0371476, -0.0371476", \
            "-0.130171, -0.130171, -0.130171, -0.130171, -0.130171", \
            "-0.395927, -0.395927, -0.395927, -0.395927, -0.395927");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0118016, 0.0118016, 0.0118016, 0.0118016, 0.0118016", \
            "0.0281038, 0.0281038, 0.0281038, 0.0281038, 0.0281038", \
            "0.0786733, 0.0786733, 0.0786733, 0.0786733, 0.0786733", \
            "0.257235, 0.257235, 0.257235, 0.257235, 0.257235", \
            "0.768023, 0.768023, 0.768023, 0.768023, 0.768023");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00754118, 0.00754118, 0.00754118, 0.00754118, 0.00754118", \
            "0.0109111, 0.0109111, 0.0109111, 0.0109111, 0.0109111", \
            "0.00783038, 0.00783038, 0.00783038, 0.00783038, 0.00783038", \
            "-0.110716, -0.110716, -0.110716, -0.110716, -0.110716", \
            "-0.477937, -0.477937, -0.477937, -0.477937, -0.477937");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.000148955, 0.000148955, 0.000148955, 0.000148955, 0.000148955", \
            "0.0294525, 0.0294525, 0.0294525, 0.0294525, 0.0294525", \
            "0.0542272, 0.0542272, 0.0542272, 0.0542272, 0.0542272", \
            "0.281528, 0.281528, 0.281528, 0.281528, 0.281528", \
            "0.596146, 0.596146, 0.596146, 0.596146, 0.596146");
        }
      }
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
  cell ("xl_latq_1") {
    area : 16.8912;
    cell_leakage_power : 0.522185;
    leakage_power () {
      when : "!D&G&!Q";
      value : 0.914713;
    }
    leakage_power () {
      when : "D&G&Q";
      value : 0.326675;
    }
    leakage_power () {
      when : "!D&!G&!Q";
      value : 0.72022;
    }
    leakage_power () {
      when : "!D&!G&Q";
      value : 0.319084;
    }
    leakage_power () {
      when : "D&!G&!Q";
      value : 0.720236;
    }
    leakage_power () {
      when : "D&!G&Q";
      value : 0.132182;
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
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00186684;
      rise_capacitance : 0.00187575;
      fall_capacitance : 0.00185793;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.0030027, -0.00301712, -0.00303298, -0.00304184, -0.00304773");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00313798, 0.00313845, 0.00314125, 0.00314651, 0.00315163");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.100488, 0.124082, 0.267637", \
            "0.12295, 0.147325, 0.279258", \
            "0.301369, 0.319144, 0.418263");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.154102, 0.179884, 0.373342", \
            "0.126289, 0.152539, 0.345313", \
            "0.0688671, 0.0941601, 0.263009");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.0761719, -0.101016, -0.224746", \
            "-0.104611, -0.128361, -0.241837", \
            "-0.269358, -0.287131, -0.377366");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.113087, -0.13918, -0.318282", \
            "-0.0908397, -0.116621, -0.293671", \
            "-0.0382032, -0.0641795, -0.213204");
        }
      }
    }
    pin ("G") {
      direction : "input";
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00358438;
      rise_capacitance : 0.00358465;
      fall_capacitance : 0.00358411;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.000540313, -0.000788485, -0.00100224, -0.000827543, 0.000984838");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.0113756, 0.0111017, 0.011004, 0.011484, 0.013532");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.107778, 0.121478, 0.163289, 0.300942, 0.830125", \
            "0.114429, 0.128133, 0.169939, 0.30759, 0.836769", \
            "0.132049, 0.14578, 0.187541, 0.325136, 0.854335", \
            "0.185305, 0.199827, 0.24259, 0.380386, 0.909705", \
            "0.270072, 0.288283, 0.336906, 0.477603, 1.00715");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0494297, 0.0701462, 0.147988, 0.461734, 1.76436", \
            "0.0496371, 0.0702678, 0.148024, 0.461738, 1.76436", \
            "0.0504592, 0.0708984, 0.148282, 0.461777, 1.76437", \
            "0.0553554, 0.0755729, 0.151513, 0.462284, 1.76437", \
            "0.0742837, 0.0963212, 0.168318, 0.467518, 1.76507");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.173781, 0.189187, 0.232116, 0.336827, 0.653929", \
            "0.181305, 0.196665, 0.239554, 0.344265, 0.661396", \
            "0.199827, 0.215158, 0.257954, 0.36261, 0.679738", \
            "0.261893, 0.277341, 0.320127, 0.424797, 0.741903", \
            "0.387564, 0.405795, 0.455452, 0.569115, 0.890107");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0558866, 0.0740267, 0.128568, 0.281826, 0.924051", \
            "0.0559916, 0.0741136, 0.12862, 0.281858, 0.924056", \
            "0.0565167, 0.0745702, 0.128932, 0.282078, 0.924077", \
            "0.0581449, 0.0760222, 0.129904, 0.282374, 0.92411", \
            "0.0752891, 0.0952816, 0.152458, 0.299854, 0.928651");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0162449, 0.0162938, 0.016517, 0.0169322, 0.0172173", \
            "0.01617, 0.0162145, 0.0164317, 0.0168443, 0.0171282", \
            "0.0161022, 0.0161426, 0.016339, 0.0167335, 0.017029", \
            "0.0161694, 0.0161669, 0.0162436, 0.0165513, 0.0168881", \
            "0.0172511, 0.0171569, 0.0170441, 0.0171227, 0.0174183");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.023563, 0.0239143, 0.0244326, 0.0248689, 0.0251389", \
            "0.0239849, 0.0240693, 0.0243746, 0.0247923, 0.0250572", \
            "0.0241634, 0.0241148, 0.0243005, 0.0246921, 0.024951", \
            "0.0241902, 0.0240994, 0.0241994, 0.0245513, 0.0248276", \
            "0.0254691, 0.0251909, 0.0250192, 0.0252251, 0.0255087");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0940071, 0.107716, 0.149516, 0.287014, 0.815724", \
            "0.100735, 0.114461, 0.156294, 0.293899, 0.82273", \
            "0.120932, 0.134672, 0.176398, 0.314017, 0.843095", \
            "0.179777, 0.195008, 0.23841, 0.376364, 0.905612", \
            "0.256447, 0.277423, 0.330782, 0.47348, 1.00326");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0493462, 0.0700575, 0.147811, 0.461773, 1.76436", \
            "0.0495249, 0.0701409, 0.147844, 0.461777, 1.76436", \
            "0.050547, 0.0708791, 0.148172, 0.461806, 1.76436", \
            "0.061069, 0.0805664, 0.154008, 0.462697, 1.76439", \
            "0.0890934, 0.113372, 0.182221, 0.471579, 1.7657");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.189655, 0.204986, 0.247592, 0.351791, 0.668407", \
            "0.196362, 0.211692, 0.254306, 0.358532, 0.67522", \
            "0.213653, 0.228981, 0.271603, 0.375852, 0.692526", \
            "0.246024, 0.261249, 0.303894, 0.408191, 0.724879", \
            "0.286993, 0.302184, 0.344545, 0.448706, 0.765492");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0560832, 0.0742155, 0.12847, 0.281824, 0.924048", \
            "0.0561445, 0.0742785, 0.128516, 0.281859, 0.924053", \
            "0.0567558, 0.0747665, 0.128751, 0.282053, 0.924072", \
            "0.0555747, 0.0739447, 0.128696, 0.282102, 0.924102", \
            "0.0554219, 0.073595, 0.128264, 0.281872, 0.924875");
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0168423, 0.0168895, 0.0171213, 0.0174913, 0.0176938", \
            "0.0165008, 0.0165494, 0.016784, 0.0171682, 0.0173823", \
            "0.0160552, 0.0160982, 0.0162952, 0.0166768, 0.0169426", \
            "0.0163508, 0.0163124, 0.0163194, 0.0165739, 0.0169069", \
            "0.0200744, 0.0199235, 0.0197011, 0.0196468, 0.0198755");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.021384, 0.0213254, 0.0214921, 0.0218433, 0.0220574", \
            "0.0210946, 0.0210358, 0.0212027, 0.0215545, 0.0217748", \
            "0.0206832, 0.0206229, 0.0207886, 0.0211381, 0.0213527", \
            "0.0205523, 0.0205043, 0.0206828, 0.02103, 0.021231", \
            "0.0221232, 0.0220765, 0.0222435, 0.0225822, 0.0227818");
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
