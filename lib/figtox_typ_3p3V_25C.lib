library (figtox_typ_3p3V_25C) {
  delay_model : table_lookup;
  comment : "ngspice, kit sections mos_tt res_typ cap_typ hbt_typ dio_tt";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions (typ_3p3V_25C) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : typ_3p3V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.046, 0.106, 0.245, 0.565, 1.3, 3");
    index_2 ("1, 2.59, 6.69, 17.3, 44.8, 116, 300");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.046, 0.106, 0.245, 0.565, 1.3, 3");
    index_2 ("1, 2.59, 6.69, 17.3, 44.8, 116, 300");
  }
  cell (figtox_inv_1) {
    area : 8.4672;
    cell_leakage_power : 0.636801;
    leakage_power () {
      when : "!A";
      value : 0.393148;
    }
    leakage_power () {
      when : "A";
      value : 0.880454;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.59908;
      rise_capacitance : 5.59908;
      fall_capacitance : 5.59849;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 300;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0235767, 0.0298929, 0.0455414, 0.0842398, 0.182168, 0.433854, 1.08357", \
            "0.0312491, 0.0385427, 0.0534076, 0.091833, 0.18991, 0.441964, 1.09187", \
            "0.0429147, 0.052483, 0.0724067, 0.111721, 0.208991, 0.460798, 1.11076", \
            "0.0634141, 0.0766422, 0.103466, 0.155679, 0.256642, 0.506351, 1.15505", \
            "0.0991455, 0.118077, 0.156072, 0.227454, 0.360516, 0.617329, 1.26125", \
            "0.164065, 0.191247, 0.245888, 0.347642, 0.530153, 0.863801, 1.51648", \
            "0.28972, 0.328484, 0.407036, 0.553793, 0.814622, 1.27182, 2.10283" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0158982, 0.0239867, 0.0447128, 0.0983141, 0.237285, 0.597004, 1.52674", \
            "0.0215478, 0.0274635, 0.0453948, 0.0983247, 0.237291, 0.597029, 1.52705", \
            "0.0315843, 0.039703, 0.0565621, 0.101763, 0.237224, 0.597002, 1.52697", \
            "0.0494215, 0.0597676, 0.0817194, 0.127667, 0.245422, 0.596985, 1.52641", \
            "0.0821353, 0.0971533, 0.126957, 0.184727, 0.302926, 0.612384, 1.52633", \
            "0.141697, 0.164142, 0.208451, 0.2888, 0.436701, 0.737601, 1.55231", \
            "0.256065, 0.28896, 0.35542, 0.475874, 0.681871, 1.0551, 1.82201" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0222708, 0.0279794, 0.0420396, 0.0768244, 0.165091, 0.392363, 0.979252", \
            "0.0271906, 0.0341681, 0.0482624, 0.0828518, 0.171212, 0.398623, 0.985488", \
            "0.0316665, 0.0412145, 0.060906, 0.0986478, 0.186288, 0.413317, 0.999966", \
            "0.0352734, 0.0484355, 0.0753566, 0.12731, 0.224212, 0.449317, 1.03462", \
            "0.0326668, 0.0512185, 0.0889231, 0.160645, 0.29311, 0.53761, 1.11813", \
            "0.0106912, 0.0368693, 0.0902213, 0.191158, 0.374582, 0.706267, 1.32109", \
            "-0.0625146, -0.0258176, 0.0494506, 0.192535, 0.451455, 0.911372, 1.73598" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0125111, 0.0193193, 0.0366593, 0.0815351, 0.197805, 0.498894, 1.27725", \
            "0.0188711, 0.0236101, 0.0380308, 0.0815299, 0.197832, 0.498895, 1.27699", \
            "0.0292075, 0.0365022, 0.0518332, 0.0872858, 0.197842, 0.49898, 1.27735", \
            "0.0487014, 0.0588202, 0.0791048, 0.119358, 0.212066, 0.498915, 1.27734", \
            "0.084626, 0.0998163, 0.129128, 0.182764, 0.285334, 0.52842, 1.27736", \
            "0.151205, 0.174538, 0.219257, 0.29776, 0.434418, 0.69276, 1.332", \
            "0.280357, 0.315766, 0.384646, 0.505417, 0.70629, 1.04792, 1.69495" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "44.221, 45.2473, 47.0427, 48.9984, 50.3499, 51.0893, 51.4438", \
            "45.7764, 45.869, 46.5042, 48.0011, 49.6172, 50.6908, 51.3245", \
            "53.0315, 52.1342, 50.871, 49.9363, 50.0603, 50.7739, 51.3096", \
            "72.8016, 70.8598, 67.3461, 62.3545, 57.3388, 54.1459, 52.6471", \
            "121.159, 118.158, 112.074, 101.715, 87.5227, 72.9507, 62.3847", \
            "234.935, 230.879, 222.175, 205.391, 178.171, 142.289, 105.899", \
            "500.777, 495.621, 484.224, 460.795, 417.292, 349.261, 262.288" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-14.3456, -13.3687, -11.7998, -10.2316, -9.24546, -8.77929, -8.58499", \
            "-13.0456, -12.7988, -12.0447, -10.7768, -9.62984, -8.96722, -8.66436", \
            "-6.14991, -6.9148, -7.9249, -8.60288, -8.69359, -8.58646, -8.51227", \
            "13.4868, 11.6678, 8.29342, 3.55218, -1.11388, -4.54036, -6.61199", \
            "61.8663, 59.0472, 53.2078, 42.9121, 28.8717, 14.7572, 3.92556", \
            "175.78, 171.991, 163.734, 147.446, 119.991, 83.9493, 48.3669", \
            "441.837, 437.077, 426.4, 404.059, 361.538, 292.446, 204.856" \
          );
        }
      }
    }
  }
  cell (figtox_nand2_1) {
    area : 14.112;
    cell_leakage_power : 0.629812;
    leakage_power () {
      when : "!A & !B";
      value : 0.0697183;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.393164;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.297273;
    }
    leakage_power () {
      when : "A & B";
      value : 1.75909;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.58262;
      rise_capacitance : 5.58262;
      fall_capacitance : 5.5824;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.14342;
      rise_capacitance : 5.14342;
      fall_capacitance : 5.12735;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 300;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0260019, 0.0324833, 0.0482964, 0.0870314, 0.184865, 0.436582, 1.08627", \
            "0.0337059, 0.0405804, 0.0559135, 0.09465, 0.192766, 0.444668, 1.09455", \
            "0.0439503, 0.0537284, 0.0740251, 0.113779, 0.211611, 0.463579, 1.11341", \
            "0.0597027, 0.0734236, 0.101437, 0.155348, 0.257652, 0.508473, 1.15786", \
            "0.0829054, 0.102655, 0.14272, 0.218097, 0.355994, 0.616142, 1.26208", \
            "0.116631, 0.145177, 0.203049, 0.311407, 0.504976, 0.850495, 1.51055", \
            "0.166207, 0.207302, 0.291059, 0.448109, 0.727145, 1.21238, 2.07093" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0172298, 0.0252588, 0.0459742, 0.0995517, 0.238579, 0.5985, 1.52808", \
            "0.0215697, 0.0277615, 0.0461939, 0.0995577, 0.238572, 0.598502, 1.52842", \
            "0.0330567, 0.0408827, 0.0571136, 0.102498, 0.238546, 0.598485, 1.52827", \
            "0.0533175, 0.0636731, 0.0851849, 0.129686, 0.246554, 0.59843, 1.52789", \
            "0.0902122, 0.105836, 0.136436, 0.193605, 0.308206, 0.614511, 1.52822", \
            "0.15625, 0.180546, 0.227666, 0.311166, 0.457806, 0.749339, 1.5551", \
            "0.279276, 0.316452, 0.390057, 0.519698, 0.734594, 1.10357, 1.84721" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0320087, 0.0408496, 0.0625693, 0.116215, 0.252269, 0.602461, 1.5065", \
            "0.0379136, 0.0461864, 0.0672767, 0.120818, 0.257142, 0.607584, 1.51175", \
            "0.0458956, 0.0573175, 0.0818336, 0.134452, 0.269904, 0.620082, 1.52419", \
            "0.0582447, 0.0732434, 0.104895, 0.169111, 0.303959, 0.651465, 1.55411", \
            "0.0750816, 0.0958365, 0.138821, 0.222875, 0.386725, 0.73187, 1.62784", \
            "0.095011, 0.124264, 0.184497, 0.300132, 0.51565, 0.927945, 1.81293", \
            "0.113899, 0.155132, 0.240271, 0.403172, 0.700965, 1.24326, 2.2751" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0242376, 0.0349477, 0.0625322, 0.133862, 0.31866, 0.79697, 2.03372", \
            "0.0273942, 0.0365465, 0.0625261, 0.133848, 0.318651, 0.797171, 2.03368", \
            "0.0384174, 0.0493098, 0.0713075, 0.135292, 0.31868, 0.797182, 2.03369", \
            "0.0572558, 0.0699665, 0.0977351, 0.158085, 0.322848, 0.79721, 2.03342", \
            "0.0943747, 0.111793, 0.147258, 0.218689, 0.373966, 0.804702, 2.03366", \
            "0.16279, 0.188639, 0.23974, 0.334405, 0.516051, 0.914771, 2.04401", \
            "0.292206, 0.331246, 0.408286, 0.547215, 0.790026, 1.24869, 2.2755" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "47.2929, 48.627, 50.7286, 52.7519, 53.9967, 54.6412, 54.9506", \
            "47.7915, 48.3764, 49.7451, 51.7614, 53.4473, 54.4796, 54.9821", \
            "52.9689, 52.4816, 52.0896, 52.4371, 53.4674, 54.4126, 54.9605", \
            "69.4669, 67.7725, 64.8164, 61.141, 58.2065, 56.6602, 56.1844", \
            "111.333, 108.537, 102.8, 93.172, 81.1209, 70.2609, 63.0346", \
            "210.661, 206.861, 198.555, 182.274, 156.114, 124.281, 95.5935", \
            "443.249, 438.442, 427.649, 405.022, 362.288, 296.188, 218.406" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-12.3997, -11.344, -9.67992, -8.03898, -7.0146, -6.53144, -6.33037", \
            "-11.8574, -11.4584, -10.4682, -8.92524, -7.56579, -6.79007, -6.4379", \
            "-6.2571, -6.80064, -7.45453, -7.65638, -7.23231, -6.72736, -6.42846", \
            "10.5665, 9.03438, 6.19525, 2.2362, -1.46494, -3.88648, -5.17523", \
            "52.6146, 50.1386, 44.9991, 35.9515, 23.6433, 11.5815, 2.8443", \
            "152.083, 148.695, 141.291, 126.689, 102.177, 70.0473, 39.0157", \
            "384.829, 380.516, 370.829, 350.572, 312.181, 250.088, 171.515" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0324051, 0.0385578, 0.0537566, 0.0918577, 0.18931, 0.4408, 1.09024", \
            "0.0407123, 0.0466698, 0.061733, 0.099802, 0.197311, 0.448857, 1.09835", \
            "0.0559736, 0.0639567, 0.0816793, 0.119627, 0.216646, 0.467904, 1.11727", \
            "0.0805127, 0.091296, 0.115048, 0.164324, 0.263665, 0.513395, 1.16181", \
            "0.121506, 0.136582, 0.16951, 0.236248, 0.366377, 0.622367, 1.2669", \
            "0.192495, 0.213844, 0.260402, 0.353912, 0.530948, 0.863203, 1.51714", \
            "0.323539, 0.353799, 0.419957, 0.552828, 0.80189, 1.25406, 2.08845" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0269414, 0.0350127, 0.0557344, 0.109307, 0.248156, 0.607621, 1.53667", \
            "0.0295537, 0.036567, 0.055843, 0.109302, 0.248156, 0.607631, 1.53659", \
            "0.0425176, 0.0495287, 0.0651874, 0.111891, 0.24815, 0.607629, 1.53665", \
            "0.0653508, 0.0743599, 0.0943105, 0.137243, 0.255713, 0.60763, 1.53665", \
            "0.10748, 0.12058, 0.147713, 0.201977, 0.314912, 0.623238, 1.53661", \
            "0.184011, 0.204453, 0.245825, 0.322145, 0.46349, 0.754228, 1.56339", \
            "0.328379, 0.360604, 0.425492, 0.543448, 0.743683, 1.10272, 1.84771" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0375562, 0.0463855, 0.0679707, 0.121404, 0.257262, 0.60737, 1.51123", \
            "0.0401693, 0.0488558, 0.0702113, 0.123891, 0.260223, 0.610642, 1.51475", \
            "0.0440853, 0.0545451, 0.0779039, 0.131279, 0.267098, 0.617428, 1.52148", \
            "0.0496509, 0.0628929, 0.0914376, 0.151605, 0.287228, 0.635216, 1.53807", \
            "0.0529205, 0.0708276, 0.108834, 0.184744, 0.33794, 0.684282, 1.58064", \
            "0.0422186, 0.0670345, 0.119769, 0.223236, 0.419024, 0.80653, 1.69469", \
            "-0.0102698, 0.0242524, 0.0981885, 0.243377, 0.512463, 1.00714, 1.98555" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0243313, 0.0349767, 0.0625317, 0.133848, 0.318655, 0.797172, 2.03365", \
            "0.0268171, 0.0363763, 0.062676, 0.133847, 0.318683, 0.796978, 2.03374", \
            "0.0381508, 0.0469316, 0.0695353, 0.135438, 0.318603, 0.797179, 2.0336", \
            "0.0613359, 0.0707586, 0.0938891, 0.153065, 0.322726, 0.797129, 2.0335", \
            "0.104404, 0.116974, 0.145253, 0.207739, 0.362058, 0.80488, 2.03341", \
            "0.182032, 0.200399, 0.240605, 0.321598, 0.486566, 0.888123, 2.04606", \
            "0.326947, 0.354145, 0.413968, 0.5318, 0.748564, 1.17412, 2.2187" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "64.5278, 64.8706, 65.3765, 65.847, 66.1744, 66.2511, 66.0704", \
            "64.7073, 64.7945, 65.0528, 65.4625, 65.8656, 66.0271, 65.8578", \
            "69.8292, 69.193, 68.2316, 67.2696, 66.6985, 66.3538, 65.9672", \
            "87.0803, 85.4488, 82.2936, 77.6543, 72.9852, 69.5546, 67.3917", \
            "131.992, 129.387, 123.716, 113.294, 99.0809, 85.3152, 75.3957", \
            "239.594, 236.099, 228.094, 211.482, 182.657, 145.476, 111.213", \
            "492.522, 488.164, 477.936, 455.455, 410.986, 336.985, 246.369" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-11.7393, -10.6906, -9.15508, -7.75524, -6.9196, -6.53161, -6.37049", \
            "-12.4941, -11.8819, -10.6349, -8.94435, -7.57355, -6.82363, -6.49002", \
            "-7.96509, -8.26875, -8.50162, -8.22602, -7.49264, -6.86055, -6.51817", \
            "9.34337, 7.85373, 5.16961, 1.58895, -1.68587, -3.9087, -5.17973", \
            "54.7642, 52.1818, 46.8023, 37.4264, 24.9842, 12.8239, 3.7349", \
            "162.927, 159.358, 151.485, 135.887, 109.852, 76.2615, 43.7528", \
            "416.437, 411.898, 401.569, 379.795, 338.408, 271.898, 188.798" \
          );
        }
      }
    }
  }
  cell (figtox_nor2_1) {
    area : 14.112;
    cell_leakage_power : 0.668501;
    leakage_power () {
      when : "!A & !B";
      value : 0.771931;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.880455;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.48586;
    }
    leakage_power () {
      when : "A & B";
      value : 0.535757;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.11557;
      rise_capacitance : 5.106;
      fall_capacitance : 5.11557;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.61196;
      rise_capacitance : 5.61196;
      fall_capacitance : 5.61157;
    }
    pin (Y) {
      direction : output;
      function : "!(A|B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 300;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0503671, 0.0625363, 0.0924087, 0.166589, 0.355164, 0.840867, 2.09464", \
            "0.0539546, 0.0657663, 0.0954275, 0.170062, 0.359473, 0.845708, 2.09991", \
            "0.0618495, 0.0749212, 0.105052, 0.17823, 0.367262, 0.853794, 2.10843", \
            "0.0827444, 0.0975319, 0.130527, 0.206393, 0.390722, 0.874234, 2.12719", \
            "0.125188, 0.144776, 0.186392, 0.271869, 0.462071, 0.933783, 2.17762", \
            "0.204204, 0.231354, 0.288565, 0.401002, 0.620413, 1.10226, 2.31806", \
            "0.357879, 0.395827, 0.476196, 0.632816, 0.924355, 1.48045, 2.70741" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0383307, 0.053601, 0.0930349, 0.194976, 0.458942, 1.14208, 2.90791", \
            "0.039404, 0.0539452, 0.0930763, 0.194967, 0.458937, 1.14212, 2.90788", \
            "0.050022, 0.0621991, 0.0973288, 0.195041, 0.458936, 1.14219, 2.90719", \
            "0.0707202, 0.0831412, 0.116944, 0.206086, 0.45956, 1.14207, 2.9079", \
            "0.114727, 0.12844, 0.162193, 0.248798, 0.482294, 1.14283, 2.90719", \
            "0.196633, 0.214632, 0.257398, 0.351569, 0.577176, 1.18801, 2.90743", \
            "0.356318, 0.378742, 0.435923, 0.561107, 0.813875, 1.39992, 2.99553" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0316759, 0.0374999, 0.051656, 0.0865614, 0.174982, 0.402334, 0.988957", \
            "0.0384424, 0.0438682, 0.0578191, 0.0926586, 0.181057, 0.408403, 0.995023", \
            "0.0475546, 0.0555023, 0.0727482, 0.10824, 0.196107, 0.423096, 1.00953", \
            "0.0552558, 0.0662716, 0.090379, 0.13924, 0.233344, 0.458684, 1.04402", \
            "0.0555469, 0.070755, 0.104248, 0.172398, 0.30238, 0.545102, 1.12625", \
            "0.0332566, 0.0541978, 0.100442, 0.195044, 0.376149, 0.708522, 1.32454", \
            "-0.0489349, -0.0201163, 0.0436921, 0.174539, 0.426154, 0.889083, 1.72281" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0235862, 0.0305288, 0.0480069, 0.0928887, 0.209144, 0.510074, 1.2877", \
            "0.0264773, 0.0322666, 0.0482822, 0.0928742, 0.209146, 0.510074, 1.2876", \
            "0.041, 0.0469687, 0.0600963, 0.0971553, 0.209136, 0.510022, 1.2875", \
            "0.0677974, 0.0759395, 0.0932915, 0.129757, 0.222233, 0.510061, 1.28748", \
            "0.11902, 0.131328, 0.156127, 0.203505, 0.298902, 0.539207, 1.28751", \
            "0.217385, 0.237254, 0.276315, 0.345894, 0.468841, 0.712383, 1.344", \
            "0.413254, 0.445468, 0.508865, 0.620143, 0.80168, 1.11157, 1.72716" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "63.7276, 64.698, 66.1462, 67.5824, 68.4771, 68.7989, 68.6477", \
            "62.287, 62.9227, 64.1896, 66.0105, 67.589, 68.396, 68.4993", \
            "65.2649, 65.0532, 64.9819, 65.539, 66.7914, 67.8771, 68.1616", \
            "81.8028, 80.312, 77.709, 74.2816, 71.3451, 69.7644, 68.9745", \
            "127.297, 124.612, 119.169, 109.964, 97.6302, 85.5004, 76.7289", \
            "236.242, 232.471, 224.229, 208.35, 182.891, 149.464, 116.118", \
            "491.887, 487.075, 476.166, 453.354, 411.211, 346.386, 263.421" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-3.41222, -3.26794, -3.05625, -2.85466, -2.65954, -2.53716, -2.45914", \
            "-3.46748, -3.44294, -3.36497, -3.24016, -3.06649, -2.94472, -2.86489", \
            "0.670965, 0.192511, -0.575625, -1.46879, -2.1699, -2.62215, -2.84021", \
            "16.4998, 15.0479, 12.2902, 8.27291, 4.07717, 0.753161, -1.29138", \
            "60.3358, 57.6891, 52.0574, 42.1594, 29.1297, 16.468, 7.0914", \
            "167.956, 164.18, 155.565, 138.164, 109.718, 74.742, 42.8493", \
            "422.743, 417.962, 406.666, 381.89, 334.252, 260.3, 174.31" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0397624, 0.0521144, 0.0825014, 0.157343, 0.346416, 0.832357, 2.08634", \
            "0.0468925, 0.0582616, 0.0875574, 0.162206, 0.3519, 0.838367, 2.09273", \
            "0.0635414, 0.0771229, 0.106145, 0.178395, 0.366862, 0.853345, 2.10787", \
            "0.0957083, 0.112254, 0.148358, 0.224665, 0.408201, 0.8913, 2.14429", \
            "0.15884, 0.181333, 0.228105, 0.322586, 0.517189, 0.989679, 2.23424", \
            "0.283522, 0.315347, 0.380619, 0.506038, 0.747931, 1.24099, 2.4617", \
            "0.541227, 0.586567, 0.679579, 0.856191, 1.1791, 1.79043, 3.04058" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.038171, 0.0535498, 0.0930355, 0.194973, 0.458934, 1.14225, 2.90774", \
            "0.0396192, 0.0535123, 0.0930079, 0.194951, 0.458944, 1.14208, 2.90709", \
            "0.0511353, 0.0629597, 0.0971168, 0.194924, 0.458933, 1.14201, 2.90708", \
            "0.0647968, 0.0811747, 0.119656, 0.20669, 0.458937, 1.14223, 2.90751", \
            "0.0979604, 0.116735, 0.158434, 0.255829, 0.484787, 1.14222, 2.90789", \
            "0.160728, 0.186861, 0.240842, 0.349566, 0.594884, 1.19327, 2.9079", \
            "0.278651, 0.316196, 0.393814, 0.540431, 0.819646, 1.44135, 3.00364" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0250395, 0.0307909, 0.0448819, 0.0796597, 0.167883, 0.39507, 0.981657", \
            "0.0306062, 0.0373096, 0.0511444, 0.0858503, 0.174192, 0.401488, 0.988127", \
            "0.0337703, 0.0434614, 0.0633839, 0.10112, 0.189084, 0.416243, 1.00278", \
            "0.0306281, 0.0445624, 0.0731847, 0.127405, 0.225612, 0.451489, 1.03722", \
            "0.00935361, 0.0293419, 0.0704244, 0.148333, 0.287991, 0.536662, 1.11899", \
            "-0.0589943, -0.0304437, 0.0282542, 0.139832, 0.340556, 0.690382, 1.31505", \
            "-0.244641, -0.203991, -0.120287, 0.039108, 0.327084, 0.830743, 1.69752" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0138468, 0.0205558, 0.0378541, 0.0826851, 0.198928, 0.500023, 1.27802", \
            "0.0186753, 0.0235419, 0.0385685, 0.0826811, 0.198964, 0.500016, 1.278", \
            "0.0296718, 0.0368134, 0.0518881, 0.0876635, 0.198968, 0.499966, 1.27801", \
            "0.0509403, 0.0610498, 0.0812323, 0.120814, 0.212887, 0.499966, 1.278", \
            "0.0911412, 0.106836, 0.136795, 0.190237, 0.290543, 0.530076, 1.27792", \
            "0.165384, 0.190323, 0.237749, 0.318858, 0.454658, 0.706159, 1.33521", \
            "0.306508, 0.345875, 0.421648, 0.551404, 0.758792, 1.09697, 1.72604" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "47.157, 48.28, 50.151, 52.1326, 53.415, 53.9392, 53.8378", \
            "47.5569, 47.8871, 48.8686, 50.6933, 52.4971, 53.4854, 53.5932", \
            "52.8064, 52.2669, 51.5641, 51.3584, 52.1563, 53.1139, 53.3968", \
            "67.9625, 66.562, 64.0295, 60.3494, 56.8865, 55.0111, 54.138", \
            "105.886, 103.429, 98.6639, 90.7592, 79.6613, 68.4611, 60.589", \
            "196.243, 192.665, 185.146, 171.484, 150.222, 121.466, 92.6101", \
            "408.399, 403.68, 393.329, 372.643, 336.808, 283.146, 212.836" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-10.9488, -9.88357, -8.24087, -6.69352, -5.78846, -5.3821, -5.21675", \
            "-10.1574, -9.57603, -8.42474, -6.93693, -5.78057, -5.1623, -4.88952", \
            "-5.92601, -6.10112, -6.11247, -5.71309, -5.15193, -4.78615, -4.62033", \
            "8.27935, 7.037, 4.90276, 2.27231, -0.121128, -1.98866, -3.23277", \
            "45.9198, 43.5702, 38.7877, 30.8621, 21.0278, 11.5987, 4.27273", \
            "136.452, 133.113, 125.774, 111.509, 88.9342, 61.7891, 36.2751", \
            "349.079, 344.838, 335.179, 314.766, 276.566, 218.528, 150.98" \
          );
        }
      }
    }
  }
  cell (figtox_xor2_1) {
    area : 28.224;
    cell_leakage_power : 1.59385;
    leakage_power () {
      when : "!A & !B";
      value : 1.26612;
    }
    leakage_power () {
      when : "!A & B";
      value : 1.6524;
    }
    leakage_power () {
      when : "A & !B";
      value : 1.162;
    }
    leakage_power () {
      when : "A & B";
      value : 2.29487;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 10.8721;
      rise_capacitance : 10.8599;
      fall_capacitance : 10.8721;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 9.32039;
      rise_capacitance : 9.32039;
      fall_capacitance : 9.25222;
    }
    pin (X) {
      direction : output;
      function : "A^B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 300;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.125575, 0.136916, 0.164724, 0.234077, 0.415617, 0.895492, 2.14611", \
            "0.131028, 0.142228, 0.169926, 0.239572, 0.421575, 0.901625, 2.15216", \
            "0.141531, 0.1526, 0.18048, 0.251446, 0.435224, 0.915961, 2.16674", \
            "0.156735, 0.167592, 0.194303, 0.266086, 0.452219, 0.934393, 2.18508", \
            "0.172767, 0.184624, 0.217502, 0.314791, 0.512761, 0.988911, 2.23689", \
            "0.241143, 0.274428, 0.343201, 0.475231, 0.725287, 1.22643, 2.45415", \
            "0.426786, 0.474664, 0.573501, 0.761575, 1.10309, 1.73483, 3.00342" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0609619, 0.0760559, 0.115226, 0.216974, 0.480848, 1.16394, 2.92913", \
            "0.0610043, 0.0760958, 0.115247, 0.216975, 0.480846, 1.16395, 2.92916", \
            "0.0616636, 0.0765452, 0.115422, 0.216996, 0.480858, 1.16396, 2.92904", \
            "0.0565977, 0.0714304, 0.111273, 0.214666, 0.480876, 1.16396, 2.92916", \
            "0.0561968, 0.0701567, 0.169479, 0.264605, 0.489583, 1.14565, 2.9115", \
            "0.179208, 0.207185, 0.264249, 0.374821, 0.614309, 1.20192, 2.91156", \
            "0.308885, 0.350779, 0.43556, 0.592517, 0.877387, 1.48411, 3.01893" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.145592, 0.152059, 0.167304, 0.203145, 0.290903, 0.607298, 1.51125", \
            "0.14744, 0.153892, 0.169149, 0.205099, 0.293022, 0.612895, 1.51698", \
            "0.155942, 0.162456, 0.177894, 0.214186, 0.302411, 0.62549, 1.52965", \
            "0.180119, 0.187096, 0.203279, 0.24118, 0.330358, 0.656118, 1.55935", \
            "0.23825, 0.246138, 0.264184, 0.303872, 0.39419, 0.732376, 1.631", \
            "0.343589, 0.352886, 0.37388, 0.419167, 0.517688, 0.913249, 1.80728", \
            "0.533759, 0.544928, 0.569961, 0.623141, 0.73571, 1.16606, 2.23708" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0466105, 0.0538345, 0.0712833, 0.114218, 0.226032, 0.799452, 2.03601", \
            "0.0468285, 0.0540439, 0.0714593, 0.114311, 0.226053, 0.799636, 2.0361", \
            "0.0479658, 0.0550592, 0.0722011, 0.114664, 0.226138, 0.799629, 2.0358", \
            "0.0488282, 0.056235, 0.0737188, 0.116213, 0.227247, 0.799688, 2.0359", \
            "0.0524626, 0.0598655, 0.0769082, 0.118002, 0.227025, 0.807306, 2.03577", \
            "0.0650163, 0.0731986, 0.0916451, 0.133979, 0.240923, 0.927039, 2.04728", \
            "0.0870783, 0.0968328, 0.117993, 0.164166, 0.276635, 1.30509, 2.30081" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "74.7176, 74.7727, 74.1794, 71.2752, 66.2558, 61.7881, 58.9561", \
            "73.4915, 73.4299, 72.7488, 70.1075, 65.4864, 61.1309, 58.2757", \
            "73.0921, 72.9134, 72.3934, 70.8606, 67.728, 63.9723, 61.1241", \
            "82.2883, 82.2474, 82.1413, 81.7347, 80.4435, 77.7836, 75.026", \
            "123.014, 122.743, 122.341, 114.637, 105.003, 96.7851, 91.5075", \
            "211.063, 207.645, 200.258, 186.35, 164.832, 138.565, 115.414", \
            "403.101, 398.667, 388.726, 368.215, 331.257, 276.334, 211.289" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "165.76, 164.9, 162.779, 158.566, 153.319, -29.3415, -29.1149", \
            "162.485, 161.593, 159.475, 155.4, 150.395, -30.0149, -29.639", \
            "161.83, 160.992, 159.098, 155.519, 151.002, -30.3632, -29.9521", \
            "173.035, 172.417, 171.069, 168.433, 164.615, -28.7445, -29.3371", \
            "217.383, 216.667, 215.251, 212.798, 209.247, -18.0306, -23.7977", \
            "331.876, 330.688, 328.381, 324.767, 320.265, 24.7431, 2.24805", \
            "604.226, 602.36, 598.505, 592.062, 583.961, 163.167, 100.613" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0971095, 0.109315, 0.13921, 0.213106, 0.400841, 0.885763, 2.13938", \
            "0.103416, 0.115494, 0.145174, 0.219102, 0.407095, 0.892077, 2.14576", \
            "0.114105, 0.126048, 0.155516, 0.229597, 0.418249, 0.903771, 2.15746", \
            "0.12403, 0.136019, 0.166592, 0.239483, 0.42789, 0.913934, 2.16777", \
            "0.189843, 0.207997, 0.248891, 0.337766, 0.528614, 1.00222, 2.24805", \
            "0.324214, 0.349398, 0.405232, 0.520559, 0.754506, 1.24446, 2.46814", \
            "0.593727, 0.62937, 0.708138, 0.868417, 1.17622, 1.77664, 3.02587" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0427875, 0.057552, 0.0964691, 0.198244, 0.462282, 1.14563, 2.91094", \
            "0.042808, 0.0575803, 0.0964879, 0.19821, 0.46221, 1.14552, 2.91106", \
            "0.0436725, 0.0581266, 0.0966817, 0.198226, 0.462227, 1.14567, 2.9116", \
            "0.0454416, 0.0591262, 0.137621, 0.226523, 0.462191, 1.14563, 2.91145", \
            "0.12715, 0.144568, 0.184827, 0.278641, 0.506059, 1.16395, 2.92911", \
            "0.203601, 0.227607, 0.279016, 0.385299, 0.624455, 1.21742, 2.92911", \
            "0.345115, 0.381324, 0.45671, 0.601212, 0.877388, 1.48576, 3.0326" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.130719, 0.137141, 0.152392, 0.188501, 0.276807, 0.61367, 1.51755", \
            "0.136114, 0.142568, 0.157902, 0.194147, 0.282576, 0.617291, 1.52137", \
            "0.154888, 0.161443, 0.176975, 0.213478, 0.302026, 0.624219, 1.52835", \
            "0.195212, 0.202125, 0.218704, 0.256376, 0.345509, 0.641107, 1.54455", \
            "0.275625, 0.283112, 0.300352, 0.338983, 0.429017, 0.685658, 1.58497", \
            "0.430067, 0.438638, 0.457998, 0.500026, 0.594117, 0.822168, 1.68899", \
            "0.73104, 0.741377, 0.76431, 0.812481, 0.915372, 1.15788, 1.9427" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0470758, 0.0542846, 0.0716414, 0.114339, 0.22597, 0.79968, 2.03557", \
            "0.0471475, 0.0543337, 0.0716537, 0.114321, 0.225963, 0.799484, 2.0357", \
            "0.047764, 0.054847, 0.0719722, 0.114442, 0.226012, 0.799687, 2.03562", \
            "0.0494778, 0.0567572, 0.0739811, 0.116401, 0.22685, 0.799604, 2.0357", \
            "0.0507248, 0.0578618, 0.074623, 0.116156, 0.227408, 0.807473, 2.03622", \
            "0.061607, 0.0690765, 0.0860332, 0.12633, 0.233294, 0.525966, 2.04869", \
            "0.0823802, 0.0910767, 0.109735, 0.15093, 0.257704, 0.550006, 2.23962" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "48.7798, 49.5752, 50.9054, 52.0147, 52.1381, 51.7777, 51.3193", \
            "48.7576, 49.4423, 50.5955, 51.7435, 52.0793, 51.8004, 51.3506", \
            "50.7953, 51.2781, 52.2039, 53.4922, 54.3968, 54.5029, 54.1581", \
            "62.4433, 62.7116, 97.0065, 93.6709, 65.6935, 66.3093, 66.1909", \
            "136.006, 133.881, 129.3, 121.054, 110.089, 99.8317, 92.774", \
            "222.107, 219.14, 212.357, 198.418, 175.079, 145.446, 118.789", \
            "425.464, 421.668, 412.775, 393.379, 355.697, 294.972, 221.844" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "143.171, 142.233, 140.122, 136.387, 132.193, -14.3181, -14.1551", \
            "141.546, 140.657, 138.667, 135.132, 131.11, -14.1536, -13.8018", \
            "144.276, 143.515, 141.817, 138.669, 134.801, -14.1185, -13.6616", \
            "156.513, 155.92, 154.638, 152.174, 148.661, -12.1868, -12.7136", \
            "193.618, 192.934, 191.576, 189.259, 185.999, -0.575155, -6.45158", \
            "288.571, 287.439, 285.273, 281.858, 277.705, 273.059, 22.2814", \
            "515.424, 513.519, 509.713, 503.636, 496.098, 488.798, 128.758" \
          );
        }
      }
    }
  }
}
