library (figtox_slow_3p0V_125C) {
  delay_model : table_lookup;
  comment : "ngspice, kit sections mos_ss res_wcs cap_wcs hbt_typ dio_ss";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3;
  nom_temperature : 125;
  operating_conditions (slow_3p0V_125C) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : slow_3p0V_125C;
  voltage_map (VDD, 3);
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
    cell_leakage_power : 72.2765;
    leakage_power () {
      when : "!A";
      value : 26.2132;
    }
    leakage_power () {
      when : "A";
      value : 118.34;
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
      capacitance : 5.36491;
      rise_capacitance : 5.36491;
      fall_capacitance : 5.36453;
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
            "0.0336324, 0.043623, 0.0678224, 0.127528, 0.279231, 0.670519, 1.68017", \
            "0.0414779, 0.0508602, 0.0747332, 0.134665, 0.286894, 0.678268, 1.68855", \
            "0.0541297, 0.0672001, 0.0938605, 0.152957, 0.305125, 0.696705, 1.70729", \
            "0.0740531, 0.0915805, 0.127887, 0.198971, 0.34979, 0.740656, 1.75085", \
            "0.106468, 0.130974, 0.180821, 0.276775, 0.457585, 0.845505, 1.85312", \
            "0.159358, 0.194238, 0.264833, 0.398093, 0.643197, 1.09529, 2.09498", \
            "0.250006, 0.299689, 0.400652, 0.590515, 0.932254, 1.54751, 2.67336" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0256403, 0.0382391, 0.07074, 0.155036, 0.373604, 0.939246, 2.40134", \
            "0.0282166, 0.0389154, 0.0707414, 0.155072, 0.373466, 0.939461, 2.40078", \
            "0.0415447, 0.0521059, 0.07748, 0.155075, 0.373526, 0.939232, 2.40154", \
            "0.0606168, 0.0748941, 0.106455, 0.173973, 0.374334, 0.939328, 2.40142", \
            "0.0973226, 0.116526, 0.156176, 0.238309, 0.416169, 0.940151, 2.40058", \
            "0.163921, 0.192099, 0.248084, 0.353648, 0.563423, 1.02738, 2.40098", \
            "0.287727, 0.33005, 0.413648, 0.565263, 0.836164, 1.36646, 2.57471" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0306604, 0.0388315, 0.0587608, 0.108061, 0.233559, 0.557189, 1.39287", \
            "0.038076, 0.0458399, 0.0655745, 0.115061, 0.240879, 0.56452, 1.40051", \
            "0.0474854, 0.0593773, 0.0834755, 0.132679, 0.258347, 0.582186, 1.41766", \
            "0.0591356, 0.0757822, 0.109816, 0.174436, 0.301101, 0.623942, 1.45914", \
            "0.0717453, 0.0953467, 0.143289, 0.234142, 0.399608, 0.723825, 1.55613", \
            "0.0792534, 0.112954, 0.181297, 0.309985, 0.542592, 0.956525, 1.78665", \
            "0.0656615, 0.113607, 0.211353, 0.3955, 0.726056, 1.30883, 2.33478" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.019063, 0.0288097, 0.054037, 0.119399, 0.288908, 0.727777, 1.86198", \
            "0.0218539, 0.0299884, 0.0540083, 0.119394, 0.288883, 0.727533, 1.86202", \
            "0.0348714, 0.0438731, 0.0626775, 0.120416, 0.288835, 0.72773, 1.86157", \
            "0.0560628, 0.0685694, 0.0940904, 0.14494, 0.292498, 0.727735, 1.86193", \
            "0.0946694, 0.112944, 0.14877, 0.216495, 0.34863, 0.734204, 1.86194", \
            "0.164603, 0.192539, 0.246243, 0.342341, 0.515111, 0.855188, 1.87055", \
            "0.295386, 0.338329, 0.421332, 0.566832, 0.812376, 1.24615, 2.12324" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "36.3102, 37.3166, 38.7131, 39.9115, 40.5958, 40.9201, 41.0419", \
            "35.948, 36.4808, 37.5952, 39.0333, 40.1308, 40.7067, 40.995", \
            "38.3557, 38.1519, 38.1287, 38.7349, 39.729, 40.4872, 40.786", \
            "46.6366, 45.6194, 43.9959, 42.1904, 41.1986, 40.9984, 40.9733", \
            "68.2564, 66.3443, 62.7401, 57.2836, 51.0191, 46.1967, 43.4427", \
            "120.395, 117.566, 111.734, 101.382, 86.5343, 69.8315, 56.5725", \
            "243.434, 239.649, 231.487, 215.513, 188.461, 151.193, 110.425" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-10.1028, -9.2461, -8.02649, -6.96944, -6.37167, -6.10351, -5.99441", \
            "-10.591, -10.0238, -8.95463, -7.67269, -6.74234, -6.26587, -6.06011", \
            "-8.42027, -8.50781, -8.35516, -7.71572, -6.91367, -6.37327, -6.10933", \
            "-0.168378, -1.06091, -2.50141, -4.03039, -5.00639, -5.48368, -5.72369", \
            "21.6185, 19.9364, 16.6329, 11.4397, 5.51542, 0.588658, -2.68091", \
            "74.0398, 71.5995, 66.421, 56.7858, 42.2995, 26.0007, 12.1871", \
            "197.442, 194.246, 187.195, 172.917, 147.459, 110.687, 70.3921" \
          );
        }
      }
    }
  }
  cell (figtox_nand2_1) {
    area : 14.112;
    cell_leakage_power : 72.3735;
    leakage_power () {
      when : "!A & !B";
      value : 6.95578;
    }
    leakage_power () {
      when : "!A & B";
      value : 26.2132;
    }
    leakage_power () {
      when : "A & !B";
      value : 21.3493;
    }
    leakage_power () {
      when : "A & B";
      value : 234.976;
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
      capacitance : 5.34841;
      rise_capacitance : 5.34838;
      fall_capacitance : 5.34841;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 4.90589;
      rise_capacitance : 4.90589;
      fall_capacitance : 4.88974;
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
            "0.0371684, 0.0472787, 0.0715878, 0.131258, 0.282917, 0.674144, 1.68409", \
            "0.0447355, 0.054425, 0.0785998, 0.138675, 0.290847, 0.682212, 1.6921", \
            "0.0574917, 0.0705514, 0.0969881, 0.156731, 0.309114, 0.700676, 1.71114", \
            "0.0740419, 0.0920353, 0.129278, 0.201249, 0.353032, 0.744411, 1.75462", \
            "0.0959961, 0.121541, 0.173797, 0.273517, 0.457604, 0.847587, 1.85593", \
            "0.121217, 0.158, 0.232961, 0.37425, 0.630051, 1.09065, 2.09418", \
            "0.142301, 0.195314, 0.30359, 0.50728, 0.871409, 1.51322, 2.65866" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0276616, 0.0402469, 0.0727812, 0.157109, 0.375657, 0.941293, 2.40388", \
            "0.0289509, 0.0401654, 0.0727819, 0.157091, 0.37557, 0.941504, 2.40304", \
            "0.0427169, 0.0524028, 0.0782431, 0.157056, 0.375589, 0.941387, 2.40381", \
            "0.0641557, 0.0780282, 0.108538, 0.175107, 0.376222, 0.941373, 2.40411", \
            "0.10553, 0.124912, 0.164196, 0.243965, 0.418916, 0.942477, 2.40378", \
            "0.179939, 0.209457, 0.267275, 0.372955, 0.576902, 1.03233, 2.4044", \
            "0.315157, 0.361148, 0.450691, 0.609159, 0.881353, 1.39712, 2.58563" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0482611, 0.0617965, 0.0949315, 0.176951, 0.385774, 0.924176, 2.31436", \
            "0.0532454, 0.0664379, 0.0994812, 0.182008, 0.39149, 0.930241, 2.3208", \
            "0.0669611, 0.0822452, 0.114669, 0.196334, 0.405802, 0.94493, 2.33539", \
            "0.0872601, 0.107206, 0.149679, 0.235618, 0.442619, 0.980391, 2.37064", \
            "0.119539, 0.146688, 0.203412, 0.316088, 0.536618, 1.06816, 2.45412", \
            "0.169404, 0.207617, 0.286492, 0.438867, 0.727627, 1.28661, 2.65776", \
            "0.247758, 0.302054, 0.413968, 0.627721, 1.02031, 1.74759, 3.16289" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0386292, 0.0553075, 0.0982877, 0.209385, 0.497304, 1.24284, 3.16926", \
            "0.0386472, 0.0553145, 0.0982911, 0.209433, 0.497394, 1.2428, 3.16851", \
            "0.0511329, 0.0636991, 0.101001, 0.209421, 0.497321, 1.24282, 3.16929", \
            "0.0712385, 0.0888966, 0.12789, 0.220306, 0.497275, 1.24286, 3.16907", \
            "0.110611, 0.133132, 0.180941, 0.282628, 0.523495, 1.24296, 3.16943", \
            "0.183721, 0.215962, 0.280856, 0.40642, 0.664262, 1.2955, 3.16948", \
            "0.318196, 0.36648, 0.462243, 0.637789, 0.959317, 1.61077, 3.267" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "38.6245, 39.7624, 41.2631, 42.4569, 43.0785, 43.3814, 43.4864", \
            "38.0203, 38.8276, 40.2423, 41.7948, 42.8478, 43.3853, 43.614", \
            "39.3335, 39.4868, 40.078, 41.2635, 42.4661, 43.2137, 43.6784", \
            "45.8151, 45.071, 44.0411, 43.284, 43.2674, 43.5578, 43.7649", \
            "64.2601, 62.5557, 59.3626, 54.8334, 50.3285, 47.2738, 45.4834", \
            "109.633, 107.037, 101.598, 91.9006, 78.6624, 65.2518, 55.4002", \
            "217.214, 213.749, 206.134, 190.938, 165.054, 131.089, 97.2998" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-8.20782, -7.35512, -6.12967, -5.06739, -4.4666, -4.19672, -4.08652", \
            "-9.15236, -8.49633, -7.30205, -5.89871, -4.89245, -4.38084, -4.16086", \
            "-7.63923, -7.59986, -7.24562, -6.34528, -5.29554, -4.59664, -4.25532", \
            "-0.72335, -1.43247, -2.56198, -3.66739, -4.14099, -4.15528, -4.08878", \
            "18.0923, 16.6413, 13.7907, 9.31145, 4.2836, 0.378468, -1.96321", \
            "63.7729, 61.6087, 57.0033, 48.4491, 35.5962, 21.2658, 9.64734", \
            "171.656, 168.777, 162.411, 149.533, 126.672, 93.6873, 57.8536" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0467302, 0.0562113, 0.0796902, 0.138765, 0.290185, 0.681105, 1.69081", \
            "0.0540418, 0.06353, 0.0871086, 0.146362, 0.297941, 0.68894, 1.69875", \
            "0.0714251, 0.0823542, 0.106067, 0.165078, 0.316577, 0.707564, 1.71736", \
            "0.0970306, 0.111763, 0.144302, 0.210836, 0.361343, 0.751596, 1.76099", \
            "0.136282, 0.156485, 0.200799, 0.291591, 0.467988, 0.855758, 1.86291", \
            "0.197123, 0.225409, 0.287208, 0.412081, 0.652056, 1.10173, 2.10259", \
            "0.295221, 0.335158, 0.422397, 0.597866, 0.929476, 1.54238, 2.67155" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0414415, 0.0540696, 0.0866125, 0.170859, 0.389203, 0.954527, 2.41553", \
            "0.0416894, 0.0539182, 0.0866021, 0.170855, 0.38921, 0.954553, 2.41543", \
            "0.0533345, 0.0631088, 0.0908882, 0.170839, 0.389223, 0.954552, 2.41556", \
            "0.07863, 0.09126, 0.119962, 0.187333, 0.389782, 0.954556, 2.41563", \
            "0.124333, 0.141307, 0.177721, 0.254929, 0.430625, 0.955395, 2.41539", \
            "0.208046, 0.233273, 0.284981, 0.384814, 0.585753, 1.04359, 2.41564", \
            "0.363182, 0.402703, 0.482205, 0.628022, 0.888684, 1.40063, 2.59426" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0561019, 0.0695004, 0.102257, 0.183832, 0.392392, 0.930658, 2.32083", \
            "0.0593775, 0.0726687, 0.105702, 0.18807, 0.397285, 0.935975, 2.32614", \
            "0.0672736, 0.0818426, 0.114917, 0.196996, 0.40664, 0.945688, 2.33637", \
            "0.0795408, 0.0974678, 0.136806, 0.22252, 0.430301, 0.968479, 2.3586", \
            "0.0977871, 0.121523, 0.172076, 0.275343, 0.493794, 1.02646, 2.41288", \
            "0.118179, 0.151118, 0.220534, 0.356982, 0.62186, 1.17609, 2.54843", \
            "0.129242, 0.175608, 0.273561, 0.46403, 0.817852, 1.48776, 2.89646" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0386676, 0.0553085, 0.0982901, 0.209412, 0.497294, 1.2427, 3.16922", \
            "0.0390024, 0.0554234, 0.0982845, 0.209411, 0.497382, 1.2429, 3.16945", \
            "0.048546, 0.0619439, 0.100852, 0.209405, 0.49733, 1.2428, 3.16965", \
            "0.0722011, 0.0863062, 0.12237, 0.218684, 0.497305, 1.24296, 3.16924", \
            "0.118067, 0.134926, 0.174323, 0.268803, 0.51945, 1.24259, 3.16955", \
            "0.200201, 0.223706, 0.2757, 0.3851, 0.632017, 1.28769, 3.16949", \
            "0.349033, 0.383556, 0.459169, 0.609412, 0.899934, 1.53878, 3.25464" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "51.8592, 52.0766, 52.3521, 52.5633, 52.7256, 52.7283, 52.4717", \
            "51.1499, 51.3681, 51.7258, 52.0951, 52.4007, 52.4849, 52.2625", \
            "52.2808, 52.1817, 52.1216, 52.1754, 52.3602, 52.4018, 52.1792", \
            "58.7707, 58.0094, 56.7092, 55.1435, 53.9218, 53.123, 52.4518", \
            "78.109, 76.5192, 73.2954, 68.1653, 62.4255, 57.7333, 54.6226", \
            "126.665, 124.277, 118.997, 108.875, 93.9462, 78.0311, 65.5583", \
            "242.684, 239.533, 232.279, 217.001, 189.426, 150.613, 111.404" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-7.44, -6.66017, -5.65562, -4.85327, -4.4067, -4.20547, -4.12309", \
            "-8.88913, -8.18026, -6.98798, -5.69254, -4.81271, -4.37698, -4.19165", \
            "-8.41019, -8.1813, -7.56282, -6.45551, -5.33563, -4.63447, -4.30128", \
            "-2.10311, -2.66365, -3.48768, -4.17402, -4.34052, -4.23755, -4.145", \
            "17.7136, 16.2407, 13.3854, 9.05485, 4.33409, 0.582101, -1.81047", \
            "66.9685, 64.7017, 59.8522, 50.8587, 37.6141, 23.0751, 11.0419", \
            "183.683, 180.653, 173.895, 160.148, 135.784, 101.121, 63.798" \
          );
        }
      }
    }
  }
  cell (figtox_nor2_1) {
    area : 14.112;
    cell_leakage_power : 100.826;
    leakage_power () {
      when : "!A & !B";
      value : 52.0375;
    }
    leakage_power () {
      when : "!A & B";
      value : 118.34;
    }
    leakage_power () {
      when : "A & !B";
      value : 162.674;
    }
    leakage_power () {
      when : "A & B";
      value : 70.2529;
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
      capacitance : 4.88011;
      rise_capacitance : 4.87195;
      fall_capacitance : 4.88011;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.37789;
      rise_capacitance : 5.37789;
      fall_capacitance : 5.37719;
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
            "0.0764914, 0.0955467, 0.141973, 0.257889, 0.554259, 1.31916, 3.29467", \
            "0.0796459, 0.098476, 0.145296, 0.262245, 0.55956, 1.32497, 3.3008", \
            "0.0871275, 0.106214, 0.15213, 0.268981, 0.567215, 1.33345, 3.3098", \
            "0.101581, 0.123032, 0.173031, 0.289035, 0.584842, 1.35047, 3.32673", \
            "0.137333, 0.163543, 0.22068, 0.345955, 0.639148, 1.39639, 3.36784", \
            "0.202221, 0.237583, 0.312618, 0.463959, 0.781574, 1.52883, 3.4789", \
            "0.317206, 0.366278, 0.470078, 0.673968, 1.06469, 1.87144, 3.78863" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0615347, 0.0857282, 0.148109, 0.309204, 0.726415, 1.80617, 4.59653", \
            "0.0617804, 0.0858019, 0.14811, 0.309207, 0.726411, 1.80594, 4.59609", \
            "0.0689586, 0.0904468, 0.148839, 0.309197, 0.726428, 1.80601, 4.59683", \
            "0.0905431, 0.111588, 0.164669, 0.314298, 0.726338, 1.80613, 4.59724", \
            "0.136114, 0.156333, 0.208856, 0.348759, 0.737029, 1.80583, 4.59606", \
            "0.224287, 0.248782, 0.307439, 0.446772, 0.810603, 1.82455, 4.59722", \
            "0.388976, 0.421624, 0.499004, 0.666851, 1.03477, 1.98084, 4.62593" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0436237, 0.0519413, 0.0721065, 0.121794, 0.247693, 0.571449, 1.40682", \
            "0.0506679, 0.0589145, 0.0790989, 0.128867, 0.254828, 0.57862, 1.41401", \
            "0.067112, 0.0766793, 0.0971823, 0.146588, 0.272385, 0.59607, 1.43142", \
            "0.0865899, 0.100329, 0.130173, 0.189632, 0.314908, 0.637717, 1.47253", \
            "0.106712, 0.126028, 0.168358, 0.253652, 0.413677, 0.736622, 1.56898", \
            "0.12053, 0.147465, 0.206786, 0.327424, 0.555401, 0.966252, 1.79646", \
            "0.108948, 0.146506, 0.229434, 0.398606, 0.720976, 1.305, 2.33511" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0351174, 0.0449505, 0.07011, 0.135265, 0.304469, 0.742915, 1.87613", \
            "0.0348877, 0.0443998, 0.0699441, 0.135253, 0.304468, 0.74293, 1.87572", \
            "0.0476979, 0.0546957, 0.0751321, 0.135521, 0.304453, 0.742861, 1.87605", \
            "0.0760505, 0.0861977, 0.108204, 0.157064, 0.307158, 0.742783, 1.87616", \
            "0.12884, 0.1436, 0.174086, 0.234989, 0.362163, 0.748842, 1.87616", \
            "0.22783, 0.251065, 0.29736, 0.382534, 0.541902, 0.871791, 1.88451", \
            "0.418061, 0.456079, 0.531077, 0.66295, 0.885488, 1.29052, 2.14554" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "51.4555, 52.2128, 53.1385, 53.872, 54.2309, 54.2998, 53.9481", \
            "50.0822, 50.7446, 51.8461, 53.0368, 53.8164, 54.112, 53.9017", \
            "49.8341, 50.1051, 50.7608, 51.9092, 53.0848, 53.7549, 53.7342", \
            "55.1248, 54.585, 53.827, 53.2676, 53.3405, 53.6992, 53.6225", \
            "74.6076, 73.0045, 70.0068, 65.6103, 60.935, 57.4844, 55.329", \
            "124.242, 121.664, 116.285, 106.794, 93.2592, 78.5168, 66.5738", \
            "242.544, 239.026, 231.273, 215.92, 190.201, 154.877, 116.774" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-0.663407, -0.581867, -0.47456, -0.384154, -0.241495, -0.134965, -0.0544105", \
            "-1.44821, -1.34528, -1.17687, -0.998649, -0.784151, -0.638023, -0.539885", \
            "-0.712479, -0.792203, -0.879169, -0.937116, -0.879955, -0.817552, -0.757449", \
            "5.03658, 4.41976, 3.35374, 1.99133, 0.815935, -0.0111045, -0.458206", \
            "23.7206, 22.2566, 19.3234, 14.6983, 9.45976, 4.98199, 2.00923", \
            "72.3737, 69.9994, 64.7656, 54.9494, 40.8403, 25.8451, 13.8282", \
            "190.021, 186.825, 179.388, 163.71, 136.134, 98.7153, 61.2718" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0611567, 0.0807612, 0.128201, 0.245004, 0.541918, 1.30694, 3.28255", \
            "0.0656938, 0.0844789, 0.131637, 0.249299, 0.547285, 1.31309, 3.28885", \
            "0.0837107, 0.101694, 0.146665, 0.262988, 0.561291, 1.32777, 3.30416", \
            "0.114084, 0.137831, 0.190361, 0.303721, 0.598587, 1.36383, 3.34001", \
            "0.173395, 0.203948, 0.269369, 0.405973, 0.697306, 1.45449, 3.42624", \
            "0.285796, 0.327832, 0.415389, 0.589057, 0.937621, 1.68484, 3.63805", \
            "0.506663, 0.565983, 0.6885, 0.924733, 1.37141, 2.25087, 4.17096" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0613918, 0.085679, 0.148088, 0.309169, 0.726258, 1.80612, 4.59653", \
            "0.0612415, 0.0856343, 0.148103, 0.309157, 0.726273, 1.8062, 4.59685", \
            "0.0699738, 0.0905487, 0.148095, 0.309219, 0.726293, 1.80621, 4.59657", \
            "0.0902995, 0.116839, 0.167186, 0.312599, 0.726412, 1.80603, 4.59693", \
            "0.123099, 0.15071, 0.215618, 0.357372, 0.734495, 1.80605, 4.59664", \
            "0.192833, 0.227885, 0.302777, 0.466827, 0.833136, 1.8197, 4.59696", \
            "0.322533, 0.372263, 0.474727, 0.674635, 1.09188, 2.03235, 4.61388" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0343577, 0.0425196, 0.0624436, 0.111704, 0.237122, 0.560599, 1.39585", \
            "0.0419965, 0.049924, 0.06974, 0.11921, 0.244908, 0.568558, 1.40402", \
            "0.0524839, 0.0640698, 0.0876233, 0.136832, 0.262574, 0.586274, 1.42186", \
            "0.059728, 0.0769455, 0.112076, 0.177481, 0.304587, 0.62777, 1.46295", \
            "0.0566916, 0.0819247, 0.133507, 0.229922, 0.399755, 0.725885, 1.5591", \
            "0.022905, 0.0595738, 0.13464, 0.2757, 0.52463, 0.950669, 1.78528", \
            "-0.0933469, -0.0403308, 0.0684022, 0.273456, 0.638052, 1.26215, 2.3167" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.020828, 0.0305619, 0.0557658, 0.121086, 0.290497, 0.72917, 1.86261", \
            "0.022121, 0.0308173, 0.0557636, 0.121107, 0.290452, 0.729191, 1.86258", \
            "0.0348963, 0.043623, 0.0626034, 0.121641, 0.290458, 0.729027, 1.86291", \
            "0.0575763, 0.0698528, 0.0949082, 0.1452, 0.293583, 0.729122, 1.86243", \
            "0.1007, 0.119194, 0.15504, 0.221478, 0.350937, 0.735556, 1.8628", \
            "0.179473, 0.208964, 0.264755, 0.361375, 0.53021, 0.861834, 1.87141", \
            "0.324719, 0.371828, 0.461738, 0.614517, 0.861619, 1.28361, 2.13747" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "39.0366, 40.0378, 41.4004, 42.5231, 43.1038, 43.247, 42.9333", \
            "38.1086, 38.7614, 40.0118, 41.5223, 42.5803, 43.0322, 42.8466", \
            "39.5052, 39.5034, 39.8015, 40.7331, 41.9284, 42.6726, 42.7262", \
            "45.6504, 44.9758, 43.8846, 42.8019, 42.4588, 42.6996, 42.6551", \
            "62.2521, 60.8164, 58.1615, 54.0481, 49.397, 45.9902, 44.0117", \
            "103.066, 100.714, 96.0144, 88.042, 76.432, 63.3872, 52.9799", \
            "200.275, 196.946, 189.875, 176.589, 155.378, 125.743, 93.2705" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-7.57251, -6.69645, -5.45835, -4.4288, -3.89301, -3.66584, -3.57542", \
            "-7.73234, -7.05037, -5.88249, -4.60651, -3.75108, -3.33493, -3.15957", \
            "-6.66872, -6.38324, -5.7094, -4.67392, -3.75036, -3.21453, -2.96896", \
            "-1.41009, -1.80939, -2.29949, -2.56502, -2.57032, -2.57266, -2.61824", \
            "14.779, 13.5161, 11.1551, 7.82847, 4.41916, 1.56617, -0.470844", \
            "55.7349, 53.6515, 49.2455, 41.3784, 30.5857, 19.386, 10.0267", \
            "153.431, 150.615, 144.312, 131.556, 109.764, 80.9642, 51.6867" \
          );
        }
      }
    }
  }
  cell (figtox_xor2_1) {
    area : 28.224;
    cell_leakage_power : 240.368;
    leakage_power () {
      when : "!A & !B";
      value : 276.021;
    }
    leakage_power () {
      when : "!A & B";
      value : 170.377;
    }
    leakage_power () {
      when : "A & !B";
      value : 209.848;
    }
    leakage_power () {
      when : "A & B";
      value : 305.228;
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
      capacitance : 10.4125;
      rise_capacitance : 10.4012;
      fall_capacitance : 10.4125;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 8.9814;
      rise_capacitance : 8.9814;
      fall_capacitance : 8.9155;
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
            "0.184013, 0.201506, 0.244476, 0.352989, 0.639651, 1.39717, 3.36863", \
            "0.190256, 0.207703, 0.250766, 0.359663, 0.646619, 1.40409, 3.37559", \
            "0.205217, 0.222458, 0.265725, 0.376045, 0.664381, 1.42203, 3.39337", \
            "0.228437, 0.246286, 0.290908, 0.404074, 0.695697, 1.4546, 3.42567", \
            "0.266882, 0.285046, 0.329567, 0.439748, 0.73267, 1.49361, 3.46496", \
            "0.305963, 0.325231, 0.389355, 0.569454, 0.925231, 1.67937, 3.63848", \
            "0.410959, 0.473563, 0.603557, 0.853453, 1.31886, 2.21701, 4.15144" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0943959, 0.118336, 0.180345, 0.341193, 0.758334, 1.83807, 4.62811", \
            "0.094426, 0.118359, 0.180352, 0.341212, 0.758316, 1.83812, 4.62808", \
            "0.0946711, 0.118538, 0.180408, 0.341199, 0.758328, 1.83812, 4.62799", \
            "0.0947815, 0.118922, 0.181206, 0.341281, 0.75834, 1.83814, 4.62823", \
            "0.0866632, 0.109367, 0.169456, 0.332042, 0.754944, 1.83811, 4.62826", \
            "0.0911518, 0.112765, 0.325716, 0.486872, 0.845811, 1.82556, 4.60274", \
            "0.358374, 0.411637, 0.520212, 0.725774, 1.13659, 2.05759, 4.62172" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.223608, 0.233174, 0.255658, 0.308097, 0.434762, 0.930802, 2.32079", \
            "0.224912, 0.234481, 0.257008, 0.309572, 0.436404, 0.937938, 2.32841", \
            "0.230301, 0.239871, 0.26249, 0.315326, 0.442478, 0.953152, 2.3438", \
            "0.248516, 0.258589, 0.282152, 0.336221, 0.464239, 0.988563, 2.37882", \
            "0.297196, 0.308205, 0.333477, 0.389699, 0.539107, 1.07381, 2.46173", \
            "0.394488, 0.40714, 0.435773, 0.497605, 0.711825, 1.28195, 2.65949", \
            "0.559502, 0.574563, 0.608379, 0.680295, 0.934232, 1.7021, 3.14255" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0693023, 0.0800246, 0.105784, 0.168614, 0.330806, 1.24676, 3.17335", \
            "0.0694542, 0.0801725, 0.105916, 0.168695, 0.330822, 1.24665, 3.17224", \
            "0.0700362, 0.080717, 0.106348, 0.1689, 0.330862, 1.24683, 3.17309", \
            "0.0752213, 0.0856561, 0.109844, 0.170686, 0.33143, 1.24652, 3.17354", \
            "0.0721977, 0.083046, 0.108514, 0.170526, 0.527237, 1.2465, 3.1732", \
            "0.0831967, 0.094706, 0.120881, 0.182013, 0.68098, 1.30199, 3.17327", \
            "0.106432, 0.119632, 0.148855, 0.21399, 1.02002, 1.64968, 3.27713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "60.6164, 60.4915, 59.6122, 56.7713, 52.9418, 49.8669, 47.8573", \
            "59.3053, 59.1634, 58.3303, 55.6794, 51.9719, 48.878, 46.8145", \
            "58.0991, 57.8715, 57.1452, 55.1331, 52.0351, 49.0445, 46.8942", \
            "58.9109, 58.8489, 58.6389, 57.8579, 56.1457, 53.6785, 51.4738", \
            "73.5409, 73.4947, 73.4171, 73.192, 72.595, 70.9354, 68.7395", \
            "121.304, 120.991, 113.24, 105.358, 94.5966, 83.9917, 76.2747", \
            "208.21, 205.09, 198.285, 185.053, 163.583, 135.411, 107.838" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "134.588, 133.899, 132.203, 128.874, 124.911, -22.0367, -21.8733", \
            "132.264, 131.566, 129.881, 126.629, 122.792, -22.5674, -22.3028", \
            "130.021, 129.321, 127.702, 124.671, 121.119, -23.0321, -22.6429", \
            "131.17, 130.641, 129.443, 127.122, 124.161, -23.012, -22.7438", \
            "147.113, 146.681, 145.769, 144.037, -18.0871, -20.139, -21.4369", \
            "197.097, 196.489, 195.32, 193.426, 4.36052, -5.55134, -13.3629", \
            "321.528, 320.502, 318.477, 315.296, 74.7476, 47.9532, 21.349" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.142732, 0.16185, 0.208556, 0.324165, 0.619316, 1.38313, 3.35814", \
            "0.150004, 0.169025, 0.215645, 0.331444, 0.626792, 1.39055, 3.36577", \
            "0.166184, 0.184859, 0.231143, 0.347294, 0.643493, 1.40768, 3.38263", \
            "0.187789, 0.206274, 0.252712, 0.36922, 0.666509, 1.43154, 3.40666", \
            "0.215954, 0.241603, 0.30049, 0.430167, 0.719837, 1.47776, 3.44953", \
            "0.34046, 0.374809, 0.451668, 0.614465, 0.954919, 1.70182, 3.65767", \
            "0.576721, 0.624572, 0.730611, 0.948693, 1.38015, 2.2521, 4.17554" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0683614, 0.0918673, 0.153565, 0.3145, 0.731833, 1.81191, 4.60321", \
            "0.0683744, 0.0918829, 0.153573, 0.314421, 0.731798, 1.81201, 4.60309", \
            "0.0686238, 0.0920486, 0.153638, 0.314511, 0.731792, 1.81196, 4.6025", \
            "0.0701518, 0.093104, 0.154137, 0.314621, 0.731839, 1.81155, 4.60319", \
            "0.159388, 0.185477, 0.247534, 0.385051, 0.765032, 1.83813, 4.62812", \
            "0.24191, 0.27437, 0.346281, 0.505874, 0.865436, 1.85104, 4.62805", \
            "0.396929, 0.4434, 0.541601, 0.737541, 1.14701, 2.0738, 4.64569" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.201089, 0.210594, 0.233103, 0.285922, 0.413306, 0.939581, 2.32983", \
            "0.204404, 0.213957, 0.236582, 0.289586, 0.417158, 0.945763, 2.33622", \
            "0.220131, 0.229758, 0.252543, 0.305776, 0.433497, 0.955969, 2.34688", \
            "0.26174, 0.271719, 0.295164, 0.349194, 0.477323, 0.978519, 2.36918", \
            "0.339591, 0.35029, 0.375063, 0.430962, 0.56152, 1.03391, 2.42226", \
            "0.487881, 0.499668, 0.526432, 0.585078, 0.71768, 1.17232, 2.55171", \
            "0.766223, 0.780108, 0.811047, 0.876575, 1.01856, 1.43955, 2.87464" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0699255, 0.0806335, 0.106286, 0.168781, 0.33069, 1.24666, 3.17351", \
            "0.0699534, 0.0806459, 0.106256, 0.168722, 0.330645, 1.24683, 3.17337", \
            "0.0701917, 0.0808287, 0.106343, 0.168727, 0.330674, 1.24684, 3.17242", \
            "0.0735189, 0.083676, 0.10835, 0.16976, 0.331032, 1.24688, 3.17355", \
            "0.0718736, 0.0826532, 0.108323, 0.171788, 0.333579, 1.24653, 3.17347", \
            "0.0799057, 0.0906332, 0.115454, 0.175598, 0.334393, 1.29374, 3.17348", \
            "0.101142, 0.113008, 0.139122, 0.198959, 0.355445, 1.5686, 3.26435" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "39.6887, 40.3392, 41.3, 41.819, 41.6401, 41.2564, 40.7317", \
            "39.2595, 39.8615, 40.778, 41.3789, 41.2714, 40.878, 40.3306", \
            "39.2934, 39.7398, 40.507, 41.2875, 41.519, 41.2624, 40.7385", \
            "42.4533, 42.7884, 43.4433, 44.37, 45.0751, 45.1592, 44.7277", \
            "88.1144, 86.891, 84.4298, 80.5273, 76.4604, 73.3989, 71.3612", \
            "126.446, 124.485, 120.162, 111.999, 100.322, 88.1029, 78.8811", \
            "218.866, 216.198, 210.064, 197.223, 174.687, 143.619, 112.686" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "117.249, 116.504, 114.826, 111.876, 108.708, -11.2772, -11.1956", \
            "115.276, 114.565, 112.969, 110.166, 107.158, -10.8787, -10.688", \
            "114.946, 114.297, 112.846, 110.247, 107.36, -10.8594, -10.5", \
            "118.661, 118.168, 117.064, 114.95, 112.297, -10.607, -10.3175", \
            "133.013, 132.584, 131.699, 130.05, 127.731, -7.43696, -8.71603", \
            "174.155, 173.563, 172.422, 170.58, 168.268, 8.18108, 0.272321", \
            "276.725, 275.695, 273.722, 270.649, 267.067, 64.8651, 38.0005" \
          );
        }
      }
    }
  }
}
