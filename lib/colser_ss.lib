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
    area : 21.7728;
    cell_leakage_power : 199.182;
    leakage_power () {
      value : 60.0294;
      when : "!A1&!A2";
    }
    leakage_power () {
      value : 169.285;
      when : "!A1&A2";
    }
    leakage_power () {
      value : 169.285;
      when : "A1&!A2";
    }
    leakage_power () {
      value : 398.128;
      when : "A1&A2";
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00454918;
      rise_capacitance : 0.00486262;
      fall_capacitance : 0.00423574;
      max_transition : 1.6;
      internal_power () {
        when : "!A2";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.0016126, -0.00174615, -0.00185587, -0.00194483, -0.00200882, -0.00205356, -0.00208257" \
          );
        }
      }
      internal_power () {
        when : "A2";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00157164, 0.00154354, 0.00152342, 0.00150825, 0.00149767, 0.00149075, 0.00148727" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00475073;
      rise_capacitance : 0.00512081;
      fall_capacitance : 0.00438064;
      max_transition : 1.6;
      internal_power () {
        when : "!A1";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.00176597, -0.00191513, -0.00203829, -0.00213889, -0.00221212, -0.00226435, -0.00229977" \
          );
        }
      }
      internal_power () {
        when : "A1";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00165147, 0.00161981, 0.00159695, 0.00157951, 0.0015671, 0.00155861, 0.0015537" \
          );
        }
      }
    }
    pin (Y1) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00260359;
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
            "0.0587864, 0.07622, 0.110253, 0.166461, 0.27853, 0.614351, 1.17387", \
            "0.0719211, 0.0894546, 0.123573, 0.179825, 0.291908, 0.627704, 1.18718", \
            "0.0910483, 0.108467, 0.142571, 0.198826, 0.31091, 0.646694, 1.20614", \
            "0.120527, 0.141827, 0.178308, 0.234569, 0.346669, 0.682461, 1.24191", \
            "0.159326, 0.188633, 0.23659, 0.302657, 0.416707, 0.752717, 1.31223", \
            "0.199197, 0.24417, 0.314297, 0.404695, 0.54679, 0.891927, 1.45194", \
            "0.21053, 0.283866, 0.395286, 0.532485, 0.733447, 1.15923, 1.72937" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.038396, 0.0614309, 0.107565, 0.184481, 0.338311, 0.799755, 1.56875", \
            "0.038391, 0.0614048, 0.107522, 0.184411, 0.338213, 0.799609, 1.56857", \
            "0.0400334, 0.0617573, 0.107499, 0.184388, 0.338177, 0.799548, 1.56849", \
            "0.0515241, 0.0719755, 0.112911, 0.185591, 0.338154, 0.799512, 1.56843", \
            "0.0734391, 0.09783, 0.140424, 0.205051, 0.344928, 0.799485, 1.5684", \
            "0.115826, 0.14725, 0.198001, 0.268747, 0.394494, 0.810027, 1.56836", \
            "0.194242, 0.23931, 0.306959, 0.392737, 0.532195, 0.902647, 1.59445" \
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
            "0.038476, 0.052609, 0.0808724, 0.127977, 0.222181, 0.504761, 0.975662", \
            "0.0508945, 0.0649825, 0.0932066, 0.140277, 0.234439, 0.516942, 0.987772", \
            "0.0700437, 0.0858825, 0.113982, 0.160984, 0.255096, 0.537548, 1.00834", \
            "0.095722, 0.1195, 0.15518, 0.202656, 0.296582, 0.578898, 1.04963", \
            "0.125375, 0.162431, 0.216403, 0.281744, 0.380058, 0.661845, 1.13238", \
            "0.148204, 0.20774, 0.292483, 0.392224, 0.533086, 0.828569, 1.29833", \
            "0.132244, 0.230175, 0.366968, 0.524445, 0.740846, 1.15074, 1.63189" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0303279, 0.0490709, 0.086522, 0.14891, 0.273651, 0.647776, 1.2712", \
            "0.0312414, 0.049048, 0.0864837, 0.148841, 0.273547, 0.647617, 1.27102", \
            "0.0401082, 0.0544076, 0.087603, 0.148825, 0.273513, 0.647556, 1.27094", \
            "0.0607177, 0.0763164, 0.102515, 0.154338, 0.273497, 0.647524, 1.27088", \
            "0.0968759, 0.117948, 0.149413, 0.191303, 0.289101, 0.647506, 1.27085", \
            "0.160672, 0.190966, 0.234058, 0.287318, 0.370838, 0.668185, 1.27083", \
            "0.273927, 0.319354, 0.381576, 0.455089, 0.563736, 0.812308, 1.31608" \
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
            "0.0434651, 0.0602539, 0.0938286, 0.149786, 0.261698, 0.597412, 1.15689", \
            "0.0551072, 0.0718559, 0.105396, 0.161326, 0.273205, 0.608859, 1.16828", \
            "0.0736254, 0.0914826, 0.124941, 0.180819, 0.29266, 0.628275, 1.18767", \
            "0.0973975, 0.123988, 0.164161, 0.220006, 0.331723, 0.667237, 1.22658", \
            "0.121672, 0.162543, 0.222631, 0.295968, 0.410178, 0.745356, 1.30455", \
            "0.131858, 0.196434, 0.289375, 0.399983, 0.557691, 0.902136, 1.46083", \
            "0.0884254, 0.192936, 0.340411, 0.512304, 0.751499, 1.21048, 1.77446" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0380966, 0.0612363, 0.107443, 0.184399, 0.338257, 0.799726, 1.56873", \
            "0.038561, 0.0612046, 0.10741, 0.184341, 0.338165, 0.799579, 1.56855", \
            "0.0470397, 0.0657122, 0.107937, 0.184324, 0.338135, 0.799523, 1.56847", \
            "0.068724, 0.0879756, 0.121745, 0.188329, 0.338121, 0.799493, 1.56842", \
            "0.105922, 0.130986, 0.169544, 0.223441, 0.350463, 0.799477, 1.56839", \
            "0.170861, 0.205842, 0.257148, 0.322286, 0.428723, 0.814256, 1.56837", \
            "0.285004, 0.335691, 0.407749, 0.495513, 0.628395, 0.950374, 1.60149" \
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
            "0.0513108, 0.0660842, 0.0947925, 0.142136, 0.236486, 0.51916, 0.99009", \
            "0.0649401, 0.0798467, 0.108678, 0.156089, 0.250465, 0.533114, 1.00399", \
            "0.0858871, 0.100682, 0.129509, 0.176938, 0.271326, 0.553968, 1.02483", \
            "0.119103, 0.138048, 0.16986, 0.217323, 0.311743, 0.594405, 1.06526", \
            "0.165894, 0.193077, 0.236426, 0.294451, 0.391603, 0.674497, 1.14542", \
            "0.222067, 0.264874, 0.330574, 0.413317, 0.539492, 0.833586, 1.30501", \
            "0.267159, 0.337893, 0.44443, 0.573928, 0.759559, 1.13764, 1.62234" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0305152, 0.0491934, 0.0866014, 0.148962, 0.273682, 0.647786, 1.2712", \
            "0.0305245, 0.0491634, 0.0865581, 0.14889, 0.273579, 0.647634, 1.27103", \
            "0.0326062, 0.0499014, 0.0865324, 0.148868, 0.273542, 0.647572, 1.27094", \
            "0.0438709, 0.0606808, 0.0926671, 0.150538, 0.273519, 0.647536, 1.27089", \
            "0.0656627, 0.0861663, 0.120691, 0.17145, 0.281531, 0.647511, 1.27086", \
            "0.106937, 0.135011, 0.178344, 0.235933, 0.334574, 0.660436, 1.27083", \
            "0.182818, 0.225118, 0.286287, 0.359979, 0.473408, 0.760241, 1.30233" \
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
            "0.0231956, 0.0418132, 0.0500143, 0.0382058, 0.0362321, 0.0383327, 0.0446253" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0139191, 0.0456141, 0.0582692, 0.101958, 0.194024, 0.379642, 0.75149" \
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
            "0.0167324, 0.0118858, 0.00389791, -0.00339602, -0.0165032, -0.0419557, -0.0923598" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.026003, 0.027407, 0.0511871, 0.0997494, 0.197207, 0.392275, 0.782507" \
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
            "0.0167199, 0.0416815, 0.0127413, 0.0102216, 0.00806724, 0.00471914, -0.0016644" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0247196, 0.030556, 0.055693, 0.107773, 0.212509, 0.422199, 0.841847" \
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
            "0.0167421, 0.0416898, 0.0253715, 0.0141981, 0.000973299, -0.0226864, -0.0687191" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0189296, 0.0349989, 0.0521044, 0.0948931, 0.182697, 0.359079, 0.71221" \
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
            "0.00331377, 0.00329695, 0.00329303, 0.00329979, 0.00330724, 0.00331072, 0.00330509", \
            "0.00332222, 0.00334265, 0.00334857, 0.00335067, 0.00335301, 0.0033564, 0.00335295", \
            "0.00331922, 0.00334161, 0.00335275, 0.00335715, 0.00336005, 0.00336251, 0.00335874", \
            "0.00335441, 0.00335031, 0.00335589, 0.00336134, 0.00336449, 0.0033666, 0.00336302", \
            "0.00336963, 0.00336959, 0.00336921, 0.00336867, 0.00337033, 0.00337127, 0.0033678", \
            "0.00339207, 0.00338977, 0.00338707, 0.00338464, 0.00338156, 0.0033788, 0.00337447", \
            "0.00341601, 0.00341276, 0.00340824, 0.00340349, 0.00339806, 0.00339053, 0.00338434" \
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
            "6.55523e-05, 4.91466e-05, 4.82152e-05, 5.48317e-05, 6.23916e-05, 6.76019e-05, 6.77224e-05", \
            "-1.39662e-05, 2.38326e-05, 4.40782e-05, 5.22735e-05, 5.70178e-05, 6.11398e-05, 6.24496e-05", \
            "1.55348e-06, 2.59087e-05, 4.34279e-05, 5.17027e-05, 5.65146e-05, 5.99183e-05, 6.07672e-05", \
            "4.83331e-05, 4.48947e-05, 4.67973e-05, 5.23751e-05, 5.60525e-05, 5.86557e-05, 5.92293e-05", \
            "5.72525e-05, 5.73628e-05, 5.74069e-05, 5.61253e-05, 5.71957e-05, 5.81786e-05, 5.82333e-05", \
            "6.81796e-05, 6.68482e-05, 6.51449e-05, 6.36017e-05, 6.14896e-05, 5.9675e-05, 5.85461e-05", \
            "7.82886e-05, 7.70327e-05, 7.45376e-05, 7.15553e-05, 6.81395e-05, 6.35679e-05, 6.07233e-05" \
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
            "0.00344946, 0.00343486, 0.0034316, 0.00343883, 0.00344658, 0.00345027, 0.00344472", \
            "0.00345553, 0.00348026, 0.00348736, 0.00348988, 0.00349251, 0.00349614, 0.00349278", \
            "0.003456, 0.00347947, 0.0034914, 0.00349625, 0.00349949, 0.00350224, 0.00349859", \
            "0.00349188, 0.00348812, 0.00349459, 0.00350035, 0.00350385, 0.0035063, 0.00350285", \
            "0.00350812, 0.0035082, 0.0035079, 0.00350771, 0.00350968, 0.00351094, 0.00350763", \
            "0.00353064, 0.00352852, 0.00352603, 0.00352381, 0.00352096, 0.00351849, 0.00351429", \
            "0.00355498, 0.0035519, 0.00354753, 0.00354291, 0.00353762, 0.00353028, 0.00352419" \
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
            "4.32804e-05, 2.46431e-05, 2.31096e-05, 2.97317e-05, 3.73665e-05, 4.26394e-05, 4.27846e-05", \
            "-4.66473e-05, -4.32929e-06, 1.80286e-05, 2.68436e-05, 3.18276e-05, 3.60815e-05, 3.74352e-05", \
            "-3.07481e-05, -1.21778e-06, 1.74363e-05, 2.62165e-05, 3.12769e-05, 3.48223e-05, 3.57168e-05", \
            "2.21569e-05, 1.824e-05, 2.10224e-05, 2.6927e-05, 3.07985e-05, 3.35335e-05, 3.41526e-05", \
            "3.16117e-05, 3.18552e-05, 3.19718e-05, 3.07806e-05, 3.19715e-05, 3.30461e-05, 3.31392e-05", \
            "4.28849e-05, 4.16139e-05, 3.99313e-05, 3.84066e-05, 3.6317e-05, 3.45475e-05, 3.34436e-05", \
            "5.33048e-05, 5.21001e-05, 4.9559e-05, 4.65235e-05, 4.30652e-05, 3.84694e-05, 3.5626e-05" \
          );
        }
      }
    }
    pin (Y2) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00269588;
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
            "0.0433217, 0.0601057, 0.093679, 0.149637, 0.261549, 0.597265, 1.15675", \
            "0.0549657, 0.0717102, 0.105248, 0.161177, 0.273056, 0.608711, 1.16813", \
            "0.0735329, 0.0913346, 0.124793, 0.180671, 0.292512, 0.628127, 1.18752", \
            "0.0975967, 0.123998, 0.16401, 0.219858, 0.331576, 0.66709, 1.22643", \
            "0.122372, 0.162902, 0.222714, 0.295873, 0.41003, 0.745209, 1.30441", \
            "0.133463, 0.197406, 0.289851, 0.400149, 0.55763, 0.90199, 1.46069", \
            "0.0916695, 0.195012, 0.341583, 0.512918, 0.751718, 1.21038, 1.77431" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0394806, 0.06263, 0.108843, 0.185802, 0.339663, 0.801133, 1.57014", \
            "0.0400565, 0.0625929, 0.108808, 0.18574, 0.339569, 0.800985, 1.56996", \
            "0.0486329, 0.0672327, 0.109394, 0.185723, 0.339539, 0.800928, 1.56988", \
            "0.0708126, 0.089635, 0.123293, 0.189799, 0.339525, 0.800896, 1.56983", \
            "0.108997, 0.133402, 0.17135, 0.225009, 0.351945, 0.800879, 1.56979", \
            "0.175517, 0.209434, 0.259792, 0.324262, 0.430303, 0.815711, 1.56977", \
            "0.292243, 0.341167, 0.411693, 0.498417, 0.630477, 0.951929, 1.60295" \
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
            "0.0513729, 0.0660574, 0.0947181, 0.142041, 0.23638, 0.519046, 0.989972", \
            "0.0650368, 0.0798466, 0.108619, 0.156003, 0.250364, 0.533003, 1.00388", \
            "0.0859214, 0.100668, 0.129448, 0.176852, 0.271226, 0.553858, 1.02471", \
            "0.119224, 0.138066, 0.169772, 0.217226, 0.311638, 0.594294, 1.06515", \
            "0.166211, 0.193253, 0.236468, 0.294383, 0.391485, 0.674381, 1.1453", \
            "0.222804, 0.265355, 0.330826, 0.41341, 0.53945, 0.833461, 1.30489", \
            "0.268731, 0.338982, 0.445085, 0.574285, 0.759693, 1.13757, 1.62221" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0316569, 0.0503371, 0.0877425, 0.150104, 0.274823, 0.648926, 1.27234", \
            "0.0316562, 0.0503177, 0.0876999, 0.150035, 0.27472, 0.648776, 1.27217", \
            "0.0337939, 0.0510886, 0.0876842, 0.15001, 0.274687, 0.648716, 1.27209", \
            "0.0452536, 0.0618651, 0.0938467, 0.151709, 0.274664, 0.648681, 1.27204", \
            "0.0676829, 0.0878767, 0.122069, 0.172659, 0.282697, 0.648656, 1.272", \
            "0.110025, 0.137564, 0.18036, 0.237523, 0.335812, 0.661591, 1.27197", \
            "0.187763, 0.22912, 0.289349, 0.362325, 0.47515, 0.76147, 1.30349" \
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
            "0.0624742, 0.0800504, 0.114187, 0.170452, 0.282557, 0.618402, 1.17793", \
            "0.0755725, 0.0932535, 0.12749, 0.183808, 0.295934, 0.631758, 1.19124", \
            "0.0948076, 0.112299, 0.146502, 0.20282, 0.314943, 0.650754, 1.21022", \
            "0.125191, 0.146206, 0.182315, 0.238598, 0.350721, 0.686532, 1.24598", \
            "0.165368, 0.193971, 0.241283, 0.306975, 0.420808, 0.756804, 1.31631", \
            "0.207913, 0.251554, 0.320334, 0.409774, 0.551218, 0.896056, 1.45604", \
            "0.223888, 0.294934, 0.403954, 0.539316, 0.738832, 1.16357, 1.73352" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0398749, 0.0628691, 0.108986, 0.185894, 0.33972, 0.801161, 1.57015", \
            "0.0398638, 0.0628301, 0.108934, 0.185824, 0.339619, 0.801014, 1.56998", \
            "0.0409877, 0.0628959, 0.108914, 0.185793, 0.339583, 0.800954, 1.56989", \
            "0.0524177, 0.0726257, 0.113864, 0.186748, 0.339558, 0.800916, 1.56984", \
            "0.0737055, 0.0980854, 0.140903, 0.205757, 0.346052, 0.800889, 1.5698", \
            "0.115387, 0.146599, 0.197478, 0.268647, 0.394944, 0.811228, 1.56977", \
            "0.192927, 0.237521, 0.305155, 0.391362, 0.531598, 0.903187, 1.59563" \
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
            "0.0418239, 0.0559891, 0.0842767, 0.131395, 0.225608, 0.508193, 0.979094", \
            "0.0542164, 0.0683462, 0.0966007, 0.14369, 0.237862, 0.520372, 0.991205", \
            "0.0739831, 0.0892198, 0.117363, 0.164387, 0.258515, 0.540976, 1.01177", \
            "0.100983, 0.123891, 0.158798, 0.206043, 0.299992, 0.582323, 1.05306", \
            "0.132839, 0.168458, 0.221135, 0.285585, 0.383451, 0.665262, 1.1358", \
            "0.159265, 0.216439, 0.29907, 0.39735, 0.537076, 0.831972, 1.30174", \
            "0.149207, 0.243218, 0.376562, 0.531673, 0.746224, 1.15451, 1.63529" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0314596, 0.05021, 0.0876647, 0.150054, 0.274794, 0.648918, 1.27234", \
            "0.0317701, 0.0501938, 0.0876266, 0.149985, 0.274691, 0.648761, 1.27216", \
            "0.0395766, 0.0545132, 0.0883469, 0.14997, 0.274659, 0.648701, 1.27208", \
            "0.0597315, 0.0755318, 0.102261, 0.154851, 0.274644, 0.648669, 1.27203", \
            "0.0949122, 0.116282, 0.148223, 0.190665, 0.289458, 0.648652, 1.272", \
            "0.157198, 0.187978, 0.231809, 0.285754, 0.369965, 0.668746, 1.27198", \
            "0.267951, 0.314255, 0.377699, 0.452287, 0.56192, 0.811717, 1.31661" \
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
            "0.0167147, 0.0185076, 0.0107319, 0.00884377, 0.00672989, 0.00339348, -0.00296482" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.025207, 0.0299971, 0.0552769, 0.10742, 0.21222, 0.421946, 0.841574" \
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
            "0.0167407, 0.041532, 0.0228506, 0.0127823, -0.000247577, -0.02374, -0.0697322" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0196789, 0.0332971, 0.051623, 0.0947226, 0.182602, 0.359012, 0.712147" \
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
            "0.0232111, 0.0418288, 0.0668218, 0.0444959, 0.0403448, 0.0417887, 0.0478083" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0105264, 0.0551069, 0.0608348, 0.102748, 0.194308, 0.379739, 0.751483" \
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
            "0.0167383, 0.041713, 0.0083654, -0.000118321, -0.0135598, -0.0391311, -0.0895842" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0246834, 0.0291963, 0.0521814, 0.100505, 0.197872, 0.392891, 0.7831" \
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
            "0.00331377, 0.00329695, 0.00329303, 0.00329979, 0.00330724, 0.00331072, 0.00330509", \
            "0.00332222, 0.00334265, 0.00334857, 0.00335067, 0.00335301, 0.0033564, 0.00335295", \
            "0.00331922, 0.00334161, 0.00335275, 0.00335715, 0.00336005, 0.00336251, 0.00335874", \
            "0.00335441, 0.00335031, 0.00335589, 0.00336134, 0.00336449, 0.0033666, 0.00336302", \
            "0.00336963, 0.00336959, 0.00336921, 0.00336867, 0.00337033, 0.00337127, 0.0033678", \
            "0.00339207, 0.00338977, 0.00338707, 0.00338464, 0.00338156, 0.0033788, 0.00337447", \
            "0.00341601, 0.00341276, 0.00340824, 0.00340349, 0.00339806, 0.00339053, 0.00338434" \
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
            "6.55523e-05, 4.91466e-05, 4.82152e-05, 5.48317e-05, 6.23916e-05, 6.76019e-05, 6.77224e-05", \
            "-1.39662e-05, 2.38326e-05, 4.40782e-05, 5.22735e-05, 5.70178e-05, 6.11398e-05, 6.24496e-05", \
            "1.55348e-06, 2.59087e-05, 4.34279e-05, 5.17027e-05, 5.65146e-05, 5.99183e-05, 6.07672e-05", \
            "4.83331e-05, 4.48947e-05, 4.67973e-05, 5.23751e-05, 5.60525e-05, 5.86557e-05, 5.92293e-05", \
            "5.72525e-05, 5.73628e-05, 5.74069e-05, 5.61253e-05, 5.71957e-05, 5.81786e-05, 5.82333e-05", \
            "6.81796e-05, 6.68482e-05, 6.51449e-05, 6.36017e-05, 6.14896e-05, 5.9675e-05, 5.85461e-05", \
            "7.82886e-05, 7.70327e-05, 7.45376e-05, 7.15553e-05, 6.81395e-05, 6.35679e-05, 6.07233e-05" \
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
            "0.00344946, 0.00343486, 0.0034316, 0.00343883, 0.00344658, 0.00345027, 0.00344472", \
            "0.00345553, 0.00348026, 0.00348736, 0.00348988, 0.00349251, 0.00349614, 0.00349278", \
            "0.003456, 0.00347947, 0.0034914, 0.00349625, 0.00349949, 0.00350224, 0.00349859", \
            "0.00349188, 0.00348812, 0.00349459, 0.00350035, 0.00350385, 0.0035063, 0.00350285", \
            "0.00350812, 0.0035082, 0.0035079, 0.00350771, 0.00350968, 0.00351094, 0.00350763", \
            "0.00353064, 0.00352852, 0.00352603, 0.00352381, 0.00352096, 0.00351849, 0.00351429", \
            "0.00355498, 0.0035519, 0.00354753, 0.00354291, 0.00353762, 0.00353028, 0.00352419" \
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
            "4.32804e-05, 2.46431e-05, 2.31096e-05, 2.97317e-05, 3.73665e-05, 4.26394e-05, 4.27846e-05", \
            "-4.66473e-05, -4.32929e-06, 1.80286e-05, 2.68436e-05, 3.18276e-05, 3.60815e-05, 3.74352e-05", \
            "-3.07481e-05, -1.21778e-06, 1.74363e-05, 2.62165e-05, 3.12769e-05, 3.48223e-05, 3.57168e-05", \
            "2.21569e-05, 1.824e-05, 2.10224e-05, 2.6927e-05, 3.07985e-05, 3.35335e-05, 3.41526e-05", \
            "3.16117e-05, 3.18552e-05, 3.19718e-05, 3.07806e-05, 3.19715e-05, 3.30461e-05, 3.31392e-05", \
            "4.28849e-05, 4.16139e-05, 3.99313e-05, 3.84066e-05, 3.6317e-05, 3.45475e-05, 3.34436e-05", \
            "5.33048e-05, 5.21001e-05, 4.9559e-05, 4.65235e-05, 4.30652e-05, 3.84694e-05, 3.5626e-05" \
          );
        }
      }
    }
  }
}
