/* colser_ss, written by colser.characterise from ngspice runs on the netlists of signoff extract */
library (colser_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.6;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (colser_ss) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : colser_ss;
  lu_table_template (delay_table) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  lu_table_template (disable_table) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
  }
  power_lut_template (energy_table) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
  }
  power_lut_template (energy_slew) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
  }
  cell (hzinv_1) {
    area : 19.9584;
    cell_leakage_power : 199.218;
    leakage_power () {
      value : 60.0221;
      when : "!A1&!A2";
    }
    leakage_power () {
      value : 160.461;
      when : "!A1&A2";
    }
    leakage_power () {
      value : 178.251;
      when : "A1&!A2";
    }
    leakage_power () {
      value : 398.139;
      when : "A1&A2";
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00441446;
      rise_capacitance : 0.00466287;
      fall_capacitance : 0.00416606;
      max_transition : 1.6;
      internal_power () {
        when : "!A2";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.00172988, -0.00183457, -0.00192541, -0.00200499, -0.00206698, -0.00211591, -0.00215632" \
          );
        }
      }
      internal_power () {
        when : "A2";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00223085, 0.00221095, 0.00219525, 0.00218231, 0.00217222, 0.0021642, 0.00215757" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0039869;
      rise_capacitance : 0.00448562;
      fall_capacitance : 0.00348818;
      max_transition : 1.6;
      internal_power () {
        when : "!A1";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.00194737, -0.00211658, -0.00225628, -0.00236772, -0.00244643, -0.00249916, -0.00252962" \
          );
        }
      }
      internal_power () {
        when : "A1";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00100924, 0.000959379, 0.000925538, 0.00090045, 0.000883214, 0.00087278, 0.000869022" \
          );
        }
      }
    }
    pin (Y1) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00268853;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A1";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A2";
        cell_rise (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0523676, 0.0691825, 0.102782, 0.15876, 0.270694, 0.606439, 1.16594", \
            "0.0651146, 0.0819145, 0.115495, 0.171451, 0.283351, 0.619032, 1.17848", \
            "0.0835286, 0.100454, 0.134035, 0.189986, 0.301878, 0.637535, 1.19695", \
            "0.109893, 0.131829, 0.169164, 0.225267, 0.337229, 0.672924, 1.23234", \
            "0.142881, 0.174385, 0.224487, 0.291997, 0.40676, 0.742815, 1.30234", \
            "0.171496, 0.22134, 0.296403, 0.39034, 0.535032, 0.881516, 1.44168", \
            "0.162083, 0.245023, 0.366215, 0.510654, 0.717236, 1.14739, 1.71858" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0398049, 0.0629177, 0.10911, 0.186061, 0.339923, 0.801392, 1.57038", \
            "0.0398234, 0.0628966, 0.109055, 0.185981, 0.339804, 0.80123, 1.57021", \
            "0.0431911, 0.0644911, 0.109093, 0.185955, 0.339763, 0.801157, 1.57012", \
            "0.0568751, 0.0772106, 0.116739, 0.188196, 0.33974, 0.801115, 1.57005", \
            "0.0839071, 0.107274, 0.147954, 0.210541, 0.348139, 0.80109, 1.57001", \
            "0.135854, 0.165294, 0.212563, 0.279599, 0.401596, 0.812992, 1.56998", \
            "0.231738, 0.272756, 0.333972, 0.413187, 0.546012, 0.909418, 1.59766" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        when : "A2";
        cell_fall (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0458155, 0.0599636, 0.088245, 0.135368, 0.229594, 0.512205, 0.983123", \
            "0.0590706, 0.0732041, 0.101464, 0.148557, 0.24274, 0.525272, 0.996125", \
            "0.0789587, 0.0935665, 0.121844, 0.168943, 0.263121, 0.545626, 1.01645", \
            "0.108902, 0.128649, 0.16132, 0.208847, 0.303116, 0.58567, 1.05649", \
            "0.148993, 0.178695, 0.224568, 0.28435, 0.382423, 0.66536, 1.1363", \
            "0.19227, 0.240607, 0.311961, 0.398828, 0.528097, 0.823898, 1.29548", \
            "0.213386, 0.295157, 0.412905, 0.550725, 0.742894, 1.12618, 1.61223" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0316399, 0.0503779, 0.0878297, 0.150224, 0.274974, 0.649101, 1.27251", \
            "0.0316633, 0.0503419, 0.0877664, 0.15013, 0.274838, 0.648926, 1.27234", \
            "0.0356629, 0.052427, 0.087982, 0.150098, 0.274792, 0.648848, 1.27224", \
            "0.0495693, 0.0659668, 0.096647, 0.153035, 0.274766, 0.648801, 1.27218", \
            "0.0770124, 0.096541, 0.129078, 0.177522, 0.284852, 0.648775, 1.27213", \
            "0.128942, 0.155, 0.194615, 0.24816, 0.342652, 0.6635, 1.2721", \
            "0.224675, 0.262677, 0.316732, 0.383085, 0.489105, 0.767962, 1.30573" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A1";
        cell_rise (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0530542, 0.070547, 0.104654, 0.160909, 0.273012, 0.608866, 1.1684", \
            "0.0652023, 0.0825721, 0.116664, 0.172934, 0.28504, 0.620862, 1.18035", \
            "0.0855442, 0.102636, 0.13655, 0.192743, 0.304809, 0.640595, 1.20006", \
            "0.115014, 0.13893, 0.176313, 0.232266, 0.344168, 0.679832, 1.23924", \
            "0.148697, 0.184685, 0.24006, 0.309969, 0.42295, 0.758218, 1.31746", \
            "0.17477, 0.230717, 0.315438, 0.420057, 0.572929, 0.915301, 1.47399", \
            "0.158523, 0.247739, 0.380952, 0.542613, 0.773563, 1.22515, 1.78792" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0400263, 0.0630519, 0.109191, 0.186114, 0.339954, 0.801401, 1.57038", \
            "0.0398984, 0.062964, 0.109108, 0.186013, 0.33983, 0.801242, 1.57021", \
            "0.0437489, 0.0643003, 0.109062, 0.18597, 0.339778, 0.801167, 1.57012", \
            "0.0619446, 0.0811179, 0.118139, 0.187811, 0.339744, 0.801118, 1.57005", \
            "0.0927253, 0.119239, 0.16028, 0.217345, 0.34887, 0.801084, 1.57001", \
            "0.146533, 0.184504, 0.240234, 0.309646, 0.420726, 0.813399, 1.56997", \
            "0.240298, 0.297357, 0.377852, 0.473164, 0.613055, 0.943323, 1.6003" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        when : "A1";
        cell_fall (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0470914, 0.0619026, 0.0906881, 0.138089, 0.232487, 0.515208, 0.986161", \
            "0.0600607, 0.0747637, 0.103553, 0.150981, 0.245388, 0.528076, 0.998983", \
            "0.0815529, 0.0961292, 0.124719, 0.172062, 0.266424, 0.54907, 1.01994", \
            "0.113055, 0.134068, 0.167094, 0.214105, 0.308254, 0.590748, 1.06155", \
            "0.152892, 0.184766, 0.233762, 0.295493, 0.392076, 0.674004, 1.14459", \
            "0.193308, 0.243464, 0.31929, 0.412575, 0.548261, 0.841052, 1.31083", \
            "0.20791, 0.288991, 0.40998, 0.556139, 0.763498, 1.16539, 1.64472" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.031846, 0.0505145, 0.0879179, 0.150284, 0.275012, 0.649117, 1.27252", \
            "0.0317459, 0.05043, 0.0878262, 0.150174, 0.274873, 0.648947, 1.27235", \
            "0.036096, 0.0522945, 0.0877702, 0.150125, 0.274812, 0.648863, 1.27225", \
            "0.0528779, 0.0692159, 0.0979161, 0.15296, 0.274775, 0.648809, 1.27218", \
            "0.0819457, 0.104533, 0.138641, 0.183795, 0.286472, 0.648771, 1.27213", \
            "0.133, 0.16648, 0.214509, 0.272583, 0.361012, 0.666275, 1.27209", \
            "0.223168, 0.275106, 0.346665, 0.428883, 0.545695, 0.803429, 1.31376" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A2";
        cell_fall (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0236711, 0.0453195, 0.0842944, 0.166673, 0.0728098, 0.103814, 0.172747" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00449201, 0.0453369, 0.110493, 0.10138, 0.198435, 0.397093, 0.795983" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        when : "A2";
        cell_rise (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0197018, 0.0427523, 0.0834257, 0.0245476, 0.0194851, 0.0163086, 0.0116474" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0152694, 0.056703, 0.0509622, 0.0956337, 0.189078, 0.377305, 0.754498" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A1";
        cell_fall (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0380066, 0.0538871, 0.0872121, 0.0967036, 0.0774694, 0.101851, 0.161595" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0049308, 0.0422875, 0.0829813, 0.101611, 0.197551, 0.401402, 0.813403" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        when : "A1";
        cell_rise (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0364543, 0.053624, 0.0864431, 0.0353045, 0.022831, 0.0142335, 0.00117753" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00796874, 0.0534975, 0.0565218, 0.0959722, 0.190266, 0.382696, 0.769116" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A2";
        rise_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.00360043, 0.00360405, 0.00359557, 0.00358872, 0.00358411, 0.00357825, 0.00356883", \
            "0.00362184, 0.0036514, 0.00366348, 0.00366568, 0.00366381, 0.00365955, 0.00365199", \
            "0.00361131, 0.00363955, 0.00365304, 0.00365662, 0.00365636, 0.00365375, 0.00364718", \
            "0.00364711, 0.00363811, 0.0036433, 0.0036485, 0.0036493, 0.0036477, 0.003642", \
            "0.00364532, 0.00364517, 0.00364358, 0.00364236, 0.00364405, 0.0036432, 0.0036384", \
            "0.00364174, 0.00364157, 0.00364136, 0.00364105, 0.00364013, 0.00363976, 0.00363598", \
            "0.00363848, 0.00363839, 0.00363821, 0.00363799, 0.00363765, 0.00363677, 0.0036343" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2";
        fall_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "-0.00019994, -0.000174109, -0.000161493, -0.000156516, -0.000154016, -0.000154121, -0.000156344", \
            "-0.000259413, -0.000216831, -0.000192308, -0.000183541, -0.000181268, -0.000182615, -0.000184699", \
            "-0.000254547, -0.00022729, -0.000210223, -0.000202847, -0.00020002, -0.000200115, -0.000201431", \
            "-0.000212809, -0.000219817, -0.000220823, -0.000216408, -0.000214249, -0.000213962, -0.000214819", \
            "-0.000223245, -0.000223535, -0.000224208, -0.000226244, -0.000225435, -0.000225263, -0.000225892", \
            "-0.000231507, -0.000232101, -0.000232804, -0.000233375, -0.000234335, -0.000234755, -0.000235328", \
            "-0.000238883, -0.000239188, -0.000239912, -0.00024081, -0.000241744, -0.000242892, -0.000243594" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "!A1";
        rise_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.00351693, 0.00347067, 0.00346577, 0.00348179, 0.00349883, 0.00351026, 0.00350753", \
            "0.00349729, 0.00350539, 0.00350562, 0.00350786, 0.00351399, 0.00352386, 0.00352334", \
            "0.00349635, 0.00351544, 0.00352296, 0.00352742, 0.00353258, 0.00353877, 0.0035365", \
            "0.003541, 0.00353387, 0.00353961, 0.00354388, 0.00354741, 0.00355102, 0.0035479", \
            "0.00357257, 0.00357054, 0.00356704, 0.00356391, 0.0035636, 0.00356351, 0.00355936", \
            "0.00361406, 0.00360805, 0.00360088, 0.00359425, 0.00358663, 0.00357957, 0.00357303", \
            "0.00365759, 0.00365007, 0.00364, 0.00362967, 0.00361805, 0.00360264, 0.00359187" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1";
        fall_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.00042848, 0.000395168, 0.000383778, 0.000390467, 0.000402036, 0.000412101, 0.000414409", \
            "0.000338365, 0.000377091, 0.000400556, 0.000411487, 0.000419557, 0.00042864, 0.000432679", \
            "0.000367664, 0.000398445, 0.000418536, 0.000429407, 0.000436929, 0.000443592, 0.000446017", \
            "0.000445619, 0.000437243, 0.000440331, 0.000446381, 0.000450922, 0.000454921, 0.000456167", \
            "0.000468501, 0.00046827, 0.000467031, 0.000464086, 0.000464404, 0.000464973, 0.000464844", \
            "0.000489756, 0.000488194, 0.000485804, 0.000483234, 0.000479392, 0.000475829, 0.00047373", \
            "0.000509408, 0.00050743, 0.000504108, 0.000500308, 0.000495669, 0.000488747, 0.000484253" \
          );
        }
      }
    }
    pin (Y2) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00283415;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A1";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A2";
        cell_rise (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0539985, 0.0708283, 0.10444, 0.160425, 0.272364, 0.608113, 1.16761", \
            "0.0667411, 0.0835597, 0.117152, 0.173114, 0.28502, 0.620705, 1.18015", \
            "0.085221, 0.1021, 0.135693, 0.191651, 0.303547, 0.639208, 1.19862", \
            "0.112174, 0.133815, 0.170841, 0.226934, 0.338899, 0.674596, 1.23401", \
            "0.146237, 0.17714, 0.226693, 0.293836, 0.408435, 0.744488, 1.30401", \
            "0.176889, 0.225589, 0.299582, 0.392795, 0.536961, 0.883194, 1.44335", \
            "0.17113, 0.251992, 0.371229, 0.514304, 0.719868, 1.14923, 1.72026" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0420205, 0.0651427, 0.111339, 0.188294, 0.342159, 0.80363, 1.57262", \
            "0.0420169, 0.0651143, 0.111288, 0.188212, 0.342039, 0.803466, 1.57245", \
            "0.0452007, 0.0665819, 0.111305, 0.188185, 0.341996, 0.803394, 1.57235", \
            "0.0589238, 0.0789886, 0.118725, 0.190324, 0.341974, 0.803351, 1.57229", \
            "0.0863014, 0.109345, 0.14979, 0.212409, 0.350222, 0.803324, 1.57225", \
            "0.138953, 0.167782, 0.214608, 0.281418, 0.403372, 0.815108, 1.57222", \
            "0.236148, 0.276106, 0.336478, 0.415229, 0.547801, 0.911251, 1.59977" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        when : "A2";
        cell_fall (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0471926, 0.0613547, 0.0896466, 0.136776, 0.231006, 0.51362, 0.984538", \
            "0.0604449, 0.0745919, 0.102863, 0.149964, 0.244151, 0.526685, 0.997539", \
            "0.0804831, 0.0949579, 0.123245, 0.170349, 0.264531, 0.547039, 1.01786", \
            "0.110988, 0.130418, 0.162803, 0.210256, 0.304527, 0.587082, 1.05791", \
            "0.1522, 0.181268, 0.226561, 0.28596, 0.383839, 0.666774, 1.13771", \
            "0.197551, 0.244706, 0.314956, 0.401072, 0.529798, 0.825316, 1.29689", \
            "0.222383, 0.302006, 0.417753, 0.554185, 0.745314, 1.12779, 1.61365" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0334306, 0.0521773, 0.0896363, 0.152035, 0.276787, 0.650916, 1.27433", \
            "0.0334335, 0.0521425, 0.0895751, 0.151939, 0.276652, 0.650741, 1.27415", \
            "0.0372145, 0.0540804, 0.0897374, 0.151906, 0.276604, 0.650662, 1.27406", \
            "0.0512317, 0.0674488, 0.0981936, 0.154734, 0.276578, 0.650616, 1.27399", \
            "0.0790424, 0.0982193, 0.130524, 0.178944, 0.286502, 0.650589, 1.27395", \
            "0.131733, 0.157136, 0.196272, 0.249582, 0.34398, 0.665183, 1.27392", \
            "0.228822, 0.265697, 0.318872, 0.384741, 0.490497, 0.769353, 1.3074" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A1";
        cell_rise (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0575532, 0.075172, 0.109394, 0.165721, 0.277871, 0.613758, 1.1733", \
            "0.0696875, 0.0871755, 0.121382, 0.177729, 0.289888, 0.625749, 1.18525", \
            "0.0900221, 0.107235, 0.141259, 0.197529, 0.309651, 0.645478, 1.20495", \
            "0.121276, 0.144454, 0.181025, 0.237046, 0.349003, 0.684712, 1.24414", \
            "0.157323, 0.192092, 0.246195, 0.315127, 0.427781, 0.763092, 1.32235", \
            "0.187195, 0.241169, 0.323838, 0.426851, 0.578363, 0.92017, 1.47888", \
            "0.17709, 0.263078, 0.392973, 0.552061, 0.780815, 1.23035, 1.79281" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0423611, 0.0653483, 0.11146, 0.18837, 0.342202, 0.803644, 1.57262", \
            "0.0422207, 0.0652512, 0.111371, 0.188266, 0.342076, 0.803485, 1.57245", \
            "0.0449423, 0.0659025, 0.111319, 0.18822, 0.342022, 0.803409, 1.57236", \
            "0.0630127, 0.0815166, 0.119238, 0.189581, 0.341987, 0.803359, 1.57229", \
            "0.0936359, 0.11967, 0.160546, 0.217897, 0.350387, 0.803323, 1.57224", \
            "0.147467, 0.184606, 0.239917, 0.309366, 0.42088, 0.815083, 1.57221", \
            "0.241372, 0.29706, 0.376846, 0.472109, 0.612334, 0.943672, 1.60191" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        when : "A1";
        cell_fall (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0508675, 0.0657955, 0.0946862, 0.142152, 0.236592, 0.519342, 0.990305", \
            "0.063814, 0.0786247, 0.107521, 0.155022, 0.24948, 0.532203, 1.00312", \
            "0.0854712, 0.099979, 0.128673, 0.17609, 0.270506, 0.553193, 1.02408", \
            "0.118465, 0.13882, 0.171031, 0.218118, 0.312327, 0.594865, 1.06569", \
            "0.160482, 0.191258, 0.239102, 0.29995, 0.396132, 0.678114, 1.14872", \
            "0.204458, 0.252812, 0.326748, 0.418553, 0.552988, 0.845146, 1.31495", \
            "0.22487, 0.30299, 0.420883, 0.564627, 0.769928, 1.16991, 1.64883" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0337228, 0.0523678, 0.0897542, 0.152112, 0.276834, 0.650935, 1.27433", \
            "0.0336082, 0.0522738, 0.0896612, 0.152, 0.276693, 0.650766, 1.27417", \
            "0.0369139, 0.0534743, 0.0896054, 0.151946, 0.276634, 0.650682, 1.27407", \
            "0.0535234, 0.069317, 0.0986218, 0.154279, 0.276592, 0.650627, 1.274", \
            "0.082508, 0.104636, 0.138542, 0.183942, 0.287536, 0.650588, 1.27395", \
            "0.133599, 0.166264, 0.213872, 0.271957, 0.360732, 0.667472, 1.27391", \
            "0.223943, 0.27448, 0.345297, 0.42746, 0.544606, 0.803317, 1.31488" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A2";
        cell_fall (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0236715, 0.0453209, 0.084297, 0.166675, 0.073006, 0.103953, 0.172871" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00449281, 0.0452629, 0.11041, 0.101452, 0.198456, 0.397088, 0.795961" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        when : "A2";
        cell_rise (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0197013, 0.0427531, 0.0834268, 0.0247266, 0.0195874, 0.0163977, 0.0117311" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0151845, 0.0566463, 0.0510016, 0.0956366, 0.189071, 0.377294, 0.754485" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A1";
        cell_fall (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0380038, 0.0538793, 0.0872035, 0.166689, 0.0934346, 0.111922, 0.170325" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00491181, 0.0365634, 0.101939, 0.107765, 0.19869, 0.400901, 0.812317" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        when : "A1";
        cell_rise (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0364543, 0.0536239, 0.086442, 0.0570994, 0.0308833, 0.0206368, 0.00704588" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00486318, 0.0505976, 0.073049, 0.0978964, 0.190801, 0.382722, 0.768922" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A2";
        rise_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.00360043, 0.00360405, 0.00359557, 0.00358872, 0.00358411, 0.00357825, 0.00356883", \
            "0.00362184, 0.0036514, 0.00366348, 0.00366568, 0.00366381, 0.00365955, 0.00365199", \
            "0.00361131, 0.00363955, 0.00365304, 0.00365662, 0.00365636, 0.00365375, 0.00364718", \
            "0.00364711, 0.00363811, 0.0036433, 0.0036485, 0.0036493, 0.0036477, 0.003642", \
            "0.00364532, 0.00364517, 0.00364358, 0.00364236, 0.00364405, 0.0036432, 0.0036384", \
            "0.00364174, 0.00364157, 0.00364136, 0.00364105, 0.00364013, 0.00363976, 0.00363598", \
            "0.00363848, 0.00363839, 0.00363821, 0.00363799, 0.00363765, 0.00363677, 0.0036343" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2";
        fall_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "-0.00019994, -0.000174109, -0.000161493, -0.000156516, -0.000154016, -0.000154121, -0.000156344", \
            "-0.000259413, -0.000216831, -0.000192308, -0.000183541, -0.000181268, -0.000182615, -0.000184699", \
            "-0.000254547, -0.00022729, -0.000210223, -0.000202847, -0.00020002, -0.000200115, -0.000201431", \
            "-0.000212809, -0.000219817, -0.000220823, -0.000216408, -0.000214249, -0.000213962, -0.000214819", \
            "-0.000223245, -0.000223535, -0.000224208, -0.000226244, -0.000225435, -0.000225263, -0.000225892", \
            "-0.000231507, -0.000232101, -0.000232804, -0.000233375, -0.000234335, -0.000234755, -0.000235328", \
            "-0.000238883, -0.000239188, -0.000239912, -0.00024081, -0.000241744, -0.000242892, -0.000243594" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "!A1";
        rise_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.00351693, 0.00347067, 0.00346577, 0.00348179, 0.00349883, 0.00351026, 0.00350753", \
            "0.00349729, 0.00350539, 0.00350562, 0.00350786, 0.00351399, 0.00352386, 0.00352334", \
            "0.00349635, 0.00351544, 0.00352296, 0.00352742, 0.00353258, 0.00353877, 0.0035365", \
            "0.003541, 0.00353387, 0.00353961, 0.00354388, 0.00354741, 0.00355102, 0.0035479", \
            "0.00357257, 0.00357054, 0.00356704, 0.00356391, 0.0035636, 0.00356351, 0.00355936", \
            "0.00361406, 0.00360805, 0.00360088, 0.00359425, 0.00358663, 0.00357957, 0.00357303", \
            "0.00365759, 0.00365007, 0.00364, 0.00362967, 0.00361805, 0.00360264, 0.00359187" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1";
        fall_power (energy_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.00042848, 0.000395168, 0.000383778, 0.000390467, 0.000402036, 0.000412101, 0.000414409", \
            "0.000338365, 0.000377091, 0.000400556, 0.000411487, 0.000419557, 0.00042864, 0.000432679", \
            "0.000367664, 0.000398445, 0.000418536, 0.000429407, 0.000436929, 0.000443592, 0.000446017", \
            "0.000445619, 0.000437243, 0.000440331, 0.000446381, 0.000450922, 0.000454921, 0.000456167", \
            "0.000468501, 0.00046827, 0.000467031, 0.000464086, 0.000464404, 0.000464973, 0.000464844", \
            "0.000489756, 0.000488194, 0.000485804, 0.000483234, 0.000479392, 0.000475829, 0.00047373", \
            "0.000509408, 0.00050743, 0.000504108, 0.000500308, 0.000495669, 0.000488747, 0.000484253" \
          );
        }
      }
    }
  }
}
