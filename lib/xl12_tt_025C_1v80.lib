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
  cell ("xl_and2_1") {
    area : 9.3840;
    cell_leakage_power : 0.0119288;
    leakage_power () {
      when : "!A&!B";
      value : 0.0092268;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00924334;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0141565;
    }
    leakage_power () {
      when : "A&B";
      value : 0.0150887;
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
      capacitance : 0.0017499;
      rise_capacitance : 0.00174991;
      fall_capacitance : 0.00174988;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00179202;
      rise_capacitance : 0.00179976;
      fall_capacitance : 0.00178428;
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
          values ("0.0818408, 0.0956125, 0.14303, 0.321219, 1.02816", \
            "0.0885263, 0.102283, 0.149657, 0.327884, 1.03483", \
            "0.109077, 0.122695, 0.169788, 0.348093, 1.05526", \
            "0.156671, 0.171182, 0.219312, 0.398202, 1.10573", \
            "0.208473, 0.22623, 0.277056, 0.455901, 1.16467");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0476025, 0.0721698, 0.172626, 0.589971, 2.26807", \
            "0.0477488, 0.0722482, 0.172645, 0.589976, 2.26807", \
            "0.0488016, 0.0728242, 0.172751, 0.58999, 2.26808", \
            "0.0558615, 0.0789516, 0.176704, 0.59066, 2.26808", \
            "0.0772867, 0.0975936, 0.184765, 0.593713, 2.26963");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0803145, 0.0891065, 0.11467, 0.195187, 0.503598", \
            "0.088645, 0.0974284, 0.123008, 0.203532, 0.511963", \
            "0.115052, 0.123815, 0.149433, 0.230018, 0.538522", \
            "0.199632, 0.209689, 0.237431, 0.31934, 0.627941", \
            "0.350501, 0.364866, 0.400977, 0.489931, 0.800144");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0309654, 0.0420826, 0.0821956, 0.24316, 0.916156", \
            "0.0311568, 0.0422365, 0.0822795, 0.243176, 0.916162", \
            "0.0323977, 0.0432544, 0.0829053, 0.243253, 0.916187", \
            "0.0409998, 0.0514385, 0.0889611, 0.244867, 0.916199", \
            "0.0655141, 0.0782384, 0.114492, 0.258204, 0.918998");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00681154, 0.00696489, 0.00730848, 0.00760086, 0.00761941", \
            "0.00666455, 0.00681522, 0.00715072, 0.00745537, 0.00748654", \
            "0.00642695, 0.0065497, 0.00682971, 0.0071681, 0.00727921", \
            "0.00623407, 0.00630835, 0.00650895, 0.00685474, 0.00711026", \
            "0.00664995, 0.0066749, 0.00678894, 0.00706916, 0.00739697");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0126867, 0.0128963, 0.0132077, 0.0133703, 0.0134206", \
            "0.0124496, 0.0126551, 0.0129721, 0.0131383, 0.013189", \
            "0.0121428, 0.0123136, 0.0126229, 0.0128366, 0.0129122", \
            "0.0119345, 0.0120551, 0.0123351, 0.0126529, 0.0128049", \
            "0.0123568, 0.0124028, 0.0125947, 0.0129341, 0.0131701");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0867995, 0.100572, 0.148006, 0.326174, 1.03305", \
            "0.093339, 0.107103, 0.154509, 0.332714, 1.03958", \
            "0.110359, 0.124032, 0.171202, 0.349473, 1.05649", \
            "0.153411, 0.167962, 0.216111, 0.394844, 1.10223", \
            "0.206217, 0.223625, 0.274846, 0.454003, 1.16222");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0476014, 0.0721715, 0.172623, 0.589971, 2.26807", \
            "0.047735, 0.0722524, 0.172639, 0.589975, 2.26807", \
            "0.0486799, 0.0726645, 0.17278, 0.590005, 2.26808", \
            "0.0545484, 0.0779784, 0.175905, 0.590442, 2.26808", \
            "0.0720179, 0.093911, 0.184095, 0.592732, 2.26895");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0908146, 0.0997384, 0.12563, 0.206557, 0.515236", \
            "0.099481, 0.10841, 0.13432, 0.215253, 0.523953", \
            "0.126226, 0.135139, 0.16109, 0.242056, 0.55082", \
            "0.216092, 0.225901, 0.253274, 0.335043, 0.643955", \
            "0.382261, 0.396164, 0.431071, 0.519086, 0.829441");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.032131, 0.0432075, 0.0831809, 0.24386, 0.916585", \
            "0.0323352, 0.043388, 0.0832778, 0.243874, 0.91659", \
            "0.0334896, 0.0441657, 0.0838627, 0.243979, 0.916619", \
            "0.0395822, 0.050367, 0.0879512, 0.244875, 0.916632", \
            "0.0636236, 0.075396, 0.110956, 0.256572, 0.919175");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00680337, 0.00695688, 0.00730461, 0.00759155, 0.00759387", \
            "0.0066678, 0.00681961, 0.00716313, 0.00746231, 0.0074747", \
            "0.00643982, 0.0065739, 0.00687766, 0.0072051, 0.0072797", \
            "0.00616402, 0.00625474, 0.00648423, 0.00683829, 0.00705333", \
            "0.00629705, 0.00633831, 0.00648355, 0.00679049, 0.00710335");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0144195, 0.0146127, 0.0149439, 0.0151656, 0.0152675", \
            "0.0142459, 0.0144372, 0.014771, 0.0149928, 0.0150943", \
            "0.0140349, 0.0142005, 0.0145171, 0.0147638, 0.0148805", \
            "0.0138842, 0.0139927, 0.014267, 0.0145994, 0.0147813", \
            "0.014299, 0.01434, 0.0145204, 0.0148612, 0.01512");
        }
      }
    }
  }
  cell ("xl_buf_4") {
    area : 15.0144;
    cell_leakage_power : 0.023478;
    leakage_power () {
      when : "!A";
      value : 0.0272317;
    }
    leakage_power () {
      when : "A";
      value : 0.0197244;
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
      capacitance : 0.00244327;
      rise_capacitance : 0.0024437;
      fall_capacitance : 0.00244284;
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
          values ("0.0689395, 0.0731499, 0.0872266, 0.134397, 0.312582", \
            "0.0767242, 0.0809346, 0.0950025, 0.142122, 0.320333", \
            "0.0996436, 0.103839, 0.117785, 0.164593, 0.342856", \
            "0.155501, 0.160577, 0.176212, 0.223972, 0.402075", \
            "0.218384, 0.22581, 0.247288, 0.300612, 0.478487");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0307502, 0.0370106, 0.06132, 0.162143, 0.580461", \
            "0.0309746, 0.037216, 0.0614214, 0.162164, 0.580467", \
            "0.0325324, 0.038371, 0.0620247, 0.1623, 0.580501", \
            "0.0434028, 0.0493914, 0.0705888, 0.165535, 0.580643", \
            "0.0690882, 0.0761216, 0.0976199, 0.179734, 0.583257");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.111027, 0.115357, 0.128287, 0.160546, 0.24735", \
            "0.119791, 0.124114, 0.137029, 0.1693, 0.256114", \
            "0.146683, 0.150974, 0.163857, 0.196107, 0.28295", \
            "0.242993, 0.247511, 0.260697, 0.29328, 0.380398", \
            "0.438242, 0.444579, 0.463351, 0.506505, 0.602421");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.038028, 0.0422194, 0.0553483, 0.0965132, 0.252417", \
            "0.0381186, 0.0422965, 0.0554552, 0.0966063, 0.252439", \
            "0.0385522, 0.0427269, 0.0561274, 0.097145, 0.252594", \
            "0.0427872, 0.0467119, 0.0590978, 0.098685, 0.252964", \
            "0.0722297, 0.0774103, 0.092869, 0.131874, 0.270705");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.021956, 0.0221558, 0.0228117, 0.0242509, 0.0254938", \
            "0.0218209, 0.0220199, 0.0226684, 0.0240717, 0.0253464", \
            "0.0215919, 0.0217691, 0.0223074, 0.0234749, 0.0248601", \
            "0.021283, 0.0213527, 0.0216329, 0.0224227, 0.0238124", \
            "0.022044, 0.0220137, 0.0220322, 0.0223983, 0.0234603");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0297675, 0.0299198, 0.0305606, 0.0320231, 0.0331467", \
            "0.0295124, 0.0296631, 0.0302989, 0.0317639, 0.0328945", \
            "0.0292233, 0.0293684, 0.0299629, 0.0313377, 0.0325125", \
            "0.029054, 0.0291336, 0.0294892, 0.0305724, 0.0319655", \
            "0.0304211, 0.0302531, 0.0301062, 0.0305904, 0.03189");
        }
      }
    }
  }
  cell ("xl_clkbuf_2") {
    area : 11.2608;
    cell_leakage_power : 0.0135971;
    leakage_power () {
      when : "!A";
      value : 0.0149395;
    }
    leakage_power () {
      when : "A";
      value : 0.0122547;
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
      capacitance : 0.00282571;
      rise_capacitance : 0.00282564;
      fall_capacitance : 0.00282578;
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
          values ("0.0608674, 0.067246, 0.0872773, 0.156178, 0.42601", \
            "0.0678779, 0.0742505, 0.0942428, 0.163155, 0.432996", \
            "0.089657, 0.0960208, 0.115911, 0.184788, 0.45477", \
            "0.138592, 0.146583, 0.16887, 0.23881, 0.508949", \
            "0.191005, 0.202815, 0.232482, 0.306498, 0.576759");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0257699, 0.0352106, 0.0723664, 0.228955, 0.867925", \
            "0.0259849, 0.0354242, 0.0724306, 0.228964, 0.867928", \
            "0.0277837, 0.0367087, 0.073157, 0.228985, 0.867947", \
            "0.0392805, 0.0475923, 0.0805154, 0.230979, 0.867953", \
            "0.0615744, 0.0719006, 0.10297, 0.238503, 0.869937");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0614858, 0.0677836, 0.0873385, 0.151273, 0.398013", \
            "0.0707882, 0.0770711, 0.0966079, 0.160569, 0.407321", \
            "0.0985745, 0.104783, 0.124239, 0.188303, 0.435224", \
            "0.176929, 0.184307, 0.205638, 0.271292, 0.518449", \
            "0.314366, 0.325146, 0.353324, 0.42389, 0.672193");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0224853, 0.0310192, 0.0629749, 0.194142, 0.734395", \
            "0.0227335, 0.0312181, 0.0630649, 0.194163, 0.734402", \
            "0.024246, 0.0325666, 0.0638207, 0.194298, 0.734442", \
            "0.0327761, 0.0408789, 0.0704029, 0.196636, 0.734449", \
            "0.0533809, 0.0634914, 0.0923523, 0.206562, 0.737398");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0114596, 0.0116951, 0.012245, 0.0127322, 0.0128937", \
            "0.0110658, 0.011295, 0.0118237, 0.0123286, 0.0124985", \
            "0.0105176, 0.010703, 0.0111373, 0.0116885, 0.011968", \
            "0.0102747, 0.0103656, 0.0106522, 0.0111723, 0.0116156", \
            "0.0109788, 0.0109886, 0.0111105, 0.0114975, 0.0120137");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0190986, 0.0194561, 0.020247, 0.020881, 0.0210924", \
            "0.0188445, 0.0191875, 0.0199609, 0.0206203, 0.0208406", \
            "0.0184804, 0.0187368, 0.019388, 0.0201468, 0.0204922", \
            "0.0181711, 0.0183342, 0.0188291, 0.0196707, 0.0202887", \
            "0.0188545, 0.0189113, 0.0191856, 0.0198886, 0.0206932");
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
      capacitance : 0.000948046;
      rise_capacitance : 0.000947885;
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
            "-0.0501393, -0.00491452, 0.0897358, 0.264691, 0.590439");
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
            "-1.65045e-05, -1.65442e-05, -1.6543e-05, -1.65315e-05, -1.65283e-05", \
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
          values ("-0.00244135, -0.00244135, -0.00244135, -0.00244135, -0.00244135", \
            "-0.0112013, -0.0112013, -0.0112013, -0.0112013, -0.0112013", \
            "-0.0362044, -0.0362044, -0.0362044, -0.0362044, -0.0362044", \
            "-0.12372, -0.12372, -0.12372, -0.12372, -0.12372", \
            "-0.373746, -0.373746, -0.373746, -0.373746, -0.373746");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00861237, 0.00861237, 0.00861237, 0.00861237, 0.00861237", \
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
      capacitance : 0.00148709;
      rise_capacitance : 0.00143666;
      fall_capacitance : 0.00153752;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00328228, -0.0034396, -0.00356474, -0.00364223, -0.00368733");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00327587, 0.00343111, 0.00355707, 0.00363995, 0.00368641");
        }
      }
    }
    pin ("KB") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00265602;
      rise_capacitance : 0.00261756;
      fall_capacitance : 0.00269449;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.00643183, -0.00646247, -0.00650135, -0.00657331, -0.00668685");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00640336, 0.00641726, 0.00646903, 0.00656454, 0.00668404");
        }
      }
    }
    pin ("X") {
      direction : "output";
      function : "!(CLK&KB)";
      three_state : "CLK&KB";
      capacitance : 0.000906055;
      rise_capacitance : 0.000905761;
      fall_capacitance : 0.000906349;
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
          values ("0.013943, 0.0222745, 0.0553348, 0.187396, 0.715576", \
            "0.0219754, 0.0306956, 0.0636296, 0.19565, 0.723819", \
            "0.0328758, 0.0493722, 0.0876011, 0.219358, 0.747445", \
            "0.0359592, 0.0722275, 0.149996, 0.30315, 0.830587", \
            "-0.0243023, 0.0526698, 0.212371, 0.499062, 1.06922");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0201951, 0.040621, 0.122302, 0.448966, 1.75558", \
            "0.026082, 0.0425173, 0.122322, 0.448972, 1.75558", \
            "0.0508407, 0.0686008, 0.129609, 0.449011, 1.75559", \
            "0.119782, 0.148734, 0.220764, 0.468871, 1.75559", \
            "0.292073, 0.340715, 0.458536, 0.721551, 1.77987");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00448542, 0.00448576, 0.00448602, 0.00448612, 0.00448614", \
            "0.0044818, 0.00447835, 0.00447683, 0.00447623, 0.00447606", \
            "0.00449009, 0.00448585, 0.00446432, 0.00446192, 0.0044611", \
            "0.00448864, 0.00448864, 0.00449029, 0.00448224, 0.00448128", \
            "0.00448926, 0.00448923, 0.00448944, 0.00448942, 0.00448687");
        }
      }
      timing () {
        related_pin : "KB";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.225246, 0.369473, 0.945668, 3.24988, 12.4665", \
            "0.237056, 0.381291, 0.957463, 3.26167, 12.4783", \
            "0.27121, 0.41543, 0.991602, 3.29579, 12.5124", \
            "0.391414, 0.535586, 1.11172, 3.4159, 12.6325", \
            "0.731671, 0.878542, 1.4546, 3.75875, 12.9754");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.32312, 0.628982, 1.85168, 6.74138, 26.2996", \
            "0.323129, 0.628997, 1.85168, 6.74138, 26.2996", \
            "0.323194, 0.629021, 1.8517, 6.74139, 26.2996", \
            "0.323189, 0.62902, 1.8517, 6.74139, 26.2996", \
            "0.38777, 0.64276, 1.8517, 6.74139, 26.2996");
        }
      }
      internal_power () {
        related_pin : "KB";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00781528, 0.00781689, 0.00781786, 0.00781808, 0.00781688", \
            "0.00780343, 0.00780615, 0.00780769, 0.00780815, 0.00780694", \
            "0.00780631, 0.00780806, 0.00780917, 0.00780943, 0.0078082", \
            "0.0078207, 0.0078212, 0.0078215, 0.00782152, 0.00782034", \
            "0.00782438, 0.00782451, 0.00782459, 0.00782457, 0.00782374");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.000905832, -0.000905832, -0.000905832, -0.000905832, -0.000905832", \
            "-0.0105115, -0.0105115, -0.0105115, -0.0105115, -0.0105115", \
            "-0.0371383, -0.0371383, -0.0371383, -0.0371383, -0.0371383", \
            "-0.130162, -0.130162, -0.130162, -0.130162, -0.130162", \
            "-0.395918, -0.395918, -0.395918, -0.395918, -0.395918");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0118023, 0.0118023, 0.0118023, 0.0118023, 0.0118023", \
            "0.0281038, 0.0281038, 0.0281038, 0.0281038, 0.0281038", \
            "0.0786739, 0.0786739, 0.0786739, 0.0786739, 0.0786739", \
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
          values ("0.00753659, 0.00753659, 0.00753659, 0.00753659, 0.00753659", \
            "0.0101521, 0.0101521, 0.0101521, 0.0101521, 0.0101521", \
            "0.0072557, 0.0072557, 0.0072557, 0.0072557, 0.0072557", \
            "-0.111675, -0.111675, -0.111675, -0.111675, -0.111675", \
            "-0.47864, -0.47864, -0.47864, -0.47864, -0.47864");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.000167675, 0.000167675, 0.000167675, 0.000167675, 0.000167675", \
            "0.0298467, 0.0298467, 0.0298467, 0.0298467, 0.0298467", \
            "0.0529345, 0.0529345, 0.0529345, 0.0529345, 0.0529345", \
            "0.279448, 0.279448, 0.279448, 0.279448, 0.279448", \
            "0.594804, 0.594804, 0.594804, 0.594804, 0.594804");
        }
      }
    }
  }
  cell ("xl_inv_1") {
    area : 5.6304;
    cell_leakage_power : 0.00469638;
    leakage_power () {
      when : "!A";
      value : 0.00344495;
    }
    leakage_power () {
      when : "A";
      value : 0.00594781;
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
      capacitance : 0.00241971;
      rise_capacitance : 0.00242153;
      fall_capacitance : 0.00241788;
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
          values ("0.0241846, 0.036172, 0.0813922, 0.25852, 0.96511", \
            "0.032941, 0.0446387, 0.0901439, 0.267892, 0.97477", \
            "0.0572467, 0.0719464, 0.117033, 0.295063, 1.00247", \
            "0.110532, 0.139512, 0.211148, 0.392429, 1.10008", \
            "0.210123, 0.262099, 0.395047, 0.66939, 1.38055");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0328661, 0.0590942, 0.163996, 0.583536, 2.26166", \
            "0.0331541, 0.059157, 0.164009, 0.583542, 2.26166", \
            "0.0529016, 0.0703817, 0.164214, 0.583563, 2.26167", \
            "0.106269, 0.136593, 0.215765, 0.584404, 2.26167", \
            "0.203647, 0.262441, 0.403035, 0.71657, 2.26167");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0132067, 0.0183247, 0.0378572, 0.115032, 0.423329", \
            "0.019951, 0.0259306, 0.0456321, 0.122935, 0.431275", \
            "0.0289217, 0.0399909, 0.0679157, 0.14568, 0.454051", \
            "0.0356908, 0.0573657, 0.111517, 0.225284, 0.534313", \
            "0.0139267, 0.0536474, 0.15352, 0.361238, 0.765821");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0131763, 0.0237079, 0.0659253, 0.23488, 0.910736", \
            "0.0183354, 0.0262143, 0.0660008, 0.234898, 0.910741", \
            "0.0362375, 0.0474976, 0.0792238, 0.235022, 0.910775", \
            "0.0779983, 0.0993704, 0.153112, 0.280674, 0.910774", \
            "0.164206, 0.203521, 0.299945, 0.504119, 1.00829");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00675167, 0.00696398, 0.00719702, 0.00730571, 0.00726535", \
            "0.0064444, 0.00660861, 0.00693316, 0.00719993, 0.00723953", \
            "0.00633892, 0.00639589, 0.00661473, 0.00697981, 0.00717639", \
            "0.0065311, 0.0065072, 0.00651282, 0.00669833, 0.00703687", \
            "0.00752644, 0.00735127, 0.00706043, 0.00680523, 0.0068625");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.000607596, -0.000476821, -0.000369698, -0.000329567, -0.000318497", \
            "-0.000952233, -0.000746693, -0.000492899, -0.000366194, -0.00032765", \
            "-0.00121848, -0.00105929, -0.000736233, -0.00045993, -0.000354664", \
            "-0.00116734, -0.00115702, -0.00101479, -0.00067179, -0.000430393", \
            "-0.000210409, -0.000414891, -0.000694714, -0.000749177, -0.000526693");
        }
      }
    }
  }
  cell ("xl_inv_4") {
    area : 9.3840;
    cell_leakage_power : 0.0187818;
    leakage_power () {
      when : "!A";
      value : 0.0137766;
    }
    leakage_power () {
      when : "A";
      value : 0.023787;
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
      capacitance : 0.00926218;
      rise_capacitance : 0.00926172;
      fall_capacitance : 0.00926265;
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
          values ("0.0174262, 0.0206951, 0.0329099, 0.0782791, 0.255433", \
            "0.0267125, 0.0296751, 0.0414192, 0.0870153, 0.264804", \
            "0.0466521, 0.052109, 0.0683181, 0.11393, 0.291971", \
            "0.0896266, 0.100386, 0.132471, 0.207246, 0.389353", \
            "0.17436, 0.192597, 0.249292, 0.387842, 0.665847");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0192011, 0.0257611, 0.0519994, 0.156904, 0.576445", \
            "0.0214946, 0.0269073, 0.0520664, 0.156924, 0.576449", \
            "0.0412956, 0.0473421, 0.06522, 0.157298, 0.576475", \
            "0.0837199, 0.0955446, 0.129274, 0.211093, 0.577454", \
            "0.161921, 0.183312, 0.248355, 0.395685, 0.711466");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0102799, 0.0116888, 0.0169018, 0.0364775, 0.113657", \
            "0.0155659, 0.0177958, 0.0244502, 0.0442461, 0.121559", \
            "0.0208892, 0.0249658, 0.0372557, 0.0663261, 0.144305", \
            "0.0199982, 0.0280262, 0.0519645, 0.108506, 0.223762", \
            "-0.014593, -4.58022e-05, 0.0437702, 0.148004, 0.358512");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.00767179, 0.0102828, 0.0208272, 0.0630518, 0.23201", \
            "0.013826, 0.0162468, 0.0239991, 0.0631256, 0.232026", \
            "0.0284887, 0.0326711, 0.0446497, 0.077001, 0.23215", \
            "0.0625393, 0.0706833, 0.094383, 0.150191, 0.2786", \
            "0.136078, 0.150881, 0.194351, 0.294942, 0.501536");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0229966, 0.0234661, 0.0245395, 0.0256159, 0.026085", \
            "0.0221773, 0.0224163, 0.0231441, 0.0245424, 0.0256575", \
            "0.0221147, 0.0221842, 0.0223688, 0.0232832, 0.0247739", \
            "0.0231389, 0.023065, 0.022928, 0.0229237, 0.0236571", \
            "0.0276603, 0.0272957, 0.0264458, 0.0251747, 0.0241071");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("-0.00542806, -0.00503475, -0.00430012, -0.00377737, -0.00360267", \
            "-0.00677994, -0.00641015, -0.00545089, -0.00428681, -0.00375009", \
            "-0.00752936, -0.00734814, -0.00669521, -0.00527535, -0.00412427", \
            "-0.00684869, -0.00690465, -0.00691563, -0.00636724, -0.0049723", \
            "-0.00233126, -0.0027393, -0.00373492, -0.0050026, -0.00526751");
        }
      }
    }
  }
  cell ("xl_latq_1") {
    area : 16.8912;
    cell_leakage_power : 0.0260988;
    leakage_power () {
      when : "!D&G&!Q";
      value : 0.0290779;
    }
    leakage_power () {
      when : "D&G&Q";
      value : 0.0264832;
    }
    leakage_power () {
      when : "!D&!G&!Q";
      value : 0.0265509;
    }
    leakage_power () {
      when : "!D&!G&Q";
      value : 0.0239571;
    }
    leakage_power () {
      when : "D&!G&!Q";
      value : 0.0265675;
    }
    leakage_power () {
      when : "D&!G&Q";
      value : 0.0239562;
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
      capacitance : 0.00181984;
      rise_capacitance : 0.00182848;
      fall_capacitance : 0.0018112;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.0028372, -0.00286309, -0.00288137, -0.00288931, -0.00289441");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.00298291, 0.0029822, 0.00298731, 0.00299134, 0.00299507");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.103125, 0.127031, 0.267852", \
            "0.124064, 0.148907, 0.276738", \
            "0.290178, 0.307952, 0.397502");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("0.193652, 0.225214, 0.497284", \
            "0.159377, 0.19172, 0.463788", \
            "0.0240255, 0.0575217, 0.308402");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.0814453, -0.106445, -0.231543", \
            "-0.107833, -0.131739, -0.243848", \
            "-0.260958, -0.278732, -0.360081");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.015, 0.15, 1.5");
          index_2 ("0.015, 0.15, 1.5");
          values ("-0.143848, -0.176192, -0.436642", \
            "-0.114084, -0.146115, -0.406564", \
            "0.0130645, -0.0217989, -0.252853");
        }
      }
    }
    pin ("G") {
      direction : "input";
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00349543;
      rise_capacitance : 0.00349578;
      fall_capacitance : 0.00349509;
      max_transition : 1.5;
      internal_power () {
        rise_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("-0.000372192, -0.000581598, -0.000816843, -0.000903881, -0.000384236");
        }
        fall_power ("hidden_5") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          values ("0.0110977, 0.0108161, 0.0106295, 0.0106756, 0.0112061");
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
          values ("0.118002, 0.134221, 0.186752, 0.36869, 1.07627", \
            "0.124711, 0.14093, 0.193451, 0.375393, 1.08297", \
            "0.142449, 0.158669, 0.211088, 0.392976, 1.1006", \
            "0.196503, 0.213347, 0.266453, 0.44839, 1.15628", \
            "0.281054, 0.300948, 0.358423, 0.542242, 1.25055");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0541609, 0.0805052, 0.182611, 0.590682, 2.26596", \
            "0.0543288, 0.0805725, 0.182638, 0.590685, 2.26596", \
            "0.0552282, 0.081174, 0.182811, 0.590719, 2.26597", \
            "0.0588865, 0.0846232, 0.184776, 0.590885, 2.26598", \
            "0.074649, 0.100241, 0.196209, 0.594135, 2.26644");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.219529, 0.237237, 0.284668, 0.394793, 0.714914", \
            "0.228274, 0.245973, 0.293382, 0.403504, 0.723657", \
            "0.251269, 0.268948, 0.316306, 0.426438, 0.746688", \
            "0.328788, 0.346409, 0.393604, 0.503625, 0.823892", \
            "0.518151, 0.538392, 0.590978, 0.70674, 1.02894");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0677924, 0.0869454, 0.142577, 0.293612, 0.92877", \
            "0.0678472, 0.0870023, 0.142623, 0.293644, 0.928771", \
            "0.0682661, 0.0873331, 0.142908, 0.293854, 0.928791", \
            "0.0681992, 0.0873952, 0.142979, 0.293895, 0.928784", \
            "0.083198, 0.103655, 0.159841, 0.304785, 0.930872");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0156674, 0.0157716, 0.0160537, 0.0164432, 0.016586", \
            "0.0155895, 0.0156928, 0.0159724, 0.0163637, 0.016516", \
            "0.0155162, 0.015616, 0.0158775, 0.0162599, 0.0164497", \
            "0.0153516, 0.0154253, 0.0156206, 0.0159711, 0.0162601", \
            "0.0154082, 0.0154353, 0.0155497, 0.0158253, 0.0161694");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0236045, 0.0237561, 0.0241082, 0.0245236, 0.0247788", \
            "0.0236401, 0.023737, 0.0240377, 0.0244443, 0.0246973", \
            "0.0236307, 0.0236933, 0.0239545, 0.0243454, 0.0245924", \
            "0.0235588, 0.0236071, 0.023826, 0.0241977, 0.0244486", \
            "0.0236943, 0.0236824, 0.0237922, 0.024109, 0.0243958");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.105353, 0.121594, 0.174149, 0.356028, 1.06323", \
            "0.111863, 0.128116, 0.180704, 0.362715, 1.07013", \
            "0.132035, 0.148266, 0.200653, 0.382644, 1.09026", \
            "0.192268, 0.209432, 0.262933, 0.444953, 1.15293", \
            "0.268666, 0.290848, 0.350389, 0.534946, 1.24376");
        }
        rise_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0541767, 0.0805099, 0.182505, 0.590751, 2.26596", \
            "0.0543067, 0.0806033, 0.182521, 0.590755, 2.26596", \
            "0.0551732, 0.081126, 0.182733, 0.590793, 2.26597", \
            "0.0619555, 0.0870934, 0.18605, 0.590962, 2.26596", \
            "0.0878229, 0.112177, 0.202231, 0.596561, 2.26689");
        }
        cell_fall ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.232325, 0.25003, 0.297173, 0.40672, 0.726406", \
            "0.238965, 0.256673, 0.303835, 0.413422, 0.733209", \
            "0.25598, 0.27369, 0.320858, 0.430489, 0.750272", \
            "0.287287, 0.304949, 0.352093, 0.46168, 0.781441", \
            "0.316269, 0.33366, 0.380379, 0.489754, 0.809722");
        }
        fall_transition ("delay_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.0679856, 0.0871652, 0.142341, 0.293531, 0.928744", \
            "0.0680521, 0.0872162, 0.142392, 0.293567, 0.928749", \
            "0.068442, 0.0875243, 0.142657, 0.293781, 0.928776", \
            "0.067955, 0.0871644, 0.142412, 0.293692, 0.928769", \
            "0.0664069, 0.0856942, 0.141485, 0.293432, 0.929687");
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.016422, 0.0165278, 0.0168263, 0.0171971, 0.0173513", \
            "0.0161011, 0.0162086, 0.016511, 0.0168985, 0.0170758", \
            "0.015612, 0.0157128, 0.0159774, 0.0163644, 0.0165881", \
            "0.0151414, 0.0151945, 0.0153597, 0.0157099, 0.0160376", \
            "0.0159698, 0.0159736, 0.0160429, 0.0162889, 0.0166486");
        }
        fall_power ("energy_5x5_128ff") {
          index_1 ("0.015, 0.05, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.032, 0.128");
          values ("0.021151, 0.02121, 0.0214578, 0.0218208, 0.0220308", \
            "0.0209049, 0.0209639, 0.0212125, 0.0215763, 0.0217928", \
            "0.0204786, 0.020536, 0.0207844, 0.0211477, 0.0213596", \
            "0.0200975, 0.0201612, 0.0204194, 0.0207796, 0.0209749", \
            "0.0203669, 0.0204359, 0.0206906, 0.0210415, 0.0212293");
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
