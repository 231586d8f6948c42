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
  cell ("xl_and2_1") {
    area : 9.3840;
    cell_leakage_power : 0.0142425;
    leakage_power () {
      when : "!A&!B";
      value : 0.0111955;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0112158;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.01618;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0183787;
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
      capacitance : 0.00170643;
      rise_capacitance : 0.00170666;
      fall_capacitance : 0.0017062;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00174637;
      rise_capacitance : 0.00175591;
      fall_capacitance : 0.00173682;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "A&B";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.141651, 0.161792, 0.229019, 0.47602, 1.45431", \
            "0.149005, 0.169143, 0.236379, 0.483416, 1.46169", \
            "0.171724, 0.191815, 0.25888, 0.505978, 1.48434", \
            "0.250769, 0.271274, 0.338486, 0.585773, 1.56465", \
            "0.390475, 0.413831, 0.484677, 0.73438, 1.71376");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.074359, 0.108157, 0.243866, 0.811344, 3.10307", \
            "0.0744434, 0.108221, 0.243879, 0.811346, 3.10307", \
            "0.0751472, 0.108647, 0.244009, 0.811364, 3.10308", \
            "0.0791585, 0.111976, 0.245187, 0.811399, 3.10308", \
            "0.100116, 0.130077, 0.256516, 0.816472, 3.10308");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.122637, 0.13546, 0.173394, 0.294814, 0.760301", \
            "0.131899, 0.144733, 0.182705, 0.304237, 0.770135", \
            "0.159463, 0.172269, 0.21026, 0.331962, 0.7989", \
            "0.259346, 0.272383, 0.310771, 0.432925, 0.901723", \
            "0.463096, 0.480792, 0.527342, 0.655958, 1.12609");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0470488, 0.063929, 0.125553, 0.374965, 1.41335", \
            "0.0472058, 0.0640515, 0.125597, 0.374962, 1.41335", \
            "0.0479947, 0.0647269, 0.125952, 0.374981, 1.41337", \
            "0.0511604, 0.0671773, 0.127207, 0.375173, 1.41338", \
            "0.0793265, 0.0956961, 0.151568, 0.386637, 1.41416");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00570161, 0.00581228, 0.0060566, 0.00617859, 0.00518287", \
            "0.00561756, 0.00572788, 0.00597459, 0.00613226, 0.00522177", \
            "0.00546234, 0.00556627, 0.00579262, 0.00600369, 0.00534063", \
            "0.00522506, 0.00529915, 0.00547689, 0.00573029, 0.00562569", \
            "0.00519182, 0.005235, 0.00535967, 0.00559207, 0.00580247");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0101218, 0.0102827, 0.0105208, 0.0106642, 0.0107521", \
            "0.0100252, 0.010188, 0.0104338, 0.010576, 0.0106888", \
            "0.00983128, 0.00998003, 0.0102247, 0.0103767, 0.010545", \
            "0.00954582, 0.00965969, 0.00989896, 0.0101237, 0.0103212", \
            "0.00948658, 0.00955544, 0.00974468, 0.0100158, 0.0101906");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.150291, 0.170433, 0.237683, 0.484655, 1.46286", \
            "0.158767, 0.178907, 0.246168, 0.493185, 1.47136", \
            "0.180246, 0.200363, 0.267502, 0.514577, 1.4928", \
            "0.250221, 0.270685, 0.337955, 0.585236, 1.56386", \
            "0.389691, 0.412862, 0.484055, 0.73337, 1.7125");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0743602, 0.108155, 0.24386, 0.811344, 3.10307", \
            "0.0744581, 0.108218, 0.243871, 0.811347, 3.10307", \
            "0.0750013, 0.108649, 0.243956, 0.811361, 3.10308", \
            "0.0781657, 0.111189, 0.244891, 0.811384, 3.10308", \
            "0.0940834, 0.126462, 0.255421, 0.814797, 3.10308");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.137778, 0.150762, 0.189158, 0.311234, 0.777242", \
            "0.147067, 0.160066, 0.198489, 0.320677, 0.787091", \
            "0.17516, 0.188156, 0.226601, 0.348938, 0.81639", \
            "0.276993, 0.289946, 0.328502, 0.451163, 0.920476", \
            "0.498974, 0.515893, 0.56114, 0.689113, 1.15964");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0483607, 0.0652804, 0.126888, 0.376128, 1.41422", \
            "0.0485107, 0.0654001, 0.126939, 0.376124, 1.41422", \
            "0.0493932, 0.0659013, 0.127326, 0.376173, 1.41423", \
            "0.0504152, 0.0671003, 0.127789, 0.376218, 1.41423", \
            "0.0749822, 0.0912512, 0.147898, 0.385478, 1.41477");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00569092, 0.00580173, 0.00604926, 0.00616336, 0.00514591", \
            "0.00561528, 0.00572597, 0.00597633, 0.00612805, 0.00519413", \
            "0.00547376, 0.00558074, 0.00581862, 0.00602465, 0.00533476", \
            "0.00523828, 0.00532339, 0.0055218, 0.00577309, 0.00563304", \
            "0.00510276, 0.0051585, 0.00530537, 0.00555281, 0.00573877");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0114692, 0.0116221, 0.0118821, 0.0120836, 0.0122305", \
            "0.011384, 0.0115373, 0.0118002, 0.0119975, 0.0121689", \
            "0.0112574, 0.0114011, 0.0116579, 0.0118505, 0.0120714", \
            "0.0110616, 0.0111698, 0.0114074, 0.0116469, 0.0118771", \
            "0.0110193, 0.0110863, 0.0112712, 0.0115465, 0.0117412");
        }
      }
    }
  }
  cell ("xl_buf_4") {
    area : 15.0144;
    cell_leakage_power : 0.0317409;
    leakage_power () {
      when : "!A";
      value : 0.0258438;
    }
    leakage_power () {
      when : "A";
      value : 0.0376379;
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
      capacitance : 0.00239187;
      rise_capacitance : 0.00239211;
      fall_capacitance : 0.00239163;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.105661, 0.111837, 0.132264, 0.198585, 0.44517", \
            "0.114404, 0.120578, 0.141, 0.207318, 0.453928", \
            "0.139806, 0.145973, 0.166318, 0.232407, 0.479128", \
            "0.222298, 0.228842, 0.249883, 0.31615, 0.563025", \
            "0.359568, 0.368569, 0.394976, 0.46664, 0.714131");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0462914, 0.055189, 0.0890278, 0.226215, 0.796581", \
            "0.0464691, 0.0553111, 0.0890967, 0.226228, 0.796586", \
            "0.0474604, 0.0560625, 0.0896263, 0.226297, 0.796607", \
            "0.0534706, 0.0617962, 0.09383, 0.227488, 0.796625", \
            "0.0814381, 0.089846, 0.119082, 0.241551, 0.799278");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.162782, 0.168832, 0.187097, 0.233885, 0.363587", \
            "0.172358, 0.178408, 0.196677, 0.243491, 0.373202", \
            "0.201001, 0.20705, 0.225276, 0.272088, 0.401816", \
            "0.305439, 0.311449, 0.329575, 0.376284, 0.506179", \
            "0.560674, 0.568571, 0.591458, 0.645147, 0.780026");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0531496, 0.0589892, 0.0783073, 0.14188, 0.384863", \
            "0.0532392, 0.0590854, 0.0783998, 0.141934, 0.384874", \
            "0.0537003, 0.0595488, 0.0788128, 0.142291, 0.38494", \
            "0.0538491, 0.0596475, 0.0792076, 0.142566, 0.384987", \
            "0.0815477, 0.0876525, 0.106459, 0.163962, 0.393601");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0178272, 0.0180049, 0.0185542, 0.0196259, 0.0204321", \
            "0.0177483, 0.0179256, 0.0184726, 0.0195471, 0.0203695", \
            "0.0175783, 0.0177489, 0.018252, 0.0192225, 0.0201194", \
            "0.017202, 0.0173096, 0.0176362, 0.0184017, 0.0194275", \
            "0.0171799, 0.0172247, 0.0174019, 0.0179171, 0.0188512");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0233994, 0.023567, 0.0241507, 0.0253316, 0.0261784", \
            "0.0232718, 0.0234354, 0.0240178, 0.0252093, 0.0260589", \
            "0.0230663, 0.0232262, 0.023792, 0.0249561, 0.0258273", \
            "0.0228106, 0.022939, 0.023385, 0.0243823, 0.0253982", \
            "0.0229089, 0.02294, 0.0231403, 0.0238383, 0.0249512");
        }
      }
    }
  }
  cell ("xl_clkbuf_2") {
    area : 11.2608;
    cell_leakage_power : 0.0139476;
    leakage_power () {
      when : "!A";
      value : 0.01358;
    }
    leakage_power () {
      when : "A";
      value : 0.0143151;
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
      capacitance : 0.00277019;
      rise_capacitance : 0.00277045;
      fall_capacitance : 0.00276992;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.096743, 0.106076, 0.134567, 0.229141, 0.597077", \
            "0.104631, 0.113957, 0.14245, 0.237048, 0.60497", \
            "0.129115, 0.138399, 0.166767, 0.261398, 0.629402", \
            "0.209677, 0.219862, 0.249638, 0.344899, 0.713164", \
            "0.343721, 0.358148, 0.395133, 0.49517, 0.86429");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0387185, 0.0519147, 0.102313, 0.311799, 1.1725", \
            "0.0389373, 0.0520424, 0.102363, 0.311804, 1.1725", \
            "0.039898, 0.0530341, 0.10283, 0.311853, 1.17252", \
            "0.0471281, 0.0591966, 0.107051, 0.312484, 1.17252", \
            "0.0735211, 0.0857965, 0.128875, 0.321325, 1.17424");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0910864, 0.100841, 0.131879, 0.237173, 0.647525", \
            "0.10113, 0.110878, 0.141929, 0.247259, 0.657596", \
            "0.130584, 0.140238, 0.171123, 0.276589, 0.687086", \
            "0.227652, 0.237806, 0.269534, 0.37556, 0.786647", \
            "0.411622, 0.425017, 0.462134, 0.572112, 0.984484");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0355607, 0.0495931, 0.103495, 0.326492, 1.23684", \
            "0.0357076, 0.0496982, 0.103537, 0.326501, 1.23685", \
            "0.0366512, 0.0506175, 0.103956, 0.326551, 1.23686", \
            "0.0419266, 0.0551105, 0.106986, 0.326895, 1.23686", \
            "0.0643029, 0.0776677, 0.125507, 0.335235, 1.23852");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00943345, 0.00962605, 0.01002, 0.0103124, 0.0103988", \
            "0.00918641, 0.00937703, 0.00977216, 0.0100766, 0.0101584", \
            "0.0088046, 0.00897388, 0.00932231, 0.0096591, 0.00977733", \
            "0.00838829, 0.00850767, 0.00876972, 0.00915277, 0.00938955", \
            "0.00838516, 0.00844952, 0.00863756, 0.00898588, 0.00931807");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0152016, 0.0154938, 0.0161071, 0.0165714, 0.0167213", \
            "0.0150722, 0.0153609, 0.0159782, 0.0164562, 0.0166012", \
            "0.014839, 0.0150874, 0.0156423, 0.01618, 0.01638", \
            "0.0144294, 0.014585, 0.0150483, 0.0157016, 0.0161083", \
            "0.0143602, 0.0144658, 0.0147854, 0.0153976, 0.0159908");
        }
      }
    }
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
      rise_capacitance : 0.00103576;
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
            "0.0365911, 0.0896442, 0.20164, 0.406775, 0.782439");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0104311, 0.0202877, 0.0597114, 0.217408, 0.848201", \
            "0.016882, 0.0239178, 0.0597729, 0.217428, 0.848205", \
            "0.0332463, 0.0444139, 0.0733542, 0.217571, 0.848242", \
            "0.0743003, 0.0953686, 0.14481, 0.259327, 0.848235", \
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
    cell_leakage_power : 0;
    leakage_power () {
      when : "!CLK&!KB";
      value : 0;
    }
    leakage_power () {
      when : "!CLK&KB";
      value : 0;
    }
    leakage_power () {
      when : "CLK&!KB";
      value : 0;
    }
    leakage_power () {
      when : "CLK&KB";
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
      capacitance : 0.00148131;
      rise_capacitance : 0.0014298;
      fall_capacitance : 0.00153281;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00256857, -0.00267528, -0.00278738, -0.0028658, -0.00291141");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00256357, 0.0026694, 0.00278244, 0.00286437, 0.00291087");
        }
      }
    }
    pin ("KB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00257266;
      rise_capacitance : 0.00252985;
      fall_capacitance : 0.00261547;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00486523, -0.00489193, -0.00493326, -0.00501182, -0.00511277");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00479909, 0.00482427, 0.00489422, 0.00500472, 0.00511068");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "!(CLK&KB)";
      three_state : "CLK&KB";
      capacitance : 0.000965899;
      rise_capacitance : 0.000965299;
      fall_capacitance : 0.000966499;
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
          values ("0.0174122, 0.0280622, 0.0703383, 0.239222, 0.91468", \
            "0.0262697, 0.0368059, 0.0790003, 0.247856, 0.923306", \
            "0.0415386, 0.0593737, 0.103945, 0.272624, 0.948028", \
            "0.053416, 0.0934011, 0.17926, 0.359928, 1.03496", \
            "0.00333792, 0.0908734, 0.271067, 0.589641, 1.28382");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0270285, 0.0530314, 0.157068, 0.57316, 2.23749", \
            "0.0303123, 0.0533653, 0.15708, 0.573166, 2.23749", \
            "0.0566806, 0.0753534, 0.159874, 0.573188, 2.2375", \
            "0.128714, 0.161546, 0.242521, 0.579937, 2.2375", \
            "0.307486, 0.362789, 0.495663, 0.79313, 2.23928");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00353325, 0.00353323, 0.00353328, 0.0035333, 0.00353329", \
            "0.00353025, 0.00352838, 0.0035272, 0.00352677, 0.00352665", \
            "0.00353612, 0.00352582, 0.00351863, 0.00351704, 0.00351657", \
            "0.0035356, 0.00353538, 0.00353454, 0.00353038, 0.00352989", \
            "0.003536, 0.00353566, 0.00353562, 0.00353493, 0.00353365");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.368153, 0.604422, 1.54863, 5.32474, 20.429", \
            "0.380118, 0.616364, 1.56057, 5.33669, 20.4409", \
            "0.414657, 0.650924, 1.59509, 5.37121, 20.4754", \
            "0.536223, 0.772465, 1.71661, 5.49272, 20.5969", \
            "0.883239, 1.11939, 2.06348, 5.83957, 20.9438");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.539055, 1.03685, 3.02732, 10.9882, 42.8311", \
            "0.539061, 1.03686, 3.02732, 10.9882, 42.8311", \
            "0.539106, 1.03688, 3.02734, 10.9882, 42.8311", \
            "0.539108, 1.03688, 3.02734, 10.9882, 42.8311", \
            "0.539835, 1.03689, 3.02734, 10.9882, 42.8311");
        }
      }
      internal_power () {
        related_pin : "KB";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00596401, 0.0059649, 0.00596406, 0.00592138, 0.00561366", \
            "0.0059559, 0.00595771, 0.00595761, 0.00591645, 0.00561048", \
            "0.00595832, 0.00595955, 0.00595941, 0.00592171, 0.00562059", \
            "0.00596834, 0.00596846, 0.00596822, 0.00594078, 0.00565769", \
            "0.00597093, 0.00597074, 0.00597061, 0.00595998, 0.00573012");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-9.53562e-05, -9.53562e-05, -9.53562e-05, -9.53562e-05, -9.53562e-05", \
            "-0.0103066, -0.0103066, -0.0103066, -0.0103066, -0.0103066", \
            "-0.0379689, -0.0379689, -0.0379689, -0.0379689, -0.0379689", \
            "-0.134492, -0.134492, -0.134492, -0.134492, -0.134492", \
            "-0.41021, -0.41021, -0.41021, -0.41021, -0.41021");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0130609, 0.0130609, 0.0130609, 0.0130609, 0.0130609", \
            "0.0294776, 0.0294776, 0.0294776, 0.0294776, 0.0294776", \
            "0.0799121, 0.0799121, 0.0799121, 0.0799121, 0.0799121", \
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
          values ("0.00760966, 0.00760966, 0.00760966, 0.00760966, 0.00760966", \
            "0.0228665, 0.0228665, 0.0228665, 0.0228665, 0.0228665", \
            "0.0223598, 0.0223598, 0.0223598, 0.0223598, 0.0223598", \
            "-0.0764233, -0.0764233, -0.0764233, -0.0764233, -0.0764233", \
            "-0.454631, -0.454631, -0.454631, -0.454631, -0.454631");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.000405707, 0.000405707, 0.000405707, 0.000405707, 0.000405707", \
            "0.0177251, 0.0177251, 0.0177251, 0.0177251, 0.0177251", \
            "0.0796554, 0.0796554, 0.0796554, 0.0796554, 0.0796554", \
            "0.309991, 0.309991, 0.309991, 0.309991, 0.309991", \
            "0.625306, 0.625306, 0.625306, 0.625306, 0.625306");
        }
      }
    }
  }
  cell ("xl_inv_1") {
    area : 5.6304;
    cell_leakage_power : 0.00784024;
    leakage_power () {
      when : "!A";
      value : 0.00924254;
    }
    leakage_power () {
      when : "A";
      value : 0.00643794;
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
      capacitance : 0.00237103;
      rise_capacitance : 0.00237232;
      fall_capacitance : 0.00236974;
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
          values ("0.0342021, 0.0504866, 0.112539, 0.357343, 1.33501", \
            "0.0430357, 0.0594007, 0.122141, 0.367548, 1.34544", \
            "0.0720115, 0.0882092, 0.150783, 0.396929, 1.37533", \
            "0.142939, 0.175831, 0.25542, 0.50126, 1.48046", \
            "0.268255, 0.33415, 0.492235, 0.802751, 1.78143");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0473186, 0.0831368, 0.226397, 0.799389, 3.09132", \
            "0.0473957, 0.0831722, 0.226413, 0.799393, 3.09132", \
            "0.0578668, 0.0867446, 0.226475, 0.799423, 3.09133", \
            "0.122111, 0.153714, 0.253659, 0.799424, 3.09133", \
            "0.252342, 0.313052, 0.456789, 0.866277, 3.09133");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0193125, 0.0269899, 0.0565849, 0.173893, 0.642683", \
            "0.0275883, 0.0354467, 0.0653418, 0.182812, 0.651651", \
            "0.0453261, 0.0579359, 0.0907197, 0.208404, 0.677342", \
            "0.0751625, 0.100673, 0.163774, 0.298825, 0.767695", \
            "0.102719, 0.152783, 0.274327, 0.518483, 1.02667");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0212757, 0.0375246, 0.102614, 0.36307, 1.40493", \
            "0.0226786, 0.0376219, 0.102662, 0.363083, 1.40493", \
            "0.0416735, 0.055003, 0.106469, 0.363158, 1.40494", \
            "0.0911988, 0.114922, 0.176833, 0.377737, 1.40495", \
            "0.197828, 0.241783, 0.348673, 0.583729, 1.4246");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00557995, 0.00570288, 0.00581413, 0.00581497, 0.00490164", \
            "0.00532302, 0.005467, 0.00568193, 0.00578264, 0.0049811", \
            "0.00515542, 0.00524732, 0.00546111, 0.00569339, 0.00516733", \
            "0.00514924, 0.00517495, 0.00526705, 0.00550071, 0.00550719", \
            "0.00541935, 0.00537505, 0.00532127, 0.00536032, 0.0055665");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.000275346, -0.000199069, -0.000141042, -0.000119984, -0.000114194", \
            "-0.000511706, -0.000365341, -0.000209296, -0.000139279, -0.000118815", \
            "-0.000758617, -0.000616976, -0.000362685, -0.000192333, -0.000133792", \
            "-0.000880578, -0.000819578, -0.000620313, -0.000333194, -0.000179162", \
            "-0.000632109, -0.000670793, -0.000678416, -0.000507184, -0.000267137");
        }
      }
    }
  }
  cell ("xl_inv_4") {
    area : 9.3840;
    cell_leakage_power : 0.0239005;
    leakage_power () {
      when : "!A";
      value : 0.0311997;
    }
    leakage_power () {
      when : "A";
      value : 0.0166013;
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
      capacitance : 0.00904981;
      rise_capacitance : 0.00905719;
      fall_capacitance : 0.00904242;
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
          values ("0.0243866, 0.0289148, 0.0455728, 0.1078, 0.352628", \
            "0.033606, 0.0378828, 0.0544396, 0.117375, 0.362831", \
            "0.0599157, 0.0658425, 0.0833803, 0.146006, 0.392207", \
            "0.117169, 0.129874, 0.166959, 0.250689, 0.49654", \
            "0.217393, 0.242414, 0.316408, 0.482964, 0.798052");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0276201, 0.0365777, 0.0724041, 0.215671, 0.788664", \
            "0.0277477, 0.0366695, 0.0724608, 0.215684, 0.788667", \
            "0.045736, 0.0509977, 0.0774956, 0.215787, 0.788686", \
            "0.0981376, 0.110131, 0.145361, 0.245325, 0.788693", \
            "0.203355, 0.228069, 0.297294, 0.448453, 0.857483");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0146899, 0.0168027, 0.0246308, 0.0542829, 0.171596", \
            "0.0225635, 0.0250434, 0.0330407, 0.0630301, 0.180514", \
            "0.0356445, 0.0403444, 0.0544129, 0.0883974, 0.206107", \
            "0.055356, 0.0650284, 0.0936481, 0.159915, 0.296531", \
            "0.06359, 0.0827596, 0.139082, 0.267027, 0.514979");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0123173, 0.0163582, 0.0326186, 0.097723, 0.358183", \
            "0.0155963, 0.0186565, 0.0329158, 0.097775, 0.358197", \
            "0.0326778, 0.037169, 0.0515182, 0.102146, 0.358251", \
            "0.0733717, 0.0822292, 0.108681, 0.173125, 0.373426", \
            "0.163143, 0.180876, 0.230616, 0.342544, 0.58038");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0189078, 0.0192744, 0.0199676, 0.020505, 0.020705", \
            "0.018053, 0.0183043, 0.0189899, 0.0199598, 0.0205147", \
            "0.0176749, 0.0177623, 0.0181621, 0.0190701, 0.0200733", \
            "0.0178369, 0.0178529, 0.0179497, 0.0183199, 0.0192658", \
            "0.0191494, 0.0190511, 0.0188266, 0.0185727, 0.0187146");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.0036012, -0.0033256, -0.00286083, -0.00256829, -0.00247568", \
            "-0.00471282, -0.00436685, -0.00359415, -0.00285327, -0.00255393", \
            "-0.00550235, -0.00528284, -0.0046082, -0.00348324, -0.00276554", \
            "-0.0056279, -0.00557612, -0.00533682, -0.00451591, -0.0033311", \
            "-0.00431581, -0.00441484, -0.00462635, -0.0047027, -0.00402368");
        }
      }
    }
  }
  cell ("xl_latq_1") {
    area : 16.8912;
    cell_leakage_power : 0.0296105;
    leakage_power () {
      when : "!D&G&!Q";
      value : 0.029453;
    }
    leakage_power () {
      when : "D&G&Q";
      value : 0.0317546;
    }
    leakage_power () {
      when : "!D&!G&!Q";
      value : 0.0278934;
    }
    leakage_power () {
      when : "!D&!G&Q";
      value : 0.0304485;
    }
    leakage_power () {
      when : "D&!G&!Q";
      value : 0.0279184;
    }
    leakage_power () {
      when : "D&!G&Q";
      value : 0.0301949;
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
      capacitance : 0.00177286;
      rise_capacitance : 0.00178448;
      fall_capacitance : 0.00176125;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.0021916, -0.00220589, -0.00222316, -0.00223325, -0.00223926");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00232205, 0.0023228, 0.00232551, 0.00232838, 0.00233094");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.183106, 0.213419, 0.460881", \
            "0.201841, 0.233247, 0.475238", \
            "0.474596, 0.502626, 0.69677");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.307031, 0.342969, 0.656739", \
            "0.2676, 0.304006, 0.618459", \
            "0.0994358, 0.140452, 0.437816");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.146484, -0.177891, -0.414414", \
            "-0.171875, -0.2025, -0.432186", \
            "-0.435742, -0.463768, -0.64834");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.227344, -0.264219, -0.571153", \
            "-0.190841, -0.226622, -0.534239", \
            "-0.0315637, -0.0766811, -0.358322");
        }
      }
    }
    pin ("G") {
      direction : "input";
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00343731;
      rise_capacitance : 0.00343629;
      fall_capacitance : 0.00343834;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.000149636, -0.000275277, -0.000478511, -0.000647479, -0.000610573");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00891021, 0.00874776, 0.00857112, 0.00848382, 0.00856031");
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
          values ("0.206859, 0.231552, 0.309041, 0.564633, 1.54428", \
            "0.215433, 0.240127, 0.317615, 0.57322, 1.55286", \
            "0.237681, 0.262377, 0.339835, 0.595431, 1.57508", \
            "0.312042, 0.336694, 0.413986, 0.669534, 1.6494", \
            "0.484032, 0.511491, 0.593101, 0.850633, 1.83082");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0861912, 0.123711, 0.264789, 0.815355, 3.10009", \
            "0.0863059, 0.123774, 0.264804, 0.81536, 3.10009", \
            "0.08682, 0.124199, 0.264942, 0.815383, 3.1001", \
            "0.0869529, 0.124389, 0.265076, 0.815417, 3.1001", \
            "0.101075, 0.138439, 0.275939, 0.817987, 3.10018");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.342178, 0.367953, 0.437535, 0.603647, 1.08553", \
            "0.351979, 0.377565, 0.446996, 0.613146, 1.09537", \
            "0.378254, 0.403764, 0.473091, 0.63935, 1.12264", \
            "0.462159, 0.487602, 0.55668, 0.722719, 1.20758", \
            "0.689492, 0.716166, 0.787128, 0.954149, 1.43962");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0989102, 0.126541, 0.211886, 0.44789, 1.43008", \
            "0.098971, 0.126585, 0.211915, 0.447822, 1.43003", \
            "0.0993088, 0.126835, 0.212103, 0.447856, 1.42992", \
            "0.0993088, 0.126858, 0.212209, 0.44788, 1.42974", \
            "0.10735, 0.134774, 0.21817, 0.449927, 1.42994");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0127105, 0.0127982, 0.0130134, 0.0131759, 0.0121965", \
            "0.012662, 0.0127448, 0.0129575, 0.0131634, 0.012267", \
            "0.0126237, 0.0127034, 0.0129098, 0.0131733, 0.0125213", \
            "0.0125336, 0.0126041, 0.0127804, 0.0130529, 0.0129621", \
            "0.0124115, 0.0124583, 0.0125867, 0.0128222, 0.0130482");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0174815, 0.0179847, 0.0188234, 0.0193413, 0.0197305", \
            "0.0179815, 0.0182845, 0.01883, 0.0192768, 0.0196911", \
            "0.0184521, 0.018556, 0.0188308, 0.0191898, 0.0196279", \
            "0.0185049, 0.0185708, 0.0187807, 0.0190893, 0.0194295", \
            "0.0184682, 0.0185075, 0.0186636, 0.0189495, 0.0191797");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.184593, 0.20931, 0.28678, 0.542178, 1.52107", \
            "0.191953, 0.216693, 0.294249, 0.549866, 1.52904", \
            "0.213987, 0.23875, 0.316271, 0.572, 1.55149", \
            "0.296884, 0.321529, 0.398686, 0.654353, 1.63432", \
            "0.469483, 0.498558, 0.581646, 0.840324, 1.82045");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0862182, 0.123717, 0.264604, 0.815508, 3.10009", \
            "0.0863201, 0.123761, 0.264611, 0.815509, 3.10009", \
            "0.0868789, 0.124124, 0.264759, 0.815542, 3.1001", \
            "0.0875229, 0.124787, 0.26503, 0.815532, 3.10009", \
            "0.113283, 0.148098, 0.280764, 0.819888, 3.10004");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.369085, 0.394565, 0.463579, 0.628774, 1.11297", \
            "0.376978, 0.40247, 0.471518, 0.63681, 1.12129", \
            "0.400707, 0.426205, 0.49527, 0.660591, 1.14509", \
            "0.466758, 0.492256, 0.561335, 0.726665, 1.21115", \
            "0.574573, 0.59998, 0.668943, 0.834519, 1.31959");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0991289, 0.126891, 0.211749, 0.447548, 1.42966", \
            "0.0991755, 0.126947, 0.211788, 0.447573, 1.42967", \
            "0.0994078, 0.127241, 0.211979, 0.447689, 1.42968", \
            "0.0995094, 0.127197, 0.211945, 0.447657, 1.42968", \
            "0.098501, 0.126491, 0.211642, 0.448612, 1.43042");
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0134339, 0.0135154, 0.0137345, 0.0140029, 0.0138026", \
            "0.0132643, 0.0133469, 0.0135713, 0.0138521, 0.0136949", \
            "0.0129072, 0.0129902, 0.0132092, 0.0134963, 0.0134333", \
            "0.0124242, 0.0124868, 0.0126523, 0.0129284, 0.0130657", \
            "0.0122784, 0.0123085, 0.0124111, 0.0126386, 0.0128956");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0167269, 0.0167952, 0.0170126, 0.0173111, 0.0174831", \
            "0.0165929, 0.0166614, 0.0168791, 0.0171793, 0.0173613", \
            "0.0163443, 0.0164123, 0.0166298, 0.0169279, 0.0171079", \
            "0.0160109, 0.0160783, 0.0162973, 0.0165935, 0.0167616", \
            "0.0158867, 0.0159584, 0.0161762, 0.0164628, 0.0166172");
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
  cell ("xl_tiehi") {
    area : 5.6304;
    cell_leakage_power : 0;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    pin ("HI") {
      direction : "output";
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
    }
  }
  cell ("xl_tielo") {
    area : 5.6304;
    cell_leakage_power : 0;
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : "primary_power";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : "primary_ground";
    }
    pin ("LO") {
      direction : "output";
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.128;
    }
  }
}
