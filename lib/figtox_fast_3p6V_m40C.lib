library (figtox_fast_3p6V_m40C) {
  delay_model : table_lookup;
  comment : "ngspice, kit sections mos_ff res_bcs cap_bcs hbt_typ dio_ff";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.6;
  nom_temperature : -40;
  operating_conditions (fast_3p6V_m40C) {
    process : 1;
    voltage : 3.6;
    temperature : -40;
  }
  default_operating_conditions : fast_3p6V_m40C;
  voltage_map (VDD, 3.6);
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
    cell_leakage_power : 1.98168;
    leakage_power () {
      when : "!A";
      value : 0.0345271;
    }
    leakage_power () {
      when : "A";
      value : 3.92882;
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
      capacitance : 5.8717;
      rise_capacitance : 5.8717;
      fall_capacitance : 5.87116;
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
            "0.0183586, 0.0224987, 0.0331124, 0.0598122, 0.127428, 0.300963, 0.74851", \
            "0.0250116, 0.0305223, 0.0418071, 0.0677958, 0.135183, 0.308733, 0.756251", \
            "0.0362325, 0.0437383, 0.0589507, 0.0888696, 0.154832, 0.327448, 0.774705", \
            "0.0558743, 0.0666716, 0.0881507, 0.128386, 0.204409, 0.37408, 0.819007", \
            "0.0911645, 0.106815, 0.137963, 0.195428, 0.298174, 0.488653, 0.926527", \
            "0.157957, 0.180507, 0.225677, 0.309118, 0.456012, 0.713064, 1.18943", \
            "0.29248, 0.324568, 0.389564, 0.510743, 0.724445, 1.09159, 1.73" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0116714, 0.0163238, 0.0302601, 0.0667793, 0.161416, 0.406281, 1.03939", \
            "0.01756, 0.0218021, 0.0328613, 0.0667454, 0.161398, 0.406339, 1.03905", \
            "0.0265414, 0.0323842, 0.0453079, 0.0741205, 0.161578, 0.406396, 1.0391", \
            "0.043571, 0.0518933, 0.0684786, 0.102031, 0.178021, 0.406579, 1.03929", \
            "0.0741433, 0.0867423, 0.111336, 0.155919, 0.241611, 0.440371, 1.03946", \
            "0.130935, 0.149709, 0.187, 0.253717, 0.367791, 0.584657, 1.10527", \
            "0.246087, 0.271058, 0.325718, 0.427177, 0.598352, 0.884098, 1.43006" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0179468, 0.0222121, 0.0330493, 0.0602063, 0.12908, 0.306294, 0.76361", \
            "0.020671, 0.0266676, 0.0389426, 0.0654494, 0.134063, 0.311155, 0.768542", \
            "0.0228933, 0.0307847, 0.0471405, 0.0794101, 0.147255, 0.323457, 0.780243", \
            "0.0225895, 0.0334859, 0.0557411, 0.098731, 0.180751, 0.354817, 0.809052", \
            "0.0130743, 0.0283239, 0.05941, 0.118637, 0.228317, 0.433967, 0.881587", \
            "-0.0213082, -1.22474e-05, 0.043575, 0.126582, 0.278051, 0.552851, 1.06506", \
            "-0.117855, -0.0885066, -0.027713, 0.088919, 0.301563, 0.681406, 1.36519" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0103751, 0.0147735, 0.0278561, 0.0622903, 0.151515, 0.382502, 0.979557", \
            "0.0165271, 0.0212482, 0.0312862, 0.0624485, 0.151503, 0.382522, 0.97957", \
            "0.0264454, 0.0326049, 0.0454511, 0.072555, 0.152466, 0.382553, 0.979552", \
            "0.0455476, 0.0543972, 0.0716662, 0.10502, 0.175396, 0.384287, 0.979571", \
            "0.0810331, 0.0944875, 0.120204, 0.166185, 0.250754, 0.432983, 0.981367", \
            "0.148522, 0.169068, 0.208494, 0.277527, 0.394479, 0.607133, 1.08063", \
            "0.284008, 0.314646, 0.374797, 0.481102, 0.657452, 0.948948, 1.48186" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "54.7788, 55.4662, 57.1426, 59.6246, 61.7504, 62.9706, 63.8389", \
            "60.6065, 60.0107, 59.4832, 59.9249, 61.3419, 62.6744, 63.7983", \
            "77.6164, 75.8014, 72.6977, 68.7609, 65.8142, 64.6188, 64.3875", \
            "120.169, 117.134, 111.151, 101.414, 89.0366, 77.9957, 70.9207", \
            "221.144, 216.947, 208.004, 191.195, 165.154, 132.814, 103.692", \
            "455.939, 450.575, 438.752, 414.583, 370.918, 305.825, 227.207", \
            "1001.87, 995.287, 980.474, 948.964, 886.487, 777.117, 618.664" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-18.5868, -17.7831, -16.1906, -14.2327, -12.8079, -12.0801, -11.7662", \
            "-13.4226, -13.8128, -14.0063, -13.5323, -12.6984, -12.0856, -11.7775", \
            "3.02106, 1.27107, -1.69592, -5.23765, -8.09487, -9.86756, -10.8105", \
            "45.2323, 42.1915, 36.0997, 26.12, 13.9962, 3.18687, -4.23801", \
            "146.015, 141.751, 132.604, 115.164, 87.8251, 55.4472, 26.7523", \
            "380.743, 375.277, 363.145, 338.2, 292.454, 223.527, 144.506", \
            "926.697, 920.03, 904.89, 872.401, 807.624, 692.305, 524.456" \
          );
        }
      }
    }
  }
  cell (figtox_nand2_1) {
    area : 14.112;
    cell_leakage_power : 1.98191;
    leakage_power () {
      when : "!A & !B";
      value : 0.00955173;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.034513;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.0259246;
    }
    leakage_power () {
      when : "A & B";
      value : 7.85765;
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
      capacitance : 5.8555;
      rise_capacitance : 5.8555;
      fall_capacitance : 5.85503;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.41844;
      rise_capacitance : 5.41844;
      fall_capacitance : 5.40446;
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
            "0.0200124, 0.0243528, 0.0351938, 0.0620018, 0.129591, 0.30305, 0.750445", \
            "0.0263511, 0.0319357, 0.0432706, 0.0697129, 0.137297, 0.310854, 0.758435", \
            "0.0353718, 0.0431145, 0.0589311, 0.0895347, 0.156223, 0.329378, 0.776771", \
            "0.0492077, 0.0603436, 0.0828476, 0.125147, 0.203339, 0.374435, 0.82025", \
            "0.070121, 0.0862807, 0.118876, 0.179614, 0.288018, 0.483814, 0.924713", \
            "0.102216, 0.125593, 0.172873, 0.260991, 0.416983, 0.688142, 1.17624", \
            "0.153686, 0.187253, 0.255616, 0.383678, 0.610435, 1.00114, 1.67303" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0119039, 0.0169762, 0.0311206, 0.0676333, 0.162243, 0.407065, 1.04", \
            "0.0180361, 0.0219294, 0.0331478, 0.0675728, 0.162266, 0.407151, 1.04014", \
            "0.0282476, 0.0340113, 0.0465341, 0.074807, 0.162364, 0.407124, 1.04017", \
            "0.047598, 0.0561764, 0.0729963, 0.105699, 0.179777, 0.40741, 1.03999", \
            "0.0820411, 0.0954842, 0.121424, 0.167138, 0.250838, 0.444322, 1.0399", \
            "0.144687, 0.16553, 0.206225, 0.277304, 0.394731, 0.606038, 1.11267", \
            "0.265877, 0.296687, 0.359219, 0.471028, 0.654051, 0.947064, 1.47779" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0241731, 0.0305384, 0.0464537, 0.0860869, 0.186417, 0.444317, 1.1098", \
            "0.0287409, 0.0359396, 0.0512736, 0.090213, 0.190374, 0.448326, 1.11388", \
            "0.0346662, 0.0436838, 0.063121, 0.103388, 0.201771, 0.458703, 1.12374", \
            "0.0433606, 0.0554335, 0.080646, 0.131261, 0.234074, 0.486601, 1.14863", \
            "0.0534954, 0.070307, 0.105022, 0.172264, 0.301308, 0.562029, 1.21369", \
            "0.0618515, 0.085427, 0.134086, 0.227382, 0.399938, 0.724545, 1.38623", \
            "0.0602183, 0.0931079, 0.161379, 0.292616, 0.532739, 0.966536, 1.7791" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0172877, 0.025084, 0.0451513, 0.0970267, 0.231387, 0.579287, 1.47841", \
            "0.0231854, 0.0290022, 0.0463994, 0.0970142, 0.23142, 0.579353, 1.47858", \
            "0.0320204, 0.0402419, 0.0586616, 0.102001, 0.231409, 0.579303, 1.47864", \
            "0.0510379, 0.0612793, 0.0828296, 0.129728, 0.243291, 0.579411, 1.47853", \
            "0.0872477, 0.102005, 0.131417, 0.187682, 0.305731, 0.603319, 1.47859", \
            "0.154941, 0.177135, 0.220843, 0.3, 0.443204, 0.742053, 1.52236", \
            "0.287497, 0.320584, 0.386438, 0.505171, 0.708291, 1.06855, 1.82676" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "58.4654, 59.7201, 62.0695, 64.8504, 66.8735, 67.9325, 68.695", \
            "61.9213, 61.9724, 62.6445, 64.3671, 66.3834, 67.7992, 68.8361", \
            "75.3915, 73.9507, 71.7588, 69.71, 68.8769, 68.831, 69.1491", \
            "111.779, 108.93, 103.326, 94.7184, 85.2931, 78.0556, 73.7558", \
            "199.607, 195.565, 186.814, 170.255, 145.686, 118.708, 97.0406", \
            "404.641, 399.494, 387.935, 363.866, 319.998, 257.389, 190.13", \
            "881.931, 875.663, 861.322, 830.27, 767.485, 656.66, 504.151" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-16.8408, -15.8547, -14.0121, -11.8285, -10.2682, -9.47875, -9.13975", \
            "-12.9568, -13.0933, -12.8838, -11.8969, -10.5912, -9.68416, -9.23421", \
            "0.901133, -0.49866, -2.85645, -5.55401, -7.41935, -8.30166, -8.66893", \
            "37.385, 34.7621, 29.5042, 20.9087, 10.5816, 1.80259, -3.82093", \
            "125.154, 121.377, 113.254, 97.7944, 73.6273, 45.2144, 20.9062", \
            "330.117, 325.208, 314.273, 291.82, 250.834, 189.289, 119.261", \
            "807.366, 801.301, 787.518, 757.99, 699.362, 595.64, 445.12" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0243513, 0.0285801, 0.0390592, 0.0653367, 0.132503, 0.305707, 0.752881", \
            "0.0326645, 0.0372769, 0.0474389, 0.073421, 0.140415, 0.313562, 0.760794", \
            "0.0462714, 0.0523727, 0.0658566, 0.0939105, 0.159903, 0.332344, 0.779121", \
            "0.0692177, 0.077729, 0.0962769, 0.133937, 0.208183, 0.378059, 0.823034", \
            "0.108674, 0.120761, 0.147077, 0.199819, 0.299712, 0.489524, 0.928438", \
            "0.180018, 0.19723, 0.234783, 0.309943, 0.450373, 0.705369, 1.18376", \
            "0.317952, 0.342348, 0.395826, 0.503245, 0.703788, 1.06244, 1.70168" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0188404, 0.0243105, 0.0385029, 0.0749979, 0.169534, 0.414246, 1.04656", \
            "0.0238394, 0.0280735, 0.0401392, 0.0749818, 0.169529, 0.414247, 1.04662", \
            "0.0364353, 0.0414415, 0.052795, 0.0815697, 0.16964, 0.414217, 1.04657", \
            "0.0590457, 0.066128, 0.0809638, 0.111933, 0.186214, 0.414434, 1.04658", \
            "0.0998533, 0.110934, 0.133367, 0.174968, 0.255952, 0.450131, 1.04657", \
            "0.174839, 0.192433, 0.227948, 0.292093, 0.401416, 0.608125, 1.11757", \
            "0.320325, 0.347643, 0.403503, 0.504921, 0.674126, 0.949963, 1.47289" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0280633, 0.0345564, 0.0505485, 0.0901385, 0.19039, 0.448235, 1.11369", \
            "0.0296457, 0.0365575, 0.0523394, 0.0915989, 0.19195, 0.449972, 1.11544", \
            "0.0320658, 0.0402208, 0.0582712, 0.0983107, 0.197167, 0.454364, 1.11955", \
            "0.0343719, 0.0449226, 0.0675595, 0.114152, 0.215365, 0.468428, 1.13073", \
            "0.0304226, 0.0447633, 0.0753902, 0.136282, 0.255458, 0.512218, 1.16437", \
            "0.00614104, 0.0258524, 0.0682228, 0.152043, 0.309677, 0.610765, 1.26509", \
            "-0.0723229, -0.0452835, 0.013563, 0.130611, 0.349066, 0.747507, 1.50401" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0175808, 0.0251888, 0.0451517, 0.0970057, 0.231408, 0.579337, 1.47846", \
            "0.0222108, 0.0282872, 0.0463531, 0.0970267, 0.231366, 0.579282, 1.47853", \
            "0.0337542, 0.0400085, 0.0562624, 0.101107, 0.2314, 0.579259, 1.4786", \
            "0.056874, 0.0643121, 0.0816675, 0.123918, 0.240801, 0.579351, 1.4786", \
            "0.0992987, 0.109833, 0.133099, 0.181676, 0.291978, 0.597879, 1.47855", \
            "0.17735, 0.192951, 0.227078, 0.294797, 0.424261, 0.710504, 1.51269", \
            "0.328313, 0.350997, 0.401624, 0.502206, 0.68458, 1.01711, 1.75697" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "80.117, 80.4499, 81.049, 81.7315, 82.2623, 82.4672, 82.3139", \
            "83.3858, 83.0164, 82.5906, 82.3677, 82.4081, 82.4328, 82.2222", \
            "97.4437, 95.9237, 93.1856, 89.6233, 86.443, 84.3147, 82.9779", \
            "136.514, 133.783, 128.009, 118.141, 106.042, 95.4196, 88.3355", \
            "231.957, 228.17, 219.576, 202.214, 174.142, 141.589, 114.229", \
            "455.909, 451.14, 439.976, 415.684, 368.901, 296.76, 217.38", \
            "978.352, 972.607, 958.957, 928.144, 863.678, 743.815, 566.935" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-16.9554, -15.7698, -13.7756, -11.6314, -10.1948, -9.48999, -9.19118", \
            "-14.9067, -14.7102, -13.9771, -12.4695, -10.8598, -9.83097, -9.33784", \
            "-1.4438, -2.6808, -4.65732, -6.72928, -8.01485, -8.57995, -8.82063", \
            "37.7319, 35.0254, 29.6181, 20.9705, 10.8426, 2.1881, -3.54438", \
            "133.497, 129.517, 120.878, 104.384, 78.9077, 49.386, 23.8714", \
            "357.831, 352.647, 340.954, 316.726, 272.426, 206.545, 132.288", \
            "880.698, 874.329, 859.616, 827.717, 763.962, 651.227, 489.269" \
          );
        }
      }
    }
  }
  cell (figtox_nor2_1) {
    area : 14.112;
    cell_leakage_power : 2.07534;
    leakage_power () {
      when : "!A & !B";
      value : 0.0678083;
    }
    leakage_power () {
      when : "!A & B";
      value : 3.92882;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.387978;
    }
    leakage_power () {
      when : "A & B";
      value : 3.91674;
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
      capacitance : 5.38682;
      rise_capacitance : 5.37967;
      fall_capacitance : 5.38682;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 5.88489;
      rise_capacitance : 5.88489;
      fall_capacitance : 5.88442;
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
            "0.0352995, 0.0434849, 0.0637358, 0.114035, 0.241258, 0.568165, 1.41153", \
            "0.039331, 0.0473269, 0.0669113, 0.116949, 0.244598, 0.571908, 1.41556", \
            "0.0493582, 0.058299, 0.0790766, 0.127638, 0.253326, 0.579868, 1.42328", \
            "0.0725541, 0.0839973, 0.108413, 0.160413, 0.282811, 0.603617, 1.44334", \
            "0.116093, 0.131937, 0.165237, 0.230831, 0.363148, 0.675351, 1.50088", \
            "0.199188, 0.221409, 0.268225, 0.359157, 0.528834, 0.864752, 1.66682", \
            "0.366444, 0.397544, 0.463743, 0.592633, 0.829105, 1.25786, 2.10945" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0255949, 0.0357814, 0.0622211, 0.130596, 0.307762, 0.76621, 1.95076", \
            "0.0286722, 0.0377227, 0.062495, 0.13063, 0.307715, 0.76629, 1.951", \
            "0.039035, 0.047583, 0.0693464, 0.13268, 0.307703, 0.76623, 1.95107", \
            "0.0617478, 0.0699313, 0.0910224, 0.148114, 0.312097, 0.766178, 1.95094", \
            "0.10521, 0.115657, 0.14057, 0.19717, 0.345695, 0.773842, 1.95122", \
            "0.187506, 0.201032, 0.234418, 0.306757, 0.457127, 0.844176, 1.96312", \
            "0.363815, 0.375179, 0.414246, 0.51249, 0.708761, 1.09835, 2.10914" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.025399, 0.029876, 0.0408407, 0.0679927, 0.13687, 0.31403, 0.771198", \
            "0.0307483, 0.0356335, 0.0463414, 0.0731944, 0.141866, 0.318909, 0.776017", \
            "0.0355711, 0.0422469, 0.0569429, 0.0871125, 0.154749, 0.331005, 0.787663", \
            "0.0370165, 0.0461217, 0.066185, 0.107246, 0.187386, 0.361441, 0.815993", \
            "0.0272201, 0.039641, 0.0670803, 0.12342, 0.232158, 0.437535, 0.886131", \
            "-0.0126489, 0.00426448, 0.0417965, 0.118928, 0.268159, 0.545677, 1.06196", \
            "-0.127719, -0.104767, -0.0536005, 0.0519801, 0.256591, 0.637779, 1.33363" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.018002, 0.0234015, 0.0369963, 0.0715486, 0.160806, 0.391693, 0.988241", \
            "0.024001, 0.0278268, 0.0389904, 0.0714922, 0.160809, 0.3917, 0.988214", \
            "0.0382389, 0.0432549, 0.0543413, 0.0804715, 0.161499, 0.391702, 0.988218", \
            "0.0657491, 0.0727887, 0.0873254, 0.117023, 0.184364, 0.393268, 0.98817", \
            "0.118997, 0.130025, 0.151924, 0.191903, 0.268682, 0.443887, 0.990117", \
            "0.223799, 0.241675, 0.276834, 0.338622, 0.442395, 0.636983, 1.09458", \
            "0.439426, 0.467698, 0.524008, 0.623641, 0.785073, 1.04549, 1.53637" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "78.1561, 79.2802, 81.2229, 83.5163, 85.195, 85.9675, 86.0815", \
            "78.4059, 78.7028, 79.6073, 81.5097, 83.7797, 85.2464, 85.7678", \
            "90.6575, 89.5192, 87.741, 85.9768, 85.324, 85.593, 85.8293", \
            "129.798, 127.193, 122.074, 113.93, 104.13, 95.7937, 90.5251", \
            "226.111, 222.227, 213.861, 198.33, 174.432, 145.269, 118.878", \
            "451.675, 446.654, 435.309, 411.842, 370.205, 308.536, 234.344", \
            "977.12, 970.981, 956.816, 925.983, 864.309, 758.714, 606.667" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-6.47631, -6.33072, -6.07871, -5.7976, -5.54535, -5.39605, -5.31165", \
            "-4.1496, -4.42387, -4.81035, -5.19275, -5.4256, -5.54414, -5.58063", \
            "7.88919, 6.61886, 4.34798, 1.30712, -1.58928, -3.67957, -4.84448", \
            "44.7348, 42.0093, 36.445, 27.3618, 16.4804, 6.85681, 0.373", \
            "138.776, 134.56, 125.167, 107.109, 79.9457, 49.8219, 24.9047", \
            "362.661, 357.118, 344.188, 316.59, 266.405, 195.4, 121.28", \
            "887.009, 880.285, 864.214, 827.962, 753.615, 624.053, 449.662" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0283675, 0.0364347, 0.0567252, 0.107317, 0.234896, 0.561968, 1.40519", \
            "0.0371259, 0.0445452, 0.0635112, 0.113039, 0.240493, 0.567852, 1.41153", \
            "0.0531759, 0.0627717, 0.0842701, 0.131696, 0.256687, 0.582946, 1.42628", \
            "0.0861258, 0.0988527, 0.125346, 0.180505, 0.302286, 0.623072, 1.46295", \
            "0.150767, 0.168857, 0.205698, 0.276319, 0.416739, 0.72943, 1.55701", \
            "0.281751, 0.307733, 0.360549, 0.459932, 0.641175, 0.995654, 1.80086", \
            "0.559429, 0.596591, 0.672573, 0.815608, 1.07146, 1.52726, 2.41876" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0253434, 0.0356847, 0.0622001, 0.130605, 0.307691, 0.766205, 1.95124", \
            "0.0288135, 0.0376619, 0.0621624, 0.130607, 0.307701, 0.766124, 1.95118", \
            "0.0376827, 0.0482594, 0.0695465, 0.131973, 0.307773, 0.766188, 1.95101", \
            "0.0535379, 0.0643357, 0.0899341, 0.14887, 0.310925, 0.766197, 1.9509", \
            "0.0862045, 0.100713, 0.130972, 0.195389, 0.347996, 0.771488, 1.95083", \
            "0.146497, 0.167411, 0.210484, 0.291957, 0.456341, 0.850028, 1.95752", \
            "0.264613, 0.293049, 0.355334, 0.473359, 0.684159, 1.10322, 2.12219" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.020055, 0.0244492, 0.0353952, 0.0625744, 0.131432, 0.308582, 0.765727", \
            "0.0229599, 0.0288948, 0.0409034, 0.0677126, 0.136471, 0.313588, 0.770786", \
            "0.0223534, 0.0306012, 0.0477018, 0.080699, 0.149057, 0.325603, 0.782446", \
            "0.0132196, 0.0248664, 0.0489757, 0.095116, 0.180012, 0.355513, 0.810578", \
            "-0.0186219, -0.00215091, 0.0318615, 0.0970612, 0.215776, 0.429021, 0.87988", \
            "-0.106839, -0.0836357, -0.0356474, 0.0562711, 0.224163, 0.521577, 1.05156", \
            "-0.331919, -0.299447, -0.231904, -0.102069, 0.134813, 0.556354, 1.29413" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0106417, 0.0154628, 0.0287825, 0.0631889, 0.15237, 0.383262, 0.979968", \
            "0.0167453, 0.0212481, 0.031433, 0.0631586, 0.15237, 0.38329, 0.979908", \
            "0.0273655, 0.0334567, 0.046154, 0.0729919, 0.153158, 0.383263, 0.979889", \
            "0.0487867, 0.05776, 0.0751748, 0.108084, 0.17702, 0.38494, 0.979882", \
            "0.0891261, 0.103248, 0.130038, 0.176608, 0.259676, 0.437116, 0.981893", \
            "0.165234, 0.187566, 0.230107, 0.302855, 0.421345, 0.628947, 1.08916", \
            "0.314998, 0.349649, 0.416623, 0.532845, 0.719238, 1.01334, 1.53166" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "57.4149, 58.3809, 60.3944, 63.113, 65.2661, 66.3125, 66.5446", \
            "61.2506, 61.0237, 61.0989, 62.2567, 64.2444, 65.7422, 66.2419", \
            "74.3061, 73.0486, 70.8596, 68.2084, 66.5983, 66.4162, 66.4075", \
            "107.889, 105.477, 100.88, 93.394, 83.8166, 75.5209, 70.4997", \
            "188.854, 185.157, 177.531, 164.074, 143.368, 117.317, 93.8629", \
            "378.352, 373.427, 362.648, 341.428, 305.927, 253.375, 188.965", \
            "820.003, 813.821, 799.951, 770.812, 715.514, 626.312, 497.413" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "-14.5092, -13.4444, -11.5916, -9.55854, -8.20217, -7.54545, -7.27003", \
            "-11.2675, -11.0558, -10.3689, -9.14606, -7.98213, -7.28595, -6.96176", \
            "0.225791, -0.790693, -2.30838, -3.81607, -4.92723, -5.69598, -6.16598", \
            "32.8015, 30.3511, 25.6135, 18.472, 10.4894, 3.47164, -1.47243", \
            "113.398, 109.617, 101.502, 86.5329, 64.8922, 41.2042, 20.8221", \
            "302.928, 297.971, 286.807, 263.796, 223.108, 166.727, 106.931", \
            "744.883, 738.83, 724.861, 694.447, 633.737, 530.118, 391.775" \
          );
        }
      }
    }
  }
  cell (figtox_xor2_1) {
    area : 28.224;
    cell_leakage_power : 4.17242;
    leakage_power () {
      when : "!A & !B";
      value : 0.471439;
    }
    leakage_power () {
      when : "!A & B";
      value : 3.99667;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.447193;
    }
    leakage_power () {
      when : "A & B";
      value : 11.7744;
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
      capacitance : 11.4441;
      rise_capacitance : 11.3986;
      fall_capacitance : 11.4441;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 9.71669;
      rise_capacitance : 9.71669;
      fall_capacitance : 9.68287;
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
            "0.0922279, 0.0999751, 0.119014, 0.166133, 0.288115, 0.610327, 1.45095", \
            "0.097099, 0.104679, 0.123487, 0.170733, 0.293257, 0.61569, 1.45634", \
            "0.103689, 0.111282, 0.130268, 0.178457, 0.302618, 0.625945, 1.46672", \
            "0.114972, 0.122542, 0.141033, 0.187203, 0.311634, 0.635991, 1.47695", \
            "0.131571, 0.150269, 0.188755, 0.262699, 0.406889, 0.723257, 1.55508", \
            "0.228672, 0.255651, 0.311039, 0.415937, 0.606521, 0.970392, 1.78292", \
            "0.424466, 0.463333, 0.543434, 0.694931, 0.966264, 1.44582, 2.35961" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0423696, 0.0524108, 0.0785823, 0.14679, 0.323854, 0.782216, 1.96669", \
            "0.0424352, 0.0524713, 0.0786159, 0.146795, 0.32385, 0.78223, 1.9667", \
            "0.0433513, 0.0534707, 0.0791097, 0.146854, 0.323852, 0.782241, 1.96669", \
            "0.0388884, 0.0484015, 0.0736102, 0.142452, 0.322076, 0.782236, 1.96673", \
            "0.0960353, 0.111604, 0.143395, 0.207593, 0.355928, 0.774609, 1.95358", \
            "0.163235, 0.186502, 0.233516, 0.320256, 0.484436, 0.86672, 1.96186", \
            "0.289935, 0.323912, 0.39466, 0.525037, 0.749853, 1.16635, 2.15543" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.103528, 0.108317, 0.119688, 0.146777, 0.214284, 0.448199, 1.11355", \
            "0.106172, 0.110942, 0.122319, 0.149515, 0.217175, 0.452416, 1.11795", \
            "0.117097, 0.122064, 0.133797, 0.161475, 0.229442, 0.462581, 1.12785", \
            "0.146828, 0.152147, 0.164534, 0.192688, 0.261218, 0.488761, 1.15204", \
            "0.206009, 0.212181, 0.226336, 0.257664, 0.328407, 0.557649, 1.21326", \
            "0.311089, 0.318462, 0.335131, 0.371149, 0.450265, 0.695425, 1.37175", \
            "0.507134, 0.516079, 0.53609, 0.578546, 0.668704, 0.875053, 1.71094" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0352805, 0.0407134, 0.0539497, 0.0868701, 0.173249, 0.581041, 1.48", \
            "0.0355863, 0.0409993, 0.0541682, 0.086977, 0.173269, 0.580993, 1.4799", \
            "0.0381165, 0.0431298, 0.0556147, 0.0876463, 0.173433, 0.581001, 1.48026", \
            "0.0375032, 0.0428646, 0.0556153, 0.0879421, 0.173649, 0.581008, 1.48008", \
            "0.0444335, 0.0501193, 0.0632148, 0.0943334, 0.176052, 0.606959, 1.47997", \
            "0.0578028, 0.0643313, 0.0788102, 0.111805, 0.195378, 0.764056, 1.52835", \
            "0.0801485, 0.0881543, 0.105299, 0.141764, 0.229516, 0.462281, 1.87479" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          values ( \
            "91.4156, 91.6208, 91.3789, 88.6147, 82.4748, 76.3597, 72.4135", \
            "91.6091, 91.5711, 91.0087, 88.4629, 83.105, 77.368, 73.4483", \
            "96.0898, 95.931, 95.5332, 94.3552, 91.3718, 86.9396, 83.2104", \
            "126.872, 126.554, 126.014, 125.211, 123.782, 120.808, 117.295", \
            "213.205, 209.586, 201.887, 187.956, 167.65, 145.578, 128.252", \
            "384.032, 379.276, 368.624, 346.896, 309.359, 256.656, 200.327", \
            "782.578, 776.691, 763.227, 734.244, 677.134, 581.985, 452.499" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "202.752, 201.66, 198.995, 193.685, 186.884, -38.0988, -37.7511", \
            "199.717, 198.583, 195.952, 190.914, 184.516, -38.8693, -38.3718", \
            "206.554, 205.596, 203.454, 199.302, 193.573, -38.4258, -38.3836", \
            "241.984, 241.082, 239.213, 235.766, 230.583, -31.7507, -35.291", \
            "342.954, 341.603, 338.963, 334.644, 328.816, -0.416013, -17.6622", \
            "585.897, 583.751, 579.346, 572.032, 562.754, 108.912, 54.775", \
            "1151.02, 1147.97, 1141.34, 1129.18, 1112.12, 1094.25, 303.436" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0711979, 0.0794588, 0.0996818, 0.149706, 0.276305, 0.602559, 1.44537", \
            "0.0765268, 0.0846689, 0.104665, 0.154612, 0.281453, 0.607876, 1.45091", \
            "0.0827568, 0.0907871, 0.110721, 0.160622, 0.287844, 0.6147, 1.45793", \
            "0.104302, 0.114503, 0.137742, 0.18995, 0.311014, 0.63238, 1.47246", \
            "0.174913, 0.189002, 0.220235, 0.285138, 0.4215, 0.733752, 1.5632", \
            "0.313736, 0.333736, 0.377868, 0.467491, 0.640271, 0.989584, 1.7952", \
            "0.600442, 0.628959, 0.691965, 0.81955, 1.06, 1.50308, 2.38836" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0289064, 0.0386654, 0.0646017, 0.132798, 0.309948, 0.768512, 1.95353", \
            "0.0289848, 0.0387326, 0.064627, 0.132796, 0.309911, 0.768445, 1.95328", \
            "0.0299879, 0.039475, 0.0650283, 0.132863, 0.309909, 0.768513, 1.95359", \
            "0.0723549, 0.0824755, 0.107095, 0.164101, 0.326667, 0.782245, 1.96674", \
            "0.11307, 0.126214, 0.154775, 0.217464, 0.366226, 0.78777, 1.96669", \
            "0.188083, 0.2077, 0.24888, 0.328562, 0.48954, 0.874455, 1.97424", \
            "0.328982, 0.358953, 0.421526, 0.539877, 0.750055, 1.16081, 2.15802" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0936315, 0.0983912, 0.109758, 0.137038, 0.204968, 0.453181, 1.11865", \
            "0.100953, 0.105743, 0.117189, 0.144587, 0.212594, 0.455072, 1.12071", \
            "0.120785, 0.125728, 0.137452, 0.165191, 0.233322, 0.459255, 1.12468", \
            "0.161726, 0.166921, 0.179118, 0.207326, 0.276211, 0.471465, 1.13502", \
            "0.243479, 0.249229, 0.262512, 0.292311, 0.361749, 0.536721, 1.16447", \
            "0.400148, 0.40689, 0.422119, 0.455253, 0.529654, 0.70988, 1.24908", \
            "0.713104, 0.721331, 0.739649, 0.77798, 0.859677, 1.05353, 1.52821" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0356329, 0.0410506, 0.0542113, 0.0869565, 0.173205, 0.581053, 1.48027", \
            "0.0357301, 0.0411197, 0.0542271, 0.0869382, 0.173202, 0.580979, 1.48002", \
            "0.0372686, 0.0424042, 0.0550801, 0.0873302, 0.173318, 0.581006, 1.48015", \
            "0.0370499, 0.0424306, 0.0553911, 0.088088, 0.174054, 0.58116, 1.48001", \
            "0.0420486, 0.0474495, 0.0599889, 0.0908976, 0.174404, 0.402402, 1.48", \
            "0.0541791, 0.0600332, 0.0731486, 0.10391, 0.186147, 0.408566, 1.51788", \
            "0.0751323, 0.0822579, 0.0972523, 0.129251, 0.210964, 0.439708, 1.0223" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          values ( \
            "59.5133, 60.411, 62.0744, 63.8472, 64.4906, 64.3003, 63.8613", \
            "61.1621, 61.8732, 63.1981, 64.8847, 65.8787, 65.9399, 65.5875", \
            "69.5614, 69.9573, 70.8679, 72.4389, 74.0104, 74.6787, 74.5861", \
            "143.134, 140.937, 136.348, 128.648, 119.494, 112.003, 107.24", \
            "220.248, 217.016, 209.697, 195.16, 172.459, 146.469, 125.611", \
            "402.315, 398.143, 388.392, 367.273, 327.365, 268.032, 203.591", \
            "828.103, 822.986, 810.838, 783.552, 727.133, 624.042, 477.853" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "174.658, 173.477, 170.817, 166.061, 160.526, -18.0115, -17.7024", \
            "175.458, 174.368, 171.926, 167.478, 162.108, -18.0367, -17.4856", \
            "185.609, 184.71, 182.72, 178.913, 173.738, -17.2241, -17.0435", \
            "216.959, 216.106, 214.342, 211.133, 206.369, -9.83637, -13.3559", \
            "301.622, 300.374, 297.926, 293.902, 288.606, 282.428, 6.24785", \
            "505.895, 503.799, 499.638, 492.895, 484.433, 475.796, 85.553", \
            "982.092, 978.935, 972.251, 960.623, 944.993, 929.051, 916.017" \
          );
        }
      }
    }
  }
}
