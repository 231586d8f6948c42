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
      capacitance : 0.00157905;
      rise_capacitance : 0.00173539;
      fall_capacitance : 0.00142271;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-2.6326e-05, -2.57714e-05, -2.5439e-05, -2.51945e-05, -2.50361e-05");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("2.63198e-05, 2.57398e-05, 2.54024e-05, 2.51834e-05, 2.50324e-05");
        }
      }
    }
    pin ("F") {
      direction : "output";
      function : "!CLK";
      three_state : "!CLK";
      capacitance : 0.00103591;
      rise_capacitance : 0.00103577;
      fall_capacitance : 0.00103606;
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
          values ("0.0107846, 0.0153247, 0.0333448, 0.105326, 0.393223", \
            "0.0186548, 0.0244722, 0.04246, 0.114407, 0.402295", \
            "0.0306321, 0.0417418, 0.0682406, 0.140485, 0.42829", \
            "0.0467184, 0.0707027, 0.12499, 0.231767, 0.519767", \
            "0.0365912, 0.0896442, 0.20164, 0.406775, 0.782439");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0104311, 0.0202877, 0.0597114, 0.217408, 0.848201", \
            "0.0168819, 0.0239178, 0.0597729, 0.217428, 0.848205", \
            "0.0332463, 0.0444139, 0.0733542, 0.217571, 0.848242", \
            "0.0743002, 0.0953686, 0.14481, 0.259327, 0.848235", \
            "0.176763, 0.214124, 0.297849, 0.475663, 0.932269");
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-1.30736e-05, -1.30646e-05, -1.30604e-05, -1.3059e-05, -1.30587e-05", \
            "-1.30459e-05, -1.30987e-05, -1.30682e-05, -1.30612e-05, -1.30592e-05", \
            "-1.30745e-05, -1.30314e-05, -1.30896e-05, -1.30641e-05, -1.306e-05", \
            "-1.30635e-05, -1.30613e-05, -1.3059e-05, -1.30602e-05, -1.3059e-05", \
            "-1.30602e-05, -1.30595e-05, -1.30588e-05, -1.30586e-05, -1.30587e-05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.00246228, -0.00246228, -0.00246228, -0.00246228, -0.00246228", \
            "-0.0123671, -0.0123671, -0.0123671, -0.0123671, -0.0123671", \
            "-0.0405218, -0.0405218, -0.0405218, -0.0405218, -0.0405218", \
            "-0.139083, -0.139083, -0.139083, -0.139083, -0.139083", \
            "-0.42064, -0.42064, -0.42064, -0.42064, -0.42064");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00957331, 0.00957331, 0.00957331, 0.00957331, 0.00957331", \
            "0.0248231, 0.0248231, 0.0248231, 0.0248231, 0.0248231", \
            "0.072296, 0.072296, 0.072296, 0.072296, 0.072296", \
            "0.238891, 0.238891, 0.238891, 0.238891, 0.238891", \
            "0.71504, 0.71504, 0.71504, 0.71504, 0.71504");
        }
      }
    }
  }
  cell ("xl_head_x1") {
    area : 11.2608;
    cell_leakage_power : 5.82868e-08;
    leakage_power () {
      when : "!CLK&!KB";
      value : 6.66134e-08;
    }
    leakage_power () {
      when : "!CLK&KB";
      value : 4.4409e-08;
    }
    leakage_power () {
      when : "CLK&!KB";
      value : 7.77157e-08;
    }
    leakage_power () {
      when : "CLK&KB";
      value : 4.4409e-08;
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
      capacitance : 0.00149712;
      rise_capacitance : 0.00144524;
      fall_capacitance : 0.00154901;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.0025489, -0.00265889, -0.00277501, -0.00285605, -0.00290357");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00254392, 0.00265286, 0.00276975, 0.00285452, 0.00290298");
        }
      }
    }
    pin ("KB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00260246;
      rise_capacitance : 0.00255344;
      fall_capacitance : 0.00265148;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00488466, -0.00491221, -0.00495442, -0.00503381, -0.00513438");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00481571, 0.00484292, 0.0049155, 0.00502684, 0.00513231");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "!(CLK&KB)";
      three_state : "CLK&KB";
      capacitance : 0.000898814;
      rise_capacitance : 0.000898367;
      fall_capacitance : 0.000899262;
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
          values ("0.0169975, 0.027644, 0.0699174, 0.2388, 0.914257", \
            "0.0258629, 0.0363867, 0.078579, 0.247434, 0.922883", \
            "0.0406281, 0.0587966, 0.103522, 0.272202, 0.947605", \
            "0.0513339, 0.0921242, 0.178632, 0.359505, 1.03454", \
            "-0.00133058, 0.0881072, 0.269776, 0.589081, 1.28339");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0258825, 0.0518904, 0.155932, 0.572024, 2.23635", \
            "0.0293497, 0.0523226, 0.155951, 0.572028, 2.23635", \
            "0.0555237, 0.074649, 0.158771, 0.572061, 2.23636", \
            "0.126696, 0.160152, 0.241737, 0.578854, 2.23636", \
            "0.303585, 0.360279, 0.494324, 0.79234, 2.23816");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00355294, 0.00355305, 0.00355317, 0.00355321, 0.00355321", \
            "0.00354963, 0.00354808, 0.00354704, 0.00354667, 0.00354657", \
            "0.00355602, 0.00354606, 0.00353845, 0.00353697, 0.00353653", \
            "0.00355528, 0.00355521, 0.00355453, 0.00355036, 0.00354989", \
            "0.00355569, 0.00355553, 0.00355559, 0.00355493, 0.00355367");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.362005, 0.598293, 1.5425, 5.31862, 20.4228", \
            "0.373971, 0.61023, 1.55445, 5.33057, 20.4348", \
            "0.40851, 0.644794, 1.58897, 5.36509, 20.4693", \
            "0.530078, 0.766336, 1.71049, 5.4866, 20.5908", \
            "0.8771, 1.11326, 2.05736, 5.83345, 20.9377");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.51717, 1.01497, 3.00544, 10.9663, 42.8092", \
            "0.517176, 1.01498, 3.00544, 10.9663, 42.8092", \
            "0.517223, 1.01501, 3.00546, 10.9663, 42.8092", \
            "0.517203, 1.01501, 3.00546, 10.9663, 42.8092", \
            "0.518096, 1.015, 3.00546, 10.9663, 42.8092");
        }
      }
      internal_power () {
        related_pin : "KB";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00601177, 0.00601274, 0.00601164, 0.00596615, 0.00565492", \
            "0.00600369, 0.00600551, 0.00600509, 0.00596116, 0.00565162", \
            "0.00600603, 0.00600729, 0.00600693, 0.00596668, 0.00566189", \
            "0.00601595, 0.00601619, 0.00601595, 0.00598666, 0.00569965", \
            "0.00601852, 0.00601847, 0.00601842, 0.00600712, 0.00577349");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.000105399, -0.000105399, -0.000105399, -0.000105399, -0.000105399", \
            "-0.0103166, -0.0103166, -0.0103166, -0.0103166, -0.0103166", \
            "-0.0379788, -0.0379788, -0.0379788, -0.0379788, -0.0379788", \
            "-0.134502, -0.134502, -0.134502, -0.134502, -0.134502", \
            "-0.41022, -0.41022, -0.41022, -0.41022, -0.41022");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0130589, 0.0130589, 0.0130589, 0.0130589, 0.0130589", \
            "0.0294759, 0.0294759, 0.0294759, 0.0294759, 0.0294759", \
            "0.0799115, 0.0799115, 0.0799115, 0.0799115, 0.0799115", \
            "0.25883, 0.25883, 0.25883, 0.25883, 0.25883", \
            "0.770974, 0.770974, 0.770974, 0.770974, 0.770974");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00760627, 0.00760627, 0.00760627, 0.00760627, 0.00760627", \
            "0.0250166, 0.0250166, 0.0250166, 0.0250166, 0.0250166", \
            "0.0237307, 0.0237307, 0.0237307, 0.0237307, 0.0237307", \
            "-0.0745527, -0.0745527, -0.0745527, -0.0745527, -0.0745527", \
            "-0.453448, -0.453448, -0.453448, -0.453448, -0.453448");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.000344968, 0.000344968, 0.000344968, 0.000344968, 0.000344968", \
            "0.015957, 0.015957, 0.015957, 0.015957, 0.015957", \
            "0.0897801, 0.0897801, 0.0897801, 0.0897801, 0.0897801", \
            "0.313878, 0.313878, 0.313878, 0.313878, 0.313878", \
            "0.628443, 0.628443, 0.628443, 0.628443, 0.628443");
        }
      }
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
  cell ("xl_latq_1") {
    area : 16.8912;
    cell_leakage_power : 3.3924;
    leakage_power () {
      when : "!D&G&!Q";
      value : 5.66622;
    }
    leakage_power () {
      when : "D&G&Q";
      value : 2.58987;
    }
    leakage_power () {
      when : "!D&!G&!Q";
      value : 4.25578;
    }
    leakage_power () {
      when : "!D&!G&Q";
      value : 2.40733;
    }
    leakage_power () {
      when : "D&!G&!Q";
      value : 4.25579;
    }
    leakage_power () {
      when : "D&!G&Q";
      value : 1.17942;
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
      capacitance : 0.00183257;
      rise_capacitance : 0.00184446;
      fall_capacitance : 0.00182068;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00235759, -0.00236509, -0.00237657, -0.00238608, -0.00239328");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00247633, 0.00247612, 0.00247969, 0.0024833, 0.00248602");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.176075, 0.206232, 0.45301", \
            "0.197698, 0.228791, 0.470784", \
            "0.479339, 0.507368, 0.704929");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.226173, 0.253829, 0.46506", \
            "0.193637, 0.222387, 0.433615", \
            "0.145102, 0.174497, 0.361803");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.133301, -0.163926, -0.394298", \
            "-0.160957, -0.191269, -0.416174", \
            "-0.434394, -0.461736, -0.647676");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.164942, -0.193849, -0.390724", \
            "-0.137328, -0.165141, -0.360646", \
            "-0.099047, -0.129125, -0.295922");
        }
      }
    }
    pin ("G") {
      direction : "input";
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00355015;
      rise_capacitance : 0.00354917;
      fall_capacitance : 0.00355112;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.000284383, -0.000462118, -0.000688461, -0.000756097, -0.000263876");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.0091945, 0.00902813, 0.00887332, 0.00893236, 0.00955017");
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
          values ("0.184144, 0.204633, 0.264244, 0.445836, 1.12335", \
            "0.192568, 0.21306, 0.272675, 0.454273, 1.13178", \
            "0.214566, 0.235081, 0.294701, 0.476279, 1.15377", \
            "0.28862, 0.309124, 0.368634, 0.550154, 1.22777", \
            "0.456853, 0.480816, 0.546195, 0.731331, 1.40918");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0786645, 0.106602, 0.207001, 0.598676, 2.25213", \
            "0.078784, 0.1067, 0.207034, 0.598679, 2.25213", \
            "0.0793559, 0.107116, 0.20727, 0.598723, 2.25213", \
            "0.080077, 0.107744, 0.207633, 0.598804, 2.25213", \
            "0.0986027, 0.127193, 0.224238, 0.604396, 2.25228");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.247097, 0.272788, 0.336141, 0.491316, 0.970458", \
            "0.26026, 0.282708, 0.344371, 0.499457, 0.97866", \
            "0.281299, 0.303045, 0.364204, 0.519197, 0.998613", \
            "0.345302, 0.366931, 0.427754, 0.582435, 1.06199", \
            "0.487478, 0.511945, 0.579013, 0.740914, 1.22225");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0795683, 0.105528, 0.186443, 0.424569, 1.42154", \
            "0.0796367, 0.1056, 0.186493, 0.424559, 1.42153", \
            "0.0800925, 0.105929, 0.186725, 0.424666, 1.42153", \
            "0.0801271, 0.106112, 0.186999, 0.424768, 1.42151", \
            "0.0967414, 0.12438, 0.20681, 0.437623, 1.42317");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0129993, 0.0131992, 0.0134459, 0.0137341, 0.0137981", \
            "0.0131392, 0.0132072, 0.0133903, 0.0136843, 0.0137536", \
            "0.0131554, 0.0131873, 0.0133419, 0.0136417, 0.0137456", \
            "0.0131249, 0.0131418, 0.0132504, 0.0135134, 0.0137183", \
            "0.0134058, 0.0133754, 0.0133755, 0.0135261, 0.0137622");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0168166, 0.0179169, 0.0192128, 0.0197328, 0.0199995", \
            "0.0180964, 0.0185446, 0.0192396, 0.0196815, 0.0199526", \
            "0.0189482, 0.0190132, 0.0192588, 0.0196218, 0.0198926", \
            "0.019023, 0.0190343, 0.0191907, 0.0195098, 0.0197623", \
            "0.0192852, 0.0192246, 0.0192556, 0.0194962, 0.0197446");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.15873, 0.179216, 0.238742, 0.419866, 1.09635", \
            "0.166304, 0.186809, 0.246404, 0.427677, 1.10429", \
            "0.188391, 0.208937, 0.26857, 0.450018, 1.12692", \
            "0.270841, 0.291459, 0.350946, 0.532399, 1.20978", \
            "0.435762, 0.463498, 0.533455, 0.720529, 1.39816");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.078525, 0.106437, 0.206684, 0.598743, 2.25212", \
            "0.0786458, 0.106519, 0.206699, 0.598742, 2.25212", \
            "0.0793057, 0.107024, 0.206953, 0.598785, 2.25212", \
            "0.0821785, 0.109025, 0.207951, 0.598952, 2.25211", \
            "0.119629, 0.148262, 0.237204, 0.608511, 2.25217");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.284377, 0.306053, 0.366878, 0.520912, 0.99953", \
            "0.292076, 0.313756, 0.374599, 0.528696, 1.0075", \
            "0.31595, 0.337646, 0.398487, 0.552595, 1.0314", \
            "0.382143, 0.403817, 0.464679, 0.618793, 1.09759", \
            "0.49592, 0.517585, 0.578364, 0.732589, 1.21212");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0798228, 0.105865, 0.186469, 0.424543, 1.42149", \
            "0.0798713, 0.105935, 0.186514, 0.424568, 1.4215", \
            "0.0802723, 0.106214, 0.186737, 0.424696, 1.42151", \
            "0.0803375, 0.106261, 0.186659, 0.424672, 1.42151", \
            "0.0798042, 0.105841, 0.186643, 0.425321, 1.42259");
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0138119, 0.0138462, 0.0140125, 0.0142779, 0.0143872", \
            "0.0135942, 0.0136293, 0.0137991, 0.014073, 0.0141896", \
            "0.0132104, 0.0132466, 0.0134112, 0.0136915, 0.0138357", \
            "0.0129732, 0.0129775, 0.013061, 0.0133019, 0.0135182", \
            "0.0140483, 0.0139838, 0.0139167, 0.0139992, 0.0142122");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.01696, 0.0169794, 0.0171586, 0.0174618, 0.0176445", \
            "0.0167702, 0.0167896, 0.0169688, 0.0172736, 0.0174662", \
            "0.01649, 0.0165086, 0.0166868, 0.0169888, 0.0171787", \
            "0.016256, 0.0162743, 0.0164531, 0.0167514, 0.0169292", \
            "0.0165951, 0.016617, 0.016791, 0.0170798, 0.0172486");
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
