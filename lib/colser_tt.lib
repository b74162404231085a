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
    area : 19.9584;
    cell_leakage_power : 68.124;
    leakage_power () {
      value : 63.8148;
      when : "!A1&!A2";
    }
    leakage_power () {
      value : 51.7978;
      when : "!A1&A2";
    }
    leakage_power () {
      value : 68.1499;
      when : "A1&!A2";
    }
    leakage_power () {
      value : 88.7333;
      when : "A1&A2";
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00458182;
      rise_capacitance : 0.00483212;
      fall_capacitance : 0.00433152;
      max_transition : 1.6;
      internal_power () {
        when : "!A2";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.0022649, -0.00242541, -0.00253917, -0.00262703, -0.00269359, -0.00274598, -0.00278872" \
          );
        }
      }
      internal_power () {
        when : "A2";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00285604, 0.00283022, 0.00281361, 0.00280099, 0.00279117, 0.00278319, 0.00277664" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0040155;
      rise_capacitance : 0.0044372;
      fall_capacitance : 0.00359379;
      max_transition : 1.6;
      internal_power () {
        when : "!A1";
        rise_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "-0.00258577, -0.00283652, -0.00299796, -0.00311183, -0.00318841, -0.00323595, -0.00325987" \
          );
        }
      }
      internal_power () {
        when : "A1";
        fall_power (energy_slew) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00114904, 0.00109031, 0.00105758, 0.00103464, 0.00101941, 0.00101101, 0.00100873" \
          );
        }
      }
    }
    pin (Y1) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00262076;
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
            "0.0356734, 0.0463448, 0.0676667, 0.103187, 0.174217, 0.387286, 0.742382", \
            "0.0464585, 0.057124, 0.0784321, 0.113944, 0.18496, 0.398004, 0.753071", \
            "0.0594523, 0.0723779, 0.0947228, 0.130271, 0.201311, 0.414363, 0.769427", \
            "0.0753449, 0.0930286, 0.121829, 0.161775, 0.233231, 0.446424, 0.801532", \
            "0.0886991, 0.115631, 0.15688, 0.209905, 0.294388, 0.509993, 0.865365", \
            "0.0825847, 0.126104, 0.190491, 0.268699, 0.383823, 0.634899, 0.992242", \
            "0.0145643, 0.0867184, 0.191573, 0.315302, 0.488251, 0.829177, 1.24091" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0249744, 0.0398507, 0.0695838, 0.119126, 0.218195, 0.515367, 1.01061", \
            "0.0261505, 0.0402082, 0.0695817, 0.119105, 0.218156, 0.515296, 1.01052", \
            "0.0328275, 0.0455762, 0.0722488, 0.119511, 0.218144, 0.515274, 1.01048", \
            "0.046068, 0.0605956, 0.0865475, 0.128441, 0.220435, 0.515262, 1.01046", \
            "0.0717156, 0.0892637, 0.118448, 0.16118, 0.242372, 0.517926, 1.01045", \
            "0.118469, 0.142141, 0.178484, 0.227291, 0.31201, 0.556247, 1.01707", \
            "0.201723, 0.236171, 0.286459, 0.348718, 0.44688, 0.694124, 1.09797" \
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
            "0.0304657, 0.0389019, 0.0557637, 0.0838597, 0.140046, 0.30859, 0.589473", \
            "0.042147, 0.0506342, 0.0674996, 0.095591, 0.151766, 0.320281, 0.601134", \
            "0.056598, 0.0676136, 0.0861597, 0.11432, 0.170533, 0.339068, 0.619919", \
            "0.0757533, 0.0917364, 0.116855, 0.15039, 0.207654, 0.376355, 0.657258", \
            "0.0957025, 0.121093, 0.158964, 0.20592, 0.277674, 0.450518, 0.731704", \
            "0.103122, 0.145328, 0.206522, 0.278973, 0.381936, 0.594755, 0.879873", \
            "0.0619918, 0.133695, 0.235919, 0.354066, 0.515178, 0.819017, 1.16678" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0184926, 0.0297492, 0.0522518, 0.0897452, 0.164721, 0.389617, 0.764401", \
            "0.0201082, 0.0304599, 0.0522608, 0.0897206, 0.164678, 0.389543, 0.764307", \
            "0.0267722, 0.0365811, 0.0557564, 0.0906129, 0.164666, 0.389519, 0.764271", \
            "0.0401327, 0.0515386, 0.0710097, 0.101122, 0.168188, 0.389508, 0.764253", \
            "0.0655574, 0.0802739, 0.10324, 0.135227, 0.193492, 0.394199, 0.764243", \
            "0.112035, 0.133004, 0.16342, 0.201816, 0.265108, 0.439187, 0.775288", \
            "0.196147, 0.227809, 0.27188, 0.32368, 0.400791, 0.583791, 0.869606" \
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
            "0.0363638, 0.0474434, 0.0691079, 0.104831, 0.175989, 0.389145, 0.744269", \
            "0.0480371, 0.0589361, 0.0805003, 0.116188, 0.18733, 0.400464, 0.755565", \
            "0.0637438, 0.0774205, 0.0994292, 0.135, 0.206068, 0.419151, 0.774228", \
            "0.0812905, 0.101401, 0.132668, 0.172591, 0.243492, 0.456411, 0.811419", \
            "0.0947395, 0.125382, 0.172241, 0.230816, 0.317714, 0.530979, 0.885772", \
            "0.0865313, 0.13432, 0.206475, 0.295182, 0.42373, 0.680342, 1.03474", \
            "0.0129379, 0.0889146, 0.202307, 0.339799, 0.535675, 0.914948, 1.33316" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0251161, 0.0399351, 0.0696328, 0.119157, 0.218215, 0.515376, 1.01061", \
            "0.0259329, 0.0398681, 0.0695916, 0.119116, 0.218164, 0.515302, 1.01052", \
            "0.0350078, 0.0465976, 0.0721955, 0.119116, 0.218145, 0.515274, 1.01048", \
            "0.0501689, 0.0661885, 0.0911389, 0.130325, 0.219951, 0.51526, 1.01046", \
            "0.0768716, 0.0990945, 0.132419, 0.17505, 0.249261, 0.51701, 1.01045", \
            "0.122639, 0.155327, 0.202303, 0.259117, 0.344662, 0.568069, 1.01574", \
            "0.20158, 0.25137, 0.320709, 0.401284, 0.516292, 0.7586, 1.12521" \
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
            "0.0314827, 0.0402974, 0.0574799, 0.0857663, 0.142075, 0.310701, 0.591612", \
            "0.0441464, 0.0527745, 0.0698586, 0.0981113, 0.154404, 0.323007, 0.603892", \
            "0.0606014, 0.0721315, 0.0903864, 0.118505, 0.174715, 0.34326, 0.624118", \
            "0.0811049, 0.0982832, 0.12494, 0.158935, 0.215285, 0.383625, 0.664403", \
            "0.101785, 0.128398, 0.168996, 0.219472, 0.293807, 0.464448, 0.744945", \
            "0.109168, 0.151608, 0.215446, 0.293322, 0.40506, 0.62524, 0.906426", \
            "0.0668682, 0.136055, 0.238943, 0.362534, 0.536334, 0.867142, 1.22632" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0186236, 0.0298343, 0.0523031, 0.0897795, 0.164746, 0.38963, 0.764407", \
            "0.0199522, 0.030151, 0.0522579, 0.0897331, 0.16469, 0.38955, 0.764313", \
            "0.02806, 0.0373352, 0.0557983, 0.0902748, 0.164668, 0.389522, 0.764275", \
            "0.042126, 0.055046, 0.0749393, 0.103057, 0.168157, 0.389509, 0.764253", \
            "0.0666665, 0.0853817, 0.112689, 0.146384, 0.200411, 0.394161, 0.764241", \
            "0.109384, 0.137869, 0.177764, 0.224456, 0.292136, 0.452519, 0.776203", \
            "0.184693, 0.229581, 0.290327, 0.358525, 0.452473, 0.641799, 0.900212" \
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
            "0.0203773, 0.0432028, 0.0834635, 0.0501488, 0.0690396, 0.115144, 0.209465" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0113253, 0.048659, 0.0511635, 0.0976246, 0.196271, 0.395352, 0.794225" \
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
            "0.0180216, 0.0418228, 0.0222411, 0.0209401, 0.0268784, 0.0403394, 0.0678824" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0184723, 0.0275689, 0.0486038, 0.0959447, 0.191922, 0.384404, 0.769467" \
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
            "0.0296884, 0.048834, 0.0833758, 0.0537552, 0.0689092, 0.110179, 0.196051" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00625158, 0.0462473, 0.0523149, 0.0959846, 0.196878, 0.403141, 0.818273" \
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
            "0.0264603, 0.0452124, 0.0328793, 0.0242342, 0.0270602, 0.0362615, 0.0560925" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0176259, 0.0365848, 0.0491975, 0.0965091, 0.195037, 0.39354, 0.791427" \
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
            "0.00455858, 0.00459666, 0.00459924, 0.00459216, 0.00458779, 0.00458446, 0.00458067", \
            "0.00448257, 0.00456072, 0.00459609, 0.00460658, 0.00460753, 0.00460275, 0.00459902", \
            "0.00457079, 0.00455104, 0.00458006, 0.00459349, 0.00459683, 0.0045951, 0.00459288", \
            "0.00459071, 0.0045898, 0.00458237, 0.00458421, 0.00458962, 0.00458971, 0.00458835", \
            "0.00458764, 0.00458747, 0.00458726, 0.00458616, 0.00458504, 0.00458639, 0.0045856", \
            "0.00458542, 0.00458534, 0.00458518, 0.00458501, 0.00458472, 0.00458408, 0.00458381", \
            "0.00458341, 0.00458341, 0.00458337, 0.0045833, 0.00458305, 0.00458283, 0.00458237" \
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
            "-0.000446279, -0.000379945, -0.000351458, -0.000345692, -0.000344967, -0.000345056, -0.000346764", \
            "-0.000568715, -0.000470058, -0.000410479, -0.00038659, -0.000377796, -0.000377324, -0.000379195", \
            "-0.000403676, -0.000435352, -0.000423892, -0.00040751, -0.000399713, -0.000397699, -0.000398395", \
            "-0.000411435, -0.000411827, -0.000415433, -0.000419844, -0.000415479, -0.000413457, -0.000413633", \
            "-0.000421921, -0.000422788, -0.000423709, -0.000424503, -0.000426608, -0.000425863, -0.000425937", \
            "-0.000430533, -0.00043107, -0.000432189, -0.000433406, -0.000434496, -0.000435813, -0.0004361", \
            "-0.00043951, -0.000439516, -0.00043968, -0.000440392, -0.000441845, -0.00044367, -0.000444644" \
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
            "0.00435814, 0.00431056, 0.00430299, 0.00433008, 0.00436707, 0.00439926, 0.00440931", \
            "0.00433069, 0.00437849, 0.00438979, 0.00439372, 0.00440066, 0.0044154, 0.00442521", \
            "0.0044026, 0.00439474, 0.00441754, 0.00442456, 0.00442999, 0.00443866, 0.00444389", \
            "0.00446902, 0.00446598, 0.00445524, 0.00445409, 0.00445567, 0.00445845, 0.00446027", \
            "0.00452, 0.00451287, 0.00450474, 0.00449608, 0.00448643, 0.00448008, 0.00447746", \
            "0.0045708, 0.0045617, 0.00454994, 0.00453822, 0.00452514, 0.00450765, 0.00449862", \
            "0.00461617, 0.00460689, 0.00459421, 0.0045807, 0.00456468, 0.00454215, 0.00452608" \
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
            "0.000290141, 0.000297714, 0.000318378, 0.000351132, 0.00039063, 0.000427826, 0.000440728", \
            "0.000236213, 0.000335193, 0.000391147, 0.000414962, 0.000429431, 0.000445852, 0.000456866", \
            "0.000450353, 0.000412225, 0.000432906, 0.000448364, 0.000458111, 0.000468034, 0.000474183", \
            "0.000491289, 0.000490721, 0.000482769, 0.000477133, 0.000479954, 0.000483779, 0.000486503", \
            "0.000513067, 0.000511018, 0.00050853, 0.000505526, 0.000499521, 0.000497168, 0.000496796", \
            "0.000533065, 0.000530386, 0.000526691, 0.000522852, 0.000518326, 0.000510984, 0.000507427", \
            "0.00055069, 0.000547945, 0.000543915, 0.00053947, 0.000534029, 0.000525962, 0.000519691" \
          );
        }
      }
    }
    pin (Y2) {
      direction : output;
      function : "!A1";
      three_state : "A1 ^ A2";
      capacitance : 0.00276638;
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
            "0.0367082, 0.0473896, 0.0687181, 0.104244, 0.175276, 0.388348, 0.743444", \
            "0.0475005, 0.0581678, 0.0794854, 0.114999, 0.186019, 0.399065, 0.754134", \
            "0.0607854, 0.0735605, 0.0957773, 0.13133, 0.202369, 0.415425, 0.770489", \
            "0.0772132, 0.0945911, 0.123116, 0.162879, 0.234293, 0.447486, 0.802594", \
            "0.0915982, 0.117941, 0.15865, 0.211312, 0.295535, 0.511057, 0.866428", \
            "0.0873104, 0.129778, 0.193177, 0.270699, 0.385316, 0.636001, 0.993307", \
            "0.0224414, 0.0927562, 0.195886, 0.318397, 0.49041, 0.830584, 1.24202" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0264018, 0.0412829, 0.0710203, 0.120564, 0.219634, 0.516808, 1.01205", \
            "0.0274599, 0.0415837, 0.0710163, 0.120541, 0.219595, 0.516736, 1.01196", \
            "0.0341421, 0.0468054, 0.0735823, 0.120913, 0.219583, 0.516714, 1.01192", \
            "0.0475611, 0.0619121, 0.08772, 0.129714, 0.221813, 0.516702, 1.0119", \
            "0.0735516, 0.0907846, 0.119734, 0.162359, 0.243598, 0.519323, 1.01189", \
            "0.120999, 0.144108, 0.180012, 0.228579, 0.313174, 0.557505, 1.01847", \
            "0.205458, 0.238968, 0.288481, 0.350275, 0.448159, 0.695253, 1.09922" \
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
            "0.0312862, 0.0397309, 0.0565992, 0.0846989, 0.140888, 0.309433, 0.590317", \
            "0.0429931, 0.0514676, 0.0683337, 0.0964289, 0.152606, 0.321124, 0.601977", \
            "0.0577551, 0.0686074, 0.0870017, 0.115161, 0.171375, 0.339911, 0.620762", \
            "0.0774681, 0.0931298, 0.117959, 0.151304, 0.208498, 0.377198, 0.658101", \
            "0.0984652, 0.123255, 0.160566, 0.207146, 0.278632, 0.451363, 0.732548", \
            "0.107754, 0.148872, 0.209053, 0.280806, 0.383248, 0.595668, 0.880719", \
            "0.069901, 0.139661, 0.240095, 0.357001, 0.517167, 0.82024, 1.1677" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.019566, 0.030832, 0.0533376, 0.0908338, 0.165811, 0.390708, 0.765492", \
            "0.0210902, 0.0314758, 0.0533432, 0.0908124, 0.165765, 0.390633, 0.765399", \
            "0.0277664, 0.0374401, 0.0567191, 0.0916501, 0.165757, 0.39061, 0.765363", \
            "0.0413227, 0.0525404, 0.071892, 0.102029, 0.169209, 0.3906, 0.765345", \
            "0.0671251, 0.0814916, 0.104224, 0.136093, 0.194354, 0.395237, 0.765335", \
            "0.114318, 0.134692, 0.164649, 0.202795, 0.265957, 0.440078, 0.776318", \
            "0.199631, 0.230307, 0.273593, 0.324931, 0.401759, 0.584606, 0.870487" \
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
            "0.0392212, 0.0503699, 0.0721034, 0.107873, 0.179064, 0.392243, 0.747375", \
            "0.0508789, 0.0618571, 0.0834891, 0.119223, 0.190399, 0.403559, 0.758669", \
            "0.0674166, 0.0807158, 0.102416, 0.138032, 0.209135, 0.422244, 0.777331", \
            "0.0861898, 0.105661, 0.136264, 0.175634, 0.246558, 0.459502, 0.814521", \
            "0.101596, 0.131219, 0.177011, 0.234748, 0.320942, 0.534069, 0.888872", \
            "0.0964705, 0.142641, 0.21311, 0.300493, 0.427897, 0.683449, 1.03784", \
            "0.0277893, 0.101157, 0.211868, 0.347272, 0.541354, 0.918908, 1.33628" \
          );
        }
        rise_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0266197, 0.0414197, 0.0710967, 0.120612, 0.219664, 0.516821, 1.01206", \
            "0.0269038, 0.0413385, 0.0710474, 0.120565, 0.21961, 0.516745, 1.01196", \
            "0.0355729, 0.0471539, 0.073134, 0.120543, 0.219589, 0.516717, 1.01193", \
            "0.0509638, 0.0667374, 0.0913543, 0.130993, 0.221132, 0.516702, 1.0119", \
            "0.077745, 0.0994857, 0.132553, 0.175204, 0.249726, 0.518283, 1.01189", \
            "0.123773, 0.155645, 0.202147, 0.258874, 0.344572, 0.568648, 1.01699", \
            "0.203165, 0.25164, 0.320208, 0.40059, 0.515727, 0.758472, 1.12573" \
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
            "0.03374, 0.0426191, 0.0598602, 0.0881863, 0.144522, 0.313167, 0.594085", \
            "0.0463953, 0.0550879, 0.072227, 0.100521, 0.156844, 0.32547, 0.606363", \
            "0.0636494, 0.0748343, 0.0927539, 0.120911, 0.177152, 0.345721, 0.626587", \
            "0.0852807, 0.101884, 0.127943, 0.161481, 0.217717, 0.386083, 0.666871", \
            "0.107807, 0.133488, 0.1731, 0.222802, 0.296487, 0.466902, 0.74741", \
            "0.118185, 0.159099, 0.221336, 0.297958, 0.408624, 0.627812, 0.908887", \
            "0.0807675, 0.147446, 0.247721, 0.369275, 0.541344, 0.87052, 1.22893" \
          );
        }
        fall_transition (delay_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
          values ( \
            "0.0197502, 0.0309495, 0.0534093, 0.0908806, 0.165842, 0.390724, 0.7655", \
            "0.0205978, 0.0309766, 0.0533623, 0.0908335, 0.165782, 0.390645, 0.765407", \
            "0.0285809, 0.0375803, 0.0563868, 0.0911666, 0.165764, 0.390616, 0.765367", \
            "0.0426131, 0.0552727, 0.0750537, 0.103369, 0.168935, 0.390601, 0.765346", \
            "0.0672106, 0.0854648, 0.112533, 0.146215, 0.200509, 0.395016, 0.765332", \
            "0.110098, 0.137818, 0.177279, 0.223901, 0.291731, 0.452705, 0.777022", \
            "0.185733, 0.229331, 0.28935, 0.357419, 0.451559, 0.641342, 0.900335" \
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
            "0.0203776, 0.0432038, 0.0834643, 0.0503102, 0.0691294, 0.11522, 0.209536" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0112087, 0.048607, 0.0512185, 0.0976219, 0.196254, 0.395328, 0.794198" \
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
            "0.0180216, 0.0418233, 0.0224255, 0.0210086, 0.0269325, 0.0403898, 0.067931" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.018438, 0.0276415, 0.0486072, 0.0959369, 0.191912, 0.384392, 0.769454" \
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
            "0.0296852, 0.0488269, 0.0834467, 0.0694755, 0.0754329, 0.115596, 0.201093" \
          );
        }
        fall_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.00303846, 0.0433562, 0.0629316, 0.0968298, 0.196195, 0.401893, 0.816813" \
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
            "0.0264603, 0.045212, 0.0541625, 0.0297721, 0.0310441, 0.0398246, 0.0595094" \
          );
        }
        rise_transition (disable_table) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          values ( \
            "0.0144064, 0.0496916, 0.0509268, 0.0967878, 0.19489, 0.393236, 0.790979" \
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
            "0.00455858, 0.00459666, 0.00459924, 0.00459216, 0.00458779, 0.00458446, 0.00458067", \
            "0.00448257, 0.00456072, 0.00459609, 0.00460658, 0.00460753, 0.00460275, 0.00459902", \
            "0.00457079, 0.00455104, 0.00458006, 0.00459349, 0.00459683, 0.0045951, 0.00459288", \
            "0.00459071, 0.0045898, 0.00458237, 0.00458421, 0.00458962, 0.00458971, 0.00458835", \
            "0.00458764, 0.00458747, 0.00458726, 0.00458616, 0.00458504, 0.00458639, 0.0045856", \
            "0.00458542, 0.00458534, 0.00458518, 0.00458501, 0.00458472, 0.00458408, 0.00458381", \
            "0.00458341, 0.00458341, 0.00458337, 0.0045833, 0.00458305, 0.00458283, 0.00458237" \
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
            "-0.000446279, -0.000379945, -0.000351458, -0.000345692, -0.000344967, -0.000345056, -0.000346764", \
            "-0.000568715, -0.000470058, -0.000410479, -0.00038659, -0.000377796, -0.000377324, -0.000379195", \
            "-0.000403676, -0.000435352, -0.000423892, -0.00040751, -0.000399713, -0.000397699, -0.000398395", \
            "-0.000411435, -0.000411827, -0.000415433, -0.000419844, -0.000415479, -0.000413457, -0.000413633", \
            "-0.000421921, -0.000422788, -0.000423709, -0.000424503, -0.000426608, -0.000425863, -0.000425937", \
            "-0.000430533, -0.00043107, -0.000432189, -0.000433406, -0.000434496, -0.000435813, -0.0004361", \
            "-0.00043951, -0.000439516, -0.00043968, -0.000440392, -0.000441845, -0.00044367, -0.000444644" \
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
            "0.00435814, 0.00431056, 0.00430299, 0.00433008, 0.00436707, 0.00439926, 0.00440931", \
            "0.00433069, 0.00437849, 0.00438979, 0.00439372, 0.00440066, 0.0044154, 0.00442521", \
            "0.0044026, 0.00439474, 0.00441754, 0.00442456, 0.00442999, 0.00443866, 0.00444389", \
            "0.00446902, 0.00446598, 0.00445524, 0.00445409, 0.00445567, 0.00445845, 0.00446027", \
            "0.00452, 0.00451287, 0.00450474, 0.00449608, 0.00448643, 0.00448008, 0.00447746", \
            "0.0045708, 0.0045617, 0.00454994, 0.00453822, 0.00452514, 0.00450765, 0.00449862", \
            "0.00461617, 0.00460689, 0.00459421, 0.0045807, 0.00456468, 0.00454215, 0.00452608" \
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
            "0.000290141, 0.000297714, 0.000318378, 0.000351132, 0.00039063, 0.000427826, 0.000440728", \
            "0.000236213, 0.000335193, 0.000391147, 0.000414962, 0.000429431, 0.000445852, 0.000456866", \
            "0.000450353, 0.000412225, 0.000432906, 0.000448364, 0.000458111, 0.000468034, 0.000474183", \
            "0.000491289, 0.000490721, 0.000482769, 0.000477133, 0.000479954, 0.000483779, 0.000486503", \
            "0.000513067, 0.000511018, 0.00050853, 0.000505526, 0.000499521, 0.000497168, 0.000496796", \
            "0.000533065, 0.000530386, 0.000526691, 0.000522852, 0.000518326, 0.000510984, 0.000507427", \
            "0.00055069, 0.000547945, 0.000543915, 0.00053947, 0.000534029, 0.000525962, 0.000519691" \
          );
        }
      }
    }
  }
}
