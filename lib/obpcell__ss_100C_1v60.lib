library (obpcell__ss_100C_1v60) {
  comment : "obpcell, characterised with ngspice on Magic R+C extracted netlists" ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 100 ;
  nom_voltage : 1.6 ;
  operating_conditions (ss_100C_1v60) {
    process : 1 ;
    temperature : 100 ;
    voltage : 1.6 ;
  }
  default_operating_conditions : ss_100C_1v60 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_cell_leakage_power : 0 ;
  default_fanout_load : 1 ;
  default_inout_pin_cap : 0 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_leakage_power_density : 0 ;
  default_max_transition : 0.8 ;
  voltage_map (VPWR, 1.6) ;
  voltage_map (VGND, 0) ;
  voltage_map (VPB, 1.6) ;
  voltage_map (VNB, 0) ;
  lu_table_template (del_7x7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8") ;
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1") ;
  }
  power_lut_template (pwr_7x7) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8") ;
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1") ;
  }
  cell (obpcell__inv_1) {
    area : 7.5072 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 1.4174 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0093473 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.8254 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0031393 ;
      rise_capacitance : 0.0031393 ;
      fall_capacitance : 0.0031393 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_7x7) {
          values ( \
            "0.031655, 0.043744, 0.0669, 0.10479, 0.18007, 0.4054, 0.78072", \
            "0.034998, 0.047149, 0.070487, 0.10854, 0.18396, 0.40938, 0.78474", \
            "0.046635, 0.058509, 0.081846, 0.12008, 0.19573, 0.42138, 0.79685", \
            "0.062941, 0.078261, 0.10182, 0.13992, 0.21564, 0.4415, 0.81708", \
            "0.082754, 0.10563, 0.13941, 0.1807, 0.25609, 0.48192, 0.8576", \
            "0.10532, 0.13894, 0.18932, 0.25058, 0.33854, 0.56358, 0.93906", \
            "0.12919, 0.17631, 0.24933, 0.34021, 0.47126, 0.72886, 1.1032" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.02864, 0.045436, 0.079113, 0.13529, 0.24765, 0.58476, 1.1466", \
            "0.02863, 0.045429, 0.079114, 0.13529, 0.24766, 0.58476, 1.1466", \
            "0.030955, 0.045822, 0.079111, 0.13529, 0.24765, 0.58476, 1.1466", \
            "0.044266, 0.055102, 0.082532, 0.1353, 0.24765, 0.58476, 1.1466", \
            "0.066233, 0.08143, 0.1045, 0.14729, 0.24898, 0.58476, 1.1466", \
            "0.099668, 0.12235, 0.15547, 0.1965, 0.27798, 0.58538, 1.1466", \
            "0.14858, 0.18284, 0.23324, 0.29321, 0.38007, 0.63141, 1.1487" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.024585, 0.032734, 0.048382, 0.074055, 0.12513, 0.27806, 0.53284", \
            "0.028308, 0.036589, 0.052393, 0.078172, 0.12932, 0.2823, 0.53709", \
            "0.040267, 0.048682, 0.064656, 0.090622, 0.14193, 0.29504, 0.54989", \
            "0.05512, 0.067374, 0.085663, 0.11166, 0.16308, 0.31634, 0.57124", \
            "0.075308, 0.093285, 0.12027, 0.15351, 0.20571, 0.35901, 0.61397", \
            "0.10248, 0.12864, 0.16815, 0.21696, 0.28804, 0.44487, 0.69971", \
            "0.13858, 0.17625, 0.23354, 0.30479, 0.40891, 0.61547, 0.87195" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.01738, 0.027605, 0.048122, 0.082355, 0.15082, 0.35624, 0.69862", \
            "0.01737, 0.027599, 0.048133, 0.082353, 0.15082, 0.35624, 0.69862", \
            "0.020227, 0.028722, 0.048107, 0.082353, 0.15082, 0.35624, 0.69862", \
            "0.030262, 0.038153, 0.053288, 0.083498, 0.15082, 0.35624, 0.69862", \
            "0.046448, 0.05742, 0.074446, 0.098332, 0.15555, 0.35624, 0.69862", \
            "0.072597, 0.088198, 0.11189, 0.142, 0.18978, 0.36237, 0.69862", \
            "0.11558, 0.13785, 0.17149, 0.21365, 0.27694, 0.42255, 0.71317" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.0074305, 0.007553, 0.0076429, 0.007692, 0.0077224, 0.0077427, 0.0076384", \
            "0.0072776, 0.0074202, 0.0075517, 0.007635, 0.0076912, 0.007731, 0.007632", \
            "0.0071058, 0.0072194, 0.0073688, 0.0074974, 0.007604, 0.0076909, 0.0076032", \
            "0.0070766, 0.0071336, 0.0072384, 0.0073635, 0.0074984, 0.0076336, 0.0075568", \
            "0.0072068, 0.0072009, 0.007223, 0.0072846, 0.0073934, 0.0075541, 0.0074736", \
            "0.0076432, 0.0075641, 0.0074806, 0.0074269, 0.0074197, 0.007504, 0.0073248", \
            "0.0087197, 0.0085385, 0.008312, 0.0080928, 0.0078733, 0.0076845, 0.006984" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.00055942, -0.00046466, -0.00040016, -0.00036724, -0.00034739, -0.00033426, -0.00033038", \
            "-0.00071608, -0.00058175, -0.0004731, -0.00041067, -0.0003714, -0.00034518, -0.00033671", \
            "-0.00096637, -0.0008106, -0.00064211, -0.0005244, -0.00043909, -0.0003761, -0.00035354", \
            "-0.001114, -0.00099021, -0.00081728, -0.00066237, -0.00052983, -0.00041978, -0.00037701", \
            "-0.0011344, -0.0010791, -0.00096349, -0.00081744, -0.00065515, -0.00048927, -0.00041588", \
            "-0.0008753, -0.0009264, -0.00093357, -0.00087805, -0.00075832, -0.0005723, -0.0004679", \
            "1.4051e-05, -0.00021176, -0.00043757, -0.00058104, -0.00064092, -0.00057844, -0.00049019" );
        }
      }
    }
  }
  cell (obpcell__inv_2) {
    area : 9.384 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 2.8312 ;
    leakage_power () {
      when : "!A" ;
      value : 0.015707 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 5.6467 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0057562 ;
      rise_capacitance : 0.0057562 ;
      fall_capacitance : 0.0057562 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.1 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_7x7) {
          values ( \
            "0.024336, 0.030877, 0.043084, 0.06262, 0.10099, 0.21524, 0.40531", \
            "0.02777, 0.034217, 0.046491, 0.066182, 0.10473, 0.21914, 0.40927", \
            "0.039326, 0.045906, 0.057862, 0.077535, 0.11625, 0.23096, 0.42125", \
            "0.051429, 0.061621, 0.077394, 0.097514, 0.13606, 0.25088, 0.44132", \
            "0.065551, 0.080687, 0.10418, 0.13359, 0.17676, 0.2912, 0.48164", \
            "0.080657, 0.10228, 0.1367, 0.18042, 0.24455, 0.37317, 0.56309", \
            "0.095684, 0.12503, 0.17309, 0.23616, 0.33092, 0.51907, 0.72776" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.019227, 0.027869, 0.045184, 0.074051, 0.13178, 0.30497, 0.59362", \
            "0.019151, 0.027854, 0.045171, 0.074049, 0.13178, 0.30497, 0.59362", \
            "0.024, 0.030491, 0.045691, 0.074034, 0.13178, 0.30497, 0.59362", \
            "0.036776, 0.044006, 0.055226, 0.078373, 0.13193, 0.30497, 0.59362", \
            "0.055063, 0.065273, 0.081226, 0.10155, 0.14489, 0.30502, 0.59362", \
            "0.082398, 0.097794, 0.12141, 0.15073, 0.19479, 0.32633, 0.5943", \
            "0.12336, 0.14555, 0.18086, 0.22512, 0.28888, 0.41859, 0.64059" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.019486, 0.023836, 0.031973, 0.045051, 0.070796, 0.14756, 0.27531", \
            "0.023179, 0.02758, 0.035856, 0.049063, 0.074915, 0.15176, 0.27955", \
            "0.034022, 0.039477, 0.048013, 0.061347, 0.087387, 0.16443, 0.29229", \
            "0.045922, 0.053937, 0.066471, 0.082325, 0.10845, 0.18564, 0.31359", \
            "0.061856, 0.073553, 0.091945, 0.1153, 0.14988, 0.22829, 0.35628", \
            "0.082976, 0.0999, 0.12666, 0.16084, 0.21163, 0.31359, 0.44214", \
            "0.11063, 0.13484, 0.17335, 0.22286, 0.29696, 0.44625, 0.61241" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.011432, 0.016647, 0.026993, 0.04424, 0.07873, 0.18223, 0.35471", \
            "0.011374, 0.016617, 0.026987, 0.044232, 0.078734, 0.18223, 0.35471", \
            "0.016247, 0.019742, 0.028212, 0.044282, 0.078733, 0.18223, 0.35471", \
            "0.024732, 0.029767, 0.037909, 0.050311, 0.08023, 0.18223, 0.35471", \
            "0.038593, 0.045705, 0.056931, 0.071663, 0.0959, 0.18457, 0.35471", \
            "0.061384, 0.071524, 0.087455, 0.10793, 0.13924, 0.21322, 0.36116", \
            "0.099576, 0.11407, 0.13678, 0.1658, 0.20958, 0.30139, 0.422" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.012322, 0.012577, 0.012817, 0.012972, 0.013076, 0.013151, 0.013178", \
            "0.01205, 0.012283, 0.012565, 0.012791, 0.012967, 0.013104, 0.013155", \
            "0.011829, 0.011964, 0.012187, 0.012439, 0.012704, 0.012967, 0.013082", \
            "0.011877, 0.011925, 0.012033, 0.012204, 0.012454, 0.012793, 0.012976", \
            "0.012237, 0.012203, 0.012184, 0.01221, 0.012322, 0.012607, 0.012834", \
            "0.013227, 0.013094, 0.012925, 0.012769, 0.012639, 0.012626, 0.012755", \
            "0.015551, 0.015272, 0.014891, 0.014486, 0.014009, 0.013413, 0.013139" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0024916, -0.002287, -0.0021047, -0.0019963, -0.0019275, -0.0018806, -0.0018643", \
            "-0.0028387, -0.00259, -0.0023262, -0.0021418, -0.0020116, -0.0019182, -0.0018849", \
            "-0.003278, -0.0030616, -0.0027547, -0.0024695, -0.0022263, -0.0020223, -0.0019421", \
            "-0.0034699, -0.00333, -0.0030872, -0.0027983, -0.0024838, -0.0021628, -0.0020207", \
            "-0.0033701, -0.0033426, -0.0032407, -0.0030545, -0.0027662, -0.0023634, -0.0021438", \
            "-0.0026587, -0.0027936, -0.0029115, -0.0029428, -0.0028513, -0.0025415, -0.0022849", \
            "-0.00059586, -0.00097325, -0.0014519, -0.0018723, -0.0022102, -0.0023615, -0.0022654" );
        }
      }
    }
  }
  cell (obpcell__buf_2) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 3.5654 ;
    leakage_power () {
      when : "!A" ;
      value : 5.6511 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.4796 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0023608 ;
      rise_capacitance : 0.0023608 ;
      fall_capacitance : 0.0023608 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (del_7x7) {
          values ( \
            "0.10234, 0.11159, 0.12702, 0.14917, 0.18936, 0.30454, 0.4949", \
            "0.10648, 0.11574, 0.13116, 0.15331, 0.19351, 0.30869, 0.49905", \
            "0.1191, 0.12835, 0.14376, 0.1659, 0.20609, 0.3213, 0.51167", \
            "0.14059, 0.14982, 0.16518, 0.18726, 0.22742, 0.34267, 0.53309", \
            "0.18336, 0.1926, 0.20794, 0.22997, 0.27009, 0.38539, 0.5759", \
            "0.25146, 0.26227, 0.27923, 0.30239, 0.34317, 0.45848, 0.64897", \
            "0.34704, 0.36075, 0.38145, 0.40764, 0.45054, 0.5667, 0.75729" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.030931, 0.039063, 0.054865, 0.081405, 0.1363, 0.30707, 0.59537", \
            "0.030941, 0.039074, 0.054859, 0.081397, 0.1363, 0.30706, 0.59537", \
            "0.03095, 0.039082, 0.054869, 0.081414, 0.1363, 0.30707, 0.59537", \
            "0.030933, 0.039085, 0.054916, 0.081464, 0.13633, 0.30707, 0.59537", \
            "0.032064, 0.039983, 0.055558, 0.081875, 0.13652, 0.30709, 0.59537", \
            "0.040019, 0.04753, 0.061851, 0.086498, 0.13902, 0.30756, 0.59539", \
            "0.05248, 0.061033, 0.075093, 0.09752, 0.1462, 0.3101, 0.5962" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.1234, 0.13229, 0.14665, 0.16597, 0.19796, 0.28005, 0.40903", \
            "0.12725, 0.13614, 0.15051, 0.16983, 0.20182, 0.28391, 0.41289", \
            "0.13912, 0.148, 0.16235, 0.18167, 0.21367, 0.29578, 0.42476", \
            "0.15946, 0.16831, 0.18262, 0.20192, 0.23394, 0.31609, 0.4451", \
            "0.20058, 0.20938, 0.22364, 0.24294, 0.27502, 0.3573, 0.48639", \
            "0.26844, 0.27825, 0.29384, 0.31447, 0.3479, 0.43106, 0.56028", \
            "0.35483, 0.36673, 0.38529, 0.4091, 0.44622, 0.53403, 0.66507" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.02853, 0.03484, 0.045981, 0.062919, 0.095243, 0.19279, 0.36128", \
            "0.028533, 0.034826, 0.04598, 0.062916, 0.09524, 0.19279, 0.36128", \
            "0.028532, 0.034847, 0.045986, 0.062934, 0.095242, 0.19279, 0.36128", \
            "0.028537, 0.03488, 0.046039, 0.062992, 0.095286, 0.19279, 0.36129", \
            "0.028817, 0.035171, 0.046327, 0.063243, 0.095446, 0.19284, 0.3613", \
            "0.034877, 0.041167, 0.052083, 0.068411, 0.099315, 0.19437, 0.36168", \
            "0.046531, 0.053374, 0.064652, 0.080883, 0.11108, 0.20299, 0.36619" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.0096773, 0.0097722, 0.0099485, 0.010171, 0.010421, 0.010672, 0.010779", \
            "0.0096427, 0.0097364, 0.0099128, 0.010136, 0.010389, 0.010641, 0.010747", \
            "0.0095543, 0.0096478, 0.0098195, 0.010036, 0.010288, 0.010549, 0.010659", \
            "0.0094592, 0.0095444, 0.0096962, 0.0098893, 0.010128, 0.010407, 0.010538", \
            "0.0094105, 0.0094566, 0.0095546, 0.009699, 0.0099074, 0.010207, 0.010376", \
            "0.0095506, 0.0095477, 0.0095776, 0.0096538, 0.0098006, 0.010076, 0.010272", \
            "0.010077, 0.010017, 0.0099674, 0.0099571, 0.010009, 0.010199, 0.010387" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.014461, 0.014597, 0.014838, 0.015107, 0.015373, 0.015619, 0.01572", \
            "0.014423, 0.014559, 0.0148, 0.015072, 0.015339, 0.015585, 0.015685", \
            "0.014344, 0.014477, 0.014711, 0.014979, 0.015249, 0.015501, 0.015604", \
            "0.014268, 0.014386, 0.014602, 0.014852, 0.015125, 0.015396, 0.015513", \
            "0.014182, 0.014269, 0.014439, 0.014662, 0.014936, 0.015258, 0.015415", \
            "0.01432, 0.014341, 0.014433, 0.014594, 0.014837, 0.01519, 0.015395", \
            "0.014928, 0.014848, 0.014824, 0.014885, 0.015048, 0.015372, 0.01561" );
        }
      }
    }
  }
  cell (obpcell__buf_4) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 4.2627 ;
    leakage_power () {
      when : "!A" ;
      value : 5.6864 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.8389 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0029256 ;
      rise_capacitance : 0.0029256 ;
      fall_capacitance : 0.0029256 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      max_capacitance : 0.1 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (del_7x7) {
          values ( \
            "0.085828, 0.092933, 0.10525, 0.12349, 0.15718, 0.25409, 0.41391", \
            "0.089863, 0.096966, 0.10928, 0.12752, 0.16121, 0.25814, 0.41797", \
            "0.1022, 0.1093, 0.1216, 0.1398, 0.17346, 0.27042, 0.43028", \
            "0.12322, 0.13028, 0.1425, 0.1606, 0.19417, 0.29116, 0.45113", \
            "0.16232, 0.16959, 0.18196, 0.20007, 0.23357, 0.33052, 0.49059", \
            "0.21879, 0.22717, 0.24084, 0.25998, 0.29414, 0.39125, 0.55123", \
            "0.29536, 0.30589, 0.32236, 0.34383, 0.37963, 0.47719, 0.63735" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.02728, 0.034081, 0.0475, 0.070162, 0.11681, 0.26079, 0.50298", \
            "0.02729, 0.034069, 0.047497, 0.070165, 0.11682, 0.26079, 0.50298", \
            "0.027262, 0.034077, 0.047499, 0.070176, 0.11683, 0.26079, 0.50298", \
            "0.027308, 0.034125, 0.047585, 0.070238, 0.11686, 0.26079, 0.50298", \
            "0.029674, 0.036128, 0.049022, 0.071112, 0.11722, 0.26084, 0.50298", \
            "0.036628, 0.042774, 0.054832, 0.075675, 0.12012, 0.26165, 0.50307", \
            "0.047792, 0.054491, 0.066161, 0.08515, 0.12627, 0.264, 0.50416" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.10244, 0.10845, 0.11828, 0.13147, 0.15295, 0.20607, 0.28661", \
            "0.10611, 0.11212, 0.12195, 0.13515, 0.15664, 0.20976, 0.2903", \
            "0.11767, 0.12367, 0.13348, 0.14667, 0.16817, 0.2213, 0.30185", \
            "0.13775, 0.14371, 0.15348, 0.16666, 0.18818, 0.24136, 0.32194", \
            "0.17777, 0.18377, 0.19358, 0.20682, 0.22845, 0.28182, 0.36248", \
            "0.23693, 0.24399, 0.25531, 0.27018, 0.29372, 0.34935, 0.43056", \
            "0.30998, 0.31875, 0.33267, 0.35051, 0.37762, 0.43805, 0.52206" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.023327, 0.027335, 0.034474, 0.045242, 0.065343, 0.12421, 0.22508", \
            "0.023327, 0.027336, 0.034473, 0.045227, 0.065343, 0.12421, 0.22508", \
            "0.023342, 0.027354, 0.034483, 0.045263, 0.065368, 0.12421, 0.22508", \
            "0.023362, 0.027388, 0.034556, 0.045322, 0.065408, 0.12423, 0.22508", \
            "0.024462, 0.028345, 0.035319, 0.045928, 0.065812, 0.12439, 0.22514", \
            "0.031632, 0.035646, 0.042589, 0.052899, 0.072056, 0.12835, 0.22681", \
            "0.043482, 0.047997, 0.055429, 0.065825, 0.084392, 0.13857, 0.23403" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.012281, 0.012413, 0.012645, 0.012956, 0.013336, 0.013751, 0.013934", \
            "0.012221, 0.012349, 0.012582, 0.01289, 0.013273, 0.013696, 0.01388", \
            "0.012073, 0.012201, 0.012424, 0.012715, 0.013083, 0.013519, 0.01372", \
            "0.011928, 0.012034, 0.012221, 0.012465, 0.012792, 0.013246, 0.013494", \
            "0.011861, 0.011919, 0.012037, 0.012212, 0.012482, 0.012929, 0.013232", \
            "0.01209, 0.012098, 0.012141, 0.012234, 0.012417, 0.012797, 0.013117", \
            "0.012966, 0.012918, 0.012878, 0.012876, 0.012943, 0.013192, 0.013475" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.019154, 0.019324, 0.019621, 0.019946, 0.02027, 0.020568, 0.02069", \
            "0.019078, 0.019247, 0.019544, 0.01987, 0.020196, 0.020496, 0.020617", \
            "0.018936, 0.019098, 0.019382, 0.0197, 0.02003, 0.020341, 0.020469", \
            "0.018813, 0.018956, 0.019203, 0.0195, 0.019834, 0.02018, 0.020335", \
            "0.018755, 0.018849, 0.019037, 0.019293, 0.019626, 0.02004, 0.020252", \
            "0.019133, 0.019146, 0.019237, 0.019412, 0.019695, 0.020135, 0.020403", \
            "0.020357, 0.020254, 0.0202, 0.02025, 0.020425, 0.020812, 0.021108" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1) {
    area : 7.5072 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 3.348e-08 ;
    leakage_power () {
      value : 3.348e-08 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (HI) {
      direction : output ;
      function : "1" ;
      max_capacitance : 0.1 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
  }
  cell (obpcell__tielo_1) {
    area : 7.5072 ;
    cell_footprint : "tielo" ;
    cell_leakage_power : 1.9378e-05 ;
    leakage_power () {
      value : 1.9378e-05 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
      max_capacitance : 0.1 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
  }
  cell (obpcell__tap_2) {
    area : 3.7536 ;
    cell_footprint : "tap" ;
    cell_leakage_power : 2.2737e-05 ;
    leakage_power () {
      value : 2.2737e-05 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
  }
  cell (obpcell__fill_1) {
    area : 1.8768 ;
    cell_footprint : "fill" ;
    cell_leakage_power : -1.7341e-10 ;
    leakage_power () {
      value : -1.7341e-10 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
  }
  cell (obpcell__fill_2) {
    area : 3.7536 ;
    cell_footprint : "fill" ;
    cell_leakage_power : -1.7328e-10 ;
    leakage_power () {
      value : -1.7328e-10 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
  }
  cell (obpcell__decap_7) {
    area : 13.138 ;
    cell_footprint : "decap" ;
    cell_leakage_power : 5.1085e-10 ;
    leakage_power () {
      value : 5.1085e-10 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
  }
}
