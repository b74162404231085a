/* colser_tt, written by colser.characterise from ngspice runs on the netlists of signoff extract */
library (colser_tt) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (colser_tt) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : colser_tt;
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
    cell_leakage_power : 68.6458;
    leakage_power () {
      value : 63.8148;
      when : "!A1&!A2";
    }
    leakage_power () {
      value : 61.0175;
      when : "!A1&A2";
    }
    leakage_power () {
      value : 61.0175;
      when : "A1&!A2";
    }
    leakage_power () {
      value : 88.7334;
      when : "A1&A2";
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00466028;
      rise_capacitance : 0.00494785;
      fall_capacitance : 0.0043727;
      max_transition : 1.6;
      internal_power () {
        when : "!A2";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.0021481, -0.0023472, -0.00247728, -0.00257078, -0.00263551, -0.00267856, -0.00270439" \
          );
        }
      }
      internal_power () {
        when : "A2";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00194681, 0.00191122, 0.00189068, 0.00187615, 0.00186619, 0.00185985, 0.00185674" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00486024;
      rise_capacitance : 0.00520149;
      fall_capacitance : 0.004519;
      max_transition : 1.6;
      internal_power () {
        when : "!A1";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.00234293, -0.00256527, -0.0027113, -0.00281712, -0.00289132, -0.002942, -0.00297433" \
          );
        }
      }
      internal_power () {
        when : "A1";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00204076, 0.00200072, 0.00197736, 0.00196061, 0.00194885, 0.00194096, 0.00193645" \
          );
        }
      }
    }
    pin (Y1) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.0025505;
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
            "0.040388, 0.051531, 0.0731896, 0.108894, 0.180035, 0.393173, 0.748286", \
            "0.0515987, 0.0626705, 0.0843412, 0.120058, 0.191204, 0.404333, 0.759428", \
            "0.0664097, 0.0790178, 0.100985, 0.136676, 0.207817, 0.420944, 0.776033", \
            "0.0855056, 0.101967, 0.129617, 0.168793, 0.240042, 0.453231, 0.808339", \
            "0.105044, 0.129246, 0.167774, 0.218893, 0.302031, 0.517095, 0.872392", \
            "0.110098, 0.148361, 0.207395, 0.281662, 0.393778, 0.642593, 0.999566", \
            "0.0617016, 0.124224, 0.219313, 0.335734, 0.502832, 0.838951, 1.24886" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0242978, 0.0390958, 0.0687869, 0.118306, 0.217356, 0.514508, 1.00974", \
            "0.0244876, 0.0390898, 0.068773, 0.11828, 0.217323, 0.514449, 1.00966", \
            "0.0301132, 0.0429265, 0.0703471, 0.118298, 0.21731, 0.514431, 1.00963", \
            "0.0406362, 0.0556964, 0.0825309, 0.12575, 0.21893, 0.514419, 1.00962", \
            "0.0612955, 0.0798143, 0.110836, 0.155604, 0.238894, 0.516589, 1.00961", \
            "0.099337, 0.124822, 0.164357, 0.216593, 0.304885, 0.552992, 1.01564", \
            "0.167216, 0.205292, 0.261327, 0.329437, 0.43356, 0.687202, 1.09443" \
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
            "0.0258824, 0.0343006, 0.0511471, 0.0792324, 0.135407, 0.303934, 0.584804", \
            "0.0375271, 0.0463942, 0.0631912, 0.0912459, 0.147396, 0.315891, 0.59673", \
            "0.050566, 0.0636458, 0.083434, 0.1114, 0.167488, 0.335935, 0.616752", \
            "0.0654774, 0.0855358, 0.114951, 0.150923, 0.20784, 0.37611, 0.65686", \
            "0.0766427, 0.108406, 0.153889, 0.207894, 0.285048, 0.456742, 0.737233", \
            "0.0678061, 0.119334, 0.191686, 0.275667, 0.392295, 0.616794, 0.898533", \
            "-0.0023706, 0.0828313, 0.200543, 0.334644, 0.516791, 0.855007, 1.21759" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0178412, 0.0291079, 0.0516154, 0.0891082, 0.164079, 0.388965, 0.763745", \
            "0.0219957, 0.0311072, 0.0518056, 0.0891006, 0.164052, 0.388911, 0.763668", \
            "0.0323227, 0.0415616, 0.0580502, 0.0907559, 0.164047, 0.388898, 0.763644", \
            "0.0501377, 0.0623013, 0.0807937, 0.106847, 0.169276, 0.388892, 0.763633", \
            "0.0812537, 0.098437, 0.123219, 0.154361, 0.205423, 0.394859, 0.763628", \
            "0.135771, 0.161141, 0.196309, 0.238481, 0.301848, 0.456946, 0.777095", \
            "0.231953, 0.270792, 0.322826, 0.382933, 0.469354, 0.651222, 0.905052" \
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
            "0.0297597, 0.0404081, 0.0617111, 0.0972185, 0.168236, 0.381289, 0.736372", \
            "0.0408663, 0.0515437, 0.0728007, 0.108283, 0.17928, 0.392307, 0.747364", \
            "0.0530617, 0.0682532, 0.0914475, 0.126872, 0.197821, 0.410808, 0.765846", \
            "0.0653469, 0.0882207, 0.122138, 0.164084, 0.235036, 0.447896, 0.802879", \
            "0.0701467, 0.105529, 0.156938, 0.218848, 0.30843, 0.52228, 0.877075", \
            "0.0477378, 0.103575, 0.183354, 0.277622, 0.410706, 0.671378, 1.02587", \
            "-0.0494859, 0.04026, 0.166444, 0.313136, 0.516473, 0.902556, 1.32395" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0240492, 0.0389552, 0.068705, 0.118253, 0.217322, 0.514488, 1.00973", \
            "0.0275305, 0.0403384, 0.0686998, 0.11824, 0.217297, 0.514434, 1.00965", \
            "0.0387558, 0.0503007, 0.0738474, 0.118998, 0.21729, 0.514421, 1.00963", \
            "0.0575679, 0.072793, 0.0967728, 0.133354, 0.220382, 0.514415, 1.00961", \
            "0.0901662, 0.110928, 0.141895, 0.182118, 0.25333, 0.51698, 1.00961", \
            "0.14603, 0.175858, 0.218678, 0.271539, 0.353218, 0.57152, 1.01587", \
            "0.242804, 0.286873, 0.348619, 0.42237, 0.531028, 0.766818, 1.12899" \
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
            "0.0343459, 0.043237, 0.060418, 0.0886848, 0.144973, 0.313575, 0.59447", \
            "0.0465078, 0.0553324, 0.0725308, 0.100823, 0.157125, 0.325723, 0.606599", \
            "0.0629423, 0.0735145, 0.0915537, 0.11984, 0.17615, 0.344757, 0.625631", \
            "0.085763, 0.100333, 0.12407, 0.156683, 0.213582, 0.382276, 0.663177", \
            "0.112726, 0.135028, 0.169786, 0.214514, 0.28464, 0.456738, 0.73785", \
            "0.132966, 0.169133, 0.224222, 0.292171, 0.391641, 0.601743, 0.886319", \
            "0.114933, 0.175258, 0.266103, 0.375838, 0.530244, 0.82849, 1.17406" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0179953, 0.0291958, 0.0516651, 0.0891407, 0.1641, 0.388975, 0.763749", \
            "0.0185834, 0.0292489, 0.0516466, 0.0891231, 0.164068, 0.388919, 0.763672", \
            "0.023939, 0.0337616, 0.0538318, 0.0894485, 0.16406, 0.388904, 0.763647", \
            "0.0343741, 0.0462251, 0.0667442, 0.0981561, 0.166657, 0.388894, 0.763634", \
            "0.0543808, 0.0699897, 0.0948458, 0.128958, 0.18952, 0.39283, 0.763626", \
            "0.0909701, 0.113855, 0.147739, 0.18987, 0.257042, 0.435442, 0.773774", \
            "0.157025, 0.192742, 0.243408, 0.30192, 0.385761, 0.575862, 0.865488" \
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
            "0.0172195, 0.0417131, 0.0279926, 0.0290661, 0.0364435, 0.0528537, 0.0863868" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0185146, 0.03189, 0.052727, 0.0991812, 0.193481, 0.382583, 0.76103" \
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
            "0.0166993, 0.00476999, 0.00205001, -0.00206231, -0.00968554, -0.0247128, -0.0549332" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0124285, 0.0265925, 0.051606, 0.101913, 0.202623, 0.404116, 0.807301" \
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
            "0.0167025, 0.0107021, 0.010159, 0.0120877, 0.0165149, 0.0256166, 0.0439246" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0155854, 0.0292401, 0.0559904, 0.110201, 0.21884, 0.436205, 0.871214" \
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
            "0.0167198, 0.0192376, 0.0136362, 0.00958224, 0.00371781, -0.00705742, -0.0281686" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.02218, 0.02775, 0.0490517, 0.0936695, 0.183679, 0.363878, 0.724411" \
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
            "0.00416365, 0.00415819, 0.00415314, 0.00416394, 0.0041818, 0.00419731, 0.00420101", \
            "0.00412087, 0.00418231, 0.00420456, 0.00421107, 0.00421491, 0.0042204, 0.00422404", \
            "0.00420127, 0.00418955, 0.00421058, 0.00422042, 0.00422538, 0.00422992, 0.00423222", \
            "0.00423576, 0.00423544, 0.00423058, 0.00423144, 0.00423551, 0.00423836, 0.00423957", \
            "0.00426362, 0.00426097, 0.00425806, 0.00425488, 0.00425081, 0.00424915, 0.00424817", \
            "0.00429205, 0.00428821, 0.00428307, 0.00427784, 0.00427194, 0.00426365, 0.0042593", \
            "0.00431698, 0.00431289, 0.00430708, 0.00430069, 0.00429297, 0.00428191, 0.00427375" \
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
            "-0.000109639, -8.65588e-05, -6.73244e-05, -4.79902e-05, -2.69571e-05, -7.58608e-06, -1.49723e-06", \
            "-0.000187294, -0.000103273, -5.38116e-05, -3.39759e-05, -2.38798e-05, -1.54448e-05, -1.03954e-05", \
            "-2.82611e-05, -5.26496e-05, -4.19485e-05, -2.80677e-05, -2.02059e-05, -1.42482e-05, -1.1164e-05", \
            "-1.24287e-05, -1.26624e-05, -1.60105e-05, -2.00459e-05, -1.67826e-05, -1.37543e-05, -1.21594e-05", \
            "-1.7219e-06, -3.69824e-06, -5.74496e-06, -7.55229e-06, -1.10823e-05, -1.20971e-05, -1.22708e-05", \
            "8.37699e-06, 6.53823e-06, 3.32534e-06, -6.38464e-08, -3.57346e-06, -8.41459e-06, -1.07235e-05", \
            "1.5673e-05, 1.43055e-05, 1.20637e-05, 8.71759e-06, 3.8871e-06, -2.6522e-06, -7.097e-06" \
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
            "0.00432936, 0.00432912, 0.00432444, 0.00433559, 0.00435377, 0.00436952, 0.00437332", \
            "0.00428768, 0.00435268, 0.00437616, 0.00438305, 0.00438717, 0.00439295, 0.00439672", \
            "0.00436682, 0.00436065, 0.00438221, 0.00439224, 0.00439752, 0.00440243, 0.00440489", \
            "0.00440688, 0.00440651, 0.00440164, 0.00440321, 0.0044076, 0.00441084, 0.00441223", \
            "0.00443475, 0.00443228, 0.00442961, 0.00442666, 0.00442294, 0.00442162, 0.00442082", \
            "0.00446373, 0.00446005, 0.00445507, 0.00445001, 0.00444427, 0.00443621, 0.004432", \
            "0.00448906, 0.00448512, 0.00447944, 0.00447317, 0.00446554, 0.00445459, 0.00444651" \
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
            "-0.000145338, -0.000118615, -9.87555e-05, -7.91829e-05, -5.7943e-05, -3.84387e-05, -3.23094e-05", \
            "-0.000232075, -0.000138045, -8.60342e-05, -6.53893e-05, -5.49883e-05, -4.63988e-05, -4.12926e-05", \
            "-6.08754e-05, -8.81892e-05, -7.38393e-05, -5.94293e-05, -5.1332e-05, -4.52309e-05, -4.20949e-05", \
            "-4.38878e-05, -4.40195e-05, -4.75474e-05, -5.13078e-05, -4.78818e-05, -4.47525e-05, -4.31143e-05", \
            "-3.27858e-05, -3.47791e-05, -3.68305e-05, -3.86343e-05, -4.21369e-05, -4.30963e-05, -4.32412e-05", \
            "-2.2209e-05, -2.41481e-05, -2.74934e-05, -3.09637e-05, -3.45232e-05, -3.93876e-05, -4.16934e-05", \
            "-1.48216e-05, -1.61711e-05, -1.84602e-05, -2.19235e-05, -2.68927e-05, -3.35538e-05, -3.804e-05" \
          );
        }
      }
    }
    pin (Y2) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00264281;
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
            "0.0296716, 0.0403168, 0.0616182, 0.0971253, 0.168143, 0.381197, 0.73628", \
            "0.0407698, 0.0514511, 0.0727078, 0.108191, 0.179188, 0.392214, 0.747271", \
            "0.0531395, 0.0682197, 0.0913522, 0.126779, 0.197729, 0.410716, 0.765754", \
            "0.0657104, 0.0883884, 0.122149, 0.163989, 0.234943, 0.447804, 0.802787", \
            "0.0710038, 0.106036, 0.157171, 0.218906, 0.308356, 0.522188, 0.876983", \
            "0.0494635, 0.104674, 0.183966, 0.27793, 0.410793, 0.671281, 1.02577", \
            "-0.0462216, 0.0423944, 0.167715, 0.313873, 0.516828, 0.902601, 1.32386" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0249387, 0.039851, 0.0696069, 0.119157, 0.218226, 0.515393, 1.01063", \
            "0.028551, 0.0413062, 0.0695961, 0.119145, 0.218201, 0.515339, 1.01056", \
            "0.0399308, 0.0513098, 0.0748178, 0.119924, 0.218192, 0.515324, 1.01053", \
            "0.059269, 0.0741498, 0.0977805, 0.134326, 0.22131, 0.515318, 1.01052", \
            "0.092697, 0.112896, 0.143358, 0.183218, 0.254304, 0.517899, 1.01051", \
            "0.149871, 0.178791, 0.220818, 0.273132, 0.354372, 0.572485, 1.01679", \
            "0.248751, 0.291342, 0.351816, 0.424709, 0.532699, 0.767878, 1.12996" \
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
            "0.0343969, 0.0432293, 0.0603776, 0.0886301, 0.14491, 0.313507, 0.5944", \
            "0.0465266, 0.0553228, 0.0724934, 0.10077, 0.157064, 0.325657, 0.606531", \
            "0.0629861, 0.0735031, 0.091502, 0.119782, 0.176087, 0.34469, 0.625563", \
            "0.0859129, 0.100411, 0.124078, 0.156625, 0.213512, 0.382207, 0.663109", \
            "0.113086, 0.135266, 0.169909, 0.214553, 0.2846, 0.456664, 0.737779", \
            "0.133736, 0.169676, 0.224553, 0.292352, 0.391704, 0.601687, 0.886243", \
            "0.116487, 0.176388, 0.266831, 0.37628, 0.530468, 0.828533, 1.17401" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0186724, 0.0298779, 0.0523522, 0.0898282, 0.164787, 0.389662, 0.764435", \
            "0.0192892, 0.0299539, 0.052343, 0.0898122, 0.164754, 0.389608, 0.76436", \
            "0.0246922, 0.0344721, 0.0545273, 0.0901582, 0.164748, 0.389592, 0.764335", \
            "0.0354709, 0.0471614, 0.0675059, 0.0988616, 0.167349, 0.389583, 0.764323", \
            "0.0559867, 0.0713443, 0.0959148, 0.129818, 0.190234, 0.393516, 0.764315", \
            "0.0935057, 0.115914, 0.149333, 0.191109, 0.257973, 0.436148, 0.774456", \
            "0.161134, 0.19603, 0.245886, 0.303791, 0.387124, 0.576744, 0.866197" \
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
            "0.0427157, 0.053945, 0.0756734, 0.111417, 0.182584, 0.39574, 0.750858", \
            "0.0539749, 0.065097, 0.0868267, 0.122584, 0.193758, 0.406905, 0.762006", \
            "0.0692339, 0.0817417, 0.10351, 0.139222, 0.21038, 0.423521, 0.778615", \
            "0.0889271, 0.105064, 0.132441, 0.171404, 0.242632, 0.455817, 0.810926", \
            "0.109748, 0.133301, 0.171187, 0.221873, 0.304752, 0.519703, 0.874988", \
            "0.117065, 0.15421, 0.212071, 0.285448, 0.396889, 0.645285, 1.00218", \
            "0.0724194, 0.133093, 0.226216, 0.341088, 0.506899, 0.841966, 1.25156" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0252665, 0.0400308, 0.0697039, 0.119216, 0.218264, 0.515414, 1.01065", \
            "0.0252638, 0.0400138, 0.0696818, 0.119192, 0.218226, 0.515354, 1.01057", \
            "0.030632, 0.0434981, 0.0710396, 0.11918, 0.218215, 0.515335, 1.01054", \
            "0.0410362, 0.0561312, 0.0829436, 0.126385, 0.219723, 0.515324, 1.01052", \
            "0.0613354, 0.0797588, 0.110874, 0.155893, 0.239432, 0.517431, 1.01051", \
            "0.0989999, 0.124223, 0.163733, 0.216197, 0.304921, 0.553587, 1.01649", \
            "0.166403, 0.204004, 0.25989, 0.328202, 0.432795, 0.687266, 1.09499" \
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
            "0.0278777, 0.036317, 0.0531791, 0.0812724, 0.137453, 0.305983, 0.586854", \
            "0.039803, 0.0484003, 0.065217, 0.0932826, 0.14944, 0.317939, 0.59878", \
            "0.0535352, 0.0661371, 0.0854567, 0.113432, 0.169528, 0.337982, 0.618801", \
            "0.0696011, 0.0888869, 0.117612, 0.153118, 0.209875, 0.378155, 0.658908", \
            "0.0826478, 0.113152, 0.157519, 0.210753, 0.287314, 0.458782, 0.739278", \
            "0.0768643, 0.126331, 0.196877, 0.27962, 0.39528, 0.61894, 0.900574", \
            "0.0116785, 0.0934722, 0.208244, 0.340351, 0.520947, 0.857794, 1.21975" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0185229, 0.0297939, 0.0523028, 0.0897965, 0.164767, 0.389653, 0.764432", \
            "0.0218419, 0.0312935, 0.0523263, 0.0897866, 0.164741, 0.389601, 0.764356", \
            "0.0319197, 0.0411479, 0.0580722, 0.0911735, 0.164738, 0.389587, 0.764333", \
            "0.0492423, 0.0615531, 0.0802988, 0.106677, 0.169624, 0.38958, 0.764321", \
            "0.079629, 0.0970384, 0.122171, 0.153658, 0.205135, 0.395316, 0.764317", \
            "0.132962, 0.15872, 0.194467, 0.237164, 0.301023, 0.456816, 0.777537", \
            "0.227221, 0.266726, 0.319722, 0.380674, 0.467854, 0.650486, 0.904895" \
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
            "0.0166942, 0.00925841, 0.00916209, 0.0111619, 0.0156541, 0.0248138, 0.0431253" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0141669, 0.0288426, 0.0557719, 0.109987, 0.218667, 0.436064, 0.871071" \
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
            "0.0167157, 0.0175457, 0.0127271, 0.00888258, 0.00310125, -0.0076514, -0.0287525" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0192602, 0.0273689, 0.0489382, 0.0936226, 0.183643, 0.363862, 0.724396" \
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
            "0.0172199, 0.0417567, 0.0327562, 0.0317378, 0.0385997, 0.0548087, 0.0882564" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.017238, 0.0343331, 0.0533598, 0.0993391, 0.193457, 0.38248, 0.760889" \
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
            "0.0167166, 0.00794711, 0.00407329, -0.000291815, -0.00800304, -0.0230699, -0.0533121" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0151594, 0.0272094, 0.052063, 0.102285, 0.202961, 0.404439, 0.807618" \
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
            "0.00416365, 0.00415819, 0.00415314, 0.00416394, 0.0041818, 0.00419731, 0.00420101", \
            "0.00412087, 0.00418231, 0.00420456, 0.00421107, 0.00421491, 0.0042204, 0.00422404", \
            "0.00420127, 0.00418955, 0.00421058, 0.00422042, 0.00422538, 0.00422992, 0.00423222", \
            "0.00423576, 0.00423544, 0.00423058, 0.00423144, 0.00423551, 0.00423836, 0.00423957", \
            "0.00426362, 0.00426097, 0.00425806, 0.00425488, 0.00425081, 0.00424915, 0.00424817", \
            "0.00429205, 0.00428821, 0.00428307, 0.00427784, 0.00427194, 0.00426365, 0.0042593", \
            "0.00431698, 0.00431289, 0.00430708, 0.00430069, 0.00429297, 0.00428191, 0.00427375" \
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
            "-0.000109639, -8.65588e-05, -6.73244e-05, -4.79902e-05, -2.69571e-05, -7.58608e-06, -1.49723e-06", \
            "-0.000187294, -0.000103273, -5.38116e-05, -3.39759e-05, -2.38798e-05, -1.54448e-05, -1.03954e-05", \
            "-2.82611e-05, -5.26496e-05, -4.19485e-05, -2.80677e-05, -2.02059e-05, -1.42482e-05, -1.1164e-05", \
            "-1.24287e-05, -1.26624e-05, -1.60105e-05, -2.00459e-05, -1.67826e-05, -1.37543e-05, -1.21594e-05", \
            "-1.7219e-06, -3.69824e-06, -5.74496e-06, -7.55229e-06, -1.10823e-05, -1.20971e-05, -1.22708e-05", \
            "8.37699e-06, 6.53823e-06, 3.32534e-06, -6.38464e-08, -3.57346e-06, -8.41459e-06, -1.07235e-05", \
            "1.5673e-05, 1.43055e-05, 1.20637e-05, 8.71759e-06, 3.8871e-06, -2.6522e-06, -7.097e-06" \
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
            "0.00432936, 0.00432912, 0.00432444, 0.00433559, 0.00435377, 0.00436952, 0.00437332", \
            "0.00428768, 0.00435268, 0.00437616, 0.00438305, 0.00438717, 0.00439295, 0.00439672", \
            "0.00436682, 0.00436065, 0.00438221, 0.00439224, 0.00439752, 0.00440243, 0.00440489", \
            "0.00440688, 0.00440651, 0.00440164, 0.00440321, 0.0044076, 0.00441084, 0.00441223", \
            "0.00443475, 0.00443228, 0.00442961, 0.00442666, 0.00442294, 0.00442162, 0.00442082", \
            "0.00446373, 0.00446005, 0.00445507, 0.00445001, 0.00444427, 0.00443621, 0.004432", \
            "0.00448906, 0.00448512, 0.00447944, 0.00447317, 0.00446554, 0.00445459, 0.00444651" \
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
            "-0.000145338, -0.000118615, -9.87555e-05, -7.91829e-05, -5.7943e-05, -3.84387e-05, -3.23094e-05", \
            "-0.000232075, -0.000138045, -8.60342e-05, -6.53893e-05, -5.49883e-05, -4.63988e-05, -4.12926e-05", \
            "-6.08754e-05, -8.81892e-05, -7.38393e-05, -5.94293e-05, -5.1332e-05, -4.52309e-05, -4.20949e-05", \
            "-4.38878e-05, -4.40195e-05, -4.75474e-05, -5.13078e-05, -4.78818e-05, -4.47525e-05, -4.31143e-05", \
            "-3.27858e-05, -3.47791e-05, -3.68305e-05, -3.86343e-05, -4.21369e-05, -4.30963e-05, -4.32412e-05", \
            "-2.2209e-05, -2.41481e-05, -2.74934e-05, -3.09637e-05, -3.45232e-05, -3.93876e-05, -4.16934e-05", \
            "-1.48216e-05, -1.61711e-05, -1.84602e-05, -2.19235e-05, -2.68927e-05, -3.35538e-05, -3.804e-05" \
          );
        }
      }
    }
  }
}
