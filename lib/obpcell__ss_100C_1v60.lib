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
    area : 5.6304 ;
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
      capacitance : 0.0029187 ;
      rise_capacitance : 0.0029187 ;
      fall_capacitance : 0.0029187 ;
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
            "0.033949, 0.045774, 0.068684, 0.10632, 0.18118, 0.40529, 0.77862", \
            "0.037338, 0.049248, 0.072323, 0.1101, 0.18508, 0.40928, 0.78265", \
            "0.048927, 0.060655, 0.083765, 0.12172, 0.19691, 0.42132, 0.79478", \
            "0.066394, 0.080744, 0.10378, 0.14162, 0.21688, 0.44148, 0.81505", \
            "0.088202, 0.10964, 0.14208, 0.18249, 0.25742, 0.48199, 0.85564", \
            "0.11355, 0.14521, 0.19365, 0.25345, 0.34004, 0.56381, 0.93725", \
            "0.14084, 0.18555, 0.25605, 0.34488, 0.47405, 0.72939, 1.1016" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.032434, 0.049035, 0.082334, 0.13785, 0.24889, 0.58204, 1.1373", \
            "0.032431, 0.049044, 0.082334, 0.13785, 0.24889, 0.58204, 1.1373", \
            "0.034226, 0.049265, 0.082324, 0.13784, 0.24889, 0.58204, 1.1373", \
            "0.0465, 0.057823, 0.085397, 0.13785, 0.24889, 0.58204, 1.1373", \
            "0.070146, 0.084315, 0.10668, 0.14935, 0.25013, 0.58204, 1.1373", \
            "0.10562, 0.12673, 0.15834, 0.19801, 0.27872, 0.58263, 1.1373", \
            "0.15753, 0.18969, 0.23787, 0.29601, 0.3808, 0.6285, 1.1394" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.026199, 0.034231, 0.04982, 0.075469, 0.12653, 0.27944, 0.53419", \
            "0.029982, 0.038132, 0.053855, 0.079599, 0.13073, 0.28369, 0.53846", \
            "0.042115, 0.050277, 0.066159, 0.092074, 0.14335, 0.29644, 0.55125", \
            "0.058011, 0.06954, 0.08718, 0.11313, 0.16452, 0.31774, 0.57262", \
            "0.079701, 0.096634, 0.12265, 0.15519, 0.20716, 0.36042, 0.61535", \
            "0.10903, 0.13371, 0.17182, 0.21959, 0.28982, 0.44629, 0.70109", \
            "0.14817, 0.18376, 0.23907, 0.30884, 0.4117, 0.61707, 0.87334" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.019825, 0.030055, 0.050566, 0.084784, 0.15324, 0.35861, 0.70091", \
            "0.019814, 0.030056, 0.050561, 0.084782, 0.15324, 0.35861, 0.70091", \
            "0.022148, 0.030926, 0.050553, 0.084783, 0.15324, 0.35861, 0.70091", \
            "0.032387, 0.039843, 0.055357, 0.085823, 0.15324, 0.35861, 0.70091", \
            "0.049391, 0.059781, 0.076314, 0.10025, 0.15778, 0.35861, 0.70091", \
            "0.076764, 0.091502, 0.11443, 0.14399, 0.19159, 0.36459, 0.70091", \
            "0.12148, 0.1425, 0.17502, 0.21637, 0.279, 0.42441, 0.71529" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.0079904, 0.008082, 0.0081546, 0.0081966, 0.0082237, 0.0082422, 0.0081568", \
            "0.0078482, 0.0079627, 0.0080722, 0.0081446, 0.008195, 0.0082317, 0.0081504", \
            "0.0076735, 0.0077729, 0.0079035, 0.0080178, 0.0081141, 0.0081941, 0.0081248", \
            "0.0076324, 0.007685, 0.0077803, 0.0078933, 0.008016, 0.0081406, 0.0080832", \
            "0.0077486, 0.0077445, 0.007765, 0.0078208, 0.0079197, 0.008067, 0.0080064", \
            "0.0081675, 0.0080959, 0.008017, 0.0079638, 0.0079523, 0.008025, 0.0078768", \
            "0.009218, 0.0090522, 0.0088374, 0.0086245, 0.0084069, 0.0082126, 0.0075888" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.00019614, -0.00012248, -6.7501e-05, -3.723e-05, -1.8112e-05, -5.1155e-06, -1.2277e-06", \
            "-0.00033598, -0.00022761, -0.00013433, -7.763e-05, -4.0375e-05, -1.4716e-05, -6.348e-06", \
            "-0.00057424, -0.00044147, -0.00029308, -0.00018506, -0.00010487, -4.4137e-05, -2.2039e-05", \
            "-0.00072711, -0.00061571, -0.0004596, -0.00031726, -0.00019282, -8.6812e-05, -4.5012e-05", \
            "-0.00076251, -0.00070888, -0.00060141, -0.00046598, -0.00031347, -0.00015448, -8.314e-05", \
            "-0.00052908, -0.00056983, -0.00057395, -0.00052245, -0.00041096, -0.00023449, -0.00013383", \
            "0.00031575, 0.00011595, -9.0857e-05, -0.00022745, -0.00028904, -0.00023588, -0.00015361" );
        }
      }
    }
  }
  cell (obpcell__inv_2) {
    area : 7.5072 ;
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
      capacitance : 0.0052879 ;
      rise_capacitance : 0.0052879 ;
      fall_capacitance : 0.0052879 ;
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
            "0.026145, 0.032397, 0.044288, 0.063514, 0.10141, 0.21439, 0.40238", \
            "0.029556, 0.035776, 0.047756, 0.06713, 0.10519, 0.21831, 0.40637", \
            "0.041377, 0.047425, 0.05919, 0.078567, 0.11679, 0.23019, 0.41839", \
            "0.054758, 0.064136, 0.079045, 0.09862, 0.1367, 0.2502, 0.43853", \
            "0.070764, 0.084759, 0.10702, 0.13539, 0.17754, 0.29067, 0.479", \
            "0.088295, 0.10848, 0.14125, 0.18355, 0.24626, 0.37294, 0.56071", \
            "0.10618, 0.13381, 0.17987, 0.24112, 0.334, 0.51972, 0.72599" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.022027, 0.030464, 0.047359, 0.075528, 0.13189, 0.30096, 0.58274", \
            "0.021993, 0.030448, 0.047349, 0.075526, 0.13189, 0.30096, 0.58274", \
            "0.026019, 0.032693, 0.047763, 0.075522, 0.13189, 0.30096, 0.58274", \
            "0.039294, 0.045537, 0.056763, 0.079594, 0.13202, 0.30096, 0.58274", \
            "0.058838, 0.068162, 0.083063, 0.10238, 0.14471, 0.30102, 0.58274", \
            "0.088219, 0.10236, 0.1245, 0.15243, 0.19461, 0.32229, 0.58346", \
            "0.13173, 0.15246, 0.18593, 0.22839, 0.29001, 0.41518, 0.63007" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.020811, 0.025021, 0.033067, 0.04609, 0.071809, 0.14855, 0.27627", \
            "0.024527, 0.028808, 0.036971, 0.050117, 0.075937, 0.15276, 0.28052", \
            "0.035815, 0.040872, 0.04914, 0.062414, 0.088413, 0.16543, 0.29327", \
            "0.048681, 0.056116, 0.06805, 0.083452, 0.10948, 0.18664, 0.31457", \
            "0.066005, 0.076894, 0.094425, 0.11709, 0.1511, 0.22928, 0.35724", \
            "0.089125, 0.10491, 0.13046, 0.16365, 0.21357, 0.31468, 0.44311", \
            "0.11958, 0.14221, 0.17903, 0.22715, 0.29999, 0.44799, 0.6135" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.013248, 0.018454, 0.028795, 0.046033, 0.080506, 0.18395, 0.35635", \
            "0.013214, 0.018434, 0.028792, 0.046025, 0.08051, 0.18395, 0.35635", \
            "0.017458, 0.021198, 0.029873, 0.046053, 0.08051, 0.18395, 0.35635", \
            "0.026643, 0.031373, 0.039147, 0.051791, 0.081907, 0.18395, 0.35635", \
            "0.041302, 0.047947, 0.058724, 0.073104, 0.097266, 0.18621, 0.35635", \
            "0.065217, 0.074678, 0.089924, 0.10988, 0.14074, 0.21459, 0.36269", \
            "0.105, 0.11851, 0.14022, 0.16848, 0.21161, 0.30275, 0.42327" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.013059, 0.013248, 0.013436, 0.013564, 0.013655, 0.013722, 0.013746", \
            "0.012779, 0.01297, 0.013205, 0.013398, 0.013554, 0.013679, 0.013726", \
            "0.01252, 0.012643, 0.012842, 0.013067, 0.013307, 0.013549, 0.013656", \
            "0.012537, 0.012584, 0.012685, 0.012842, 0.013072, 0.013386, 0.013557", \
            "0.012866, 0.012838, 0.012822, 0.012847, 0.012949, 0.013212, 0.013422", \
            "0.013818, 0.0137, 0.013545, 0.013396, 0.013266, 0.013242, 0.013355", \
            "0.016084, 0.015835, 0.015482, 0.015094, 0.014628, 0.014034, 0.013749" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0016907, -0.0015292, -0.0013763, -0.0012775, -0.0012108, -0.0011632, -0.0011462", \
            "-0.0020125, -0.0018095, -0.0015831, -0.0014154, -0.0012911, -0.0011982, -0.0011644", \
            "-0.0024645, -0.0022703, -0.0019964, -0.0017357, -0.0015021, -0.0013007, -0.0012198", \
            "-0.0026825, -0.0025516, -0.0023268, -0.0020583, -0.001758, -0.0014429, -0.0012998", \
            "-0.0026226, -0.0025893, -0.0024891, -0.0023128, -0.0020384, -0.0016451, -0.0014254", \
            "-0.0019712, -0.0020817, -0.0021811, -0.0022069, -0.0021208, -0.0018234, -0.0015698", \
            "2.6181e-06, -0.00033115, -0.0007656, -0.0011573, -0.0014822, -0.0016392, -0.0015509" );
        }
      }
    }
  }
  cell (obpcell__buf_2) {
    area : 11.261 ;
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
      capacitance : 0.0021269 ;
      rise_capacitance : 0.0021269 ;
      fall_capacitance : 0.0021269 ;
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
            "0.10805, 0.11666, 0.13148, 0.15316, 0.1928, 0.30669, 0.49498", \
            "0.1122, 0.12081, 0.13563, 0.15731, 0.19695, 0.31085, 0.49914", \
            "0.12482, 0.13342, 0.14823, 0.1699, 0.20955, 0.32347, 0.51176", \
            "0.1463, 0.15489, 0.16965, 0.19126, 0.23089, 0.34485, 0.53319", \
            "0.18918, 0.19776, 0.2125, 0.23407, 0.27365, 0.38765, 0.57609", \
            "0.25875, 0.26859, 0.2847, 0.30728, 0.34747, 0.46147, 0.64988", \
            "0.3567, 0.36911, 0.38856, 0.41393, 0.45614, 0.57098, 0.75947" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.034539, 0.042374, 0.05772, 0.083589, 0.13712, 0.30373, 0.58514", \
            "0.034536, 0.042374, 0.05771, 0.083593, 0.13712, 0.30373, 0.58514", \
            "0.03455, 0.04237, 0.057727, 0.083601, 0.13712, 0.30373, 0.58514", \
            "0.034563, 0.042402, 0.057769, 0.083638, 0.13715, 0.30373, 0.58514", \
            "0.035485, 0.043177, 0.05834, 0.084033, 0.13733, 0.30375, 0.58515", \
            "0.043333, 0.050477, 0.06444, 0.08851, 0.13977, 0.3042, 0.58517", \
            "0.05651, 0.064239, 0.077643, 0.099491, 0.14699, 0.3068, 0.58598" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.12949, 0.13778, 0.15159, 0.17056, 0.20238, 0.28445, 0.41344", \
            "0.13335, 0.14164, 0.15544, 0.17443, 0.20625, 0.28832, 0.4173", \
            "0.14522, 0.1535, 0.16729, 0.18628, 0.21811, 0.30019, 0.42918", \
            "0.16555, 0.1738, 0.18756, 0.20652, 0.23837, 0.3205, 0.44952", \
            "0.20669, 0.2149, 0.22862, 0.24758, 0.27948, 0.36174, 0.49084", \
            "0.27579, 0.28487, 0.29976, 0.31993, 0.35304, 0.43611, 0.56534", \
            "0.36445, 0.37541, 0.39306, 0.41626, 0.45301, 0.54066, 0.6717" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.031474, 0.037519, 0.048452, 0.065281, 0.097519, 0.19495, 0.36326", \
            "0.03148, 0.037518, 0.04845, 0.065278, 0.097521, 0.19495, 0.36326", \
            "0.031465, 0.037541, 0.04846, 0.065287, 0.097524, 0.19495, 0.36326", \
            "0.031486, 0.037579, 0.048517, 0.065344, 0.097565, 0.19496, 0.36326", \
            "0.031752, 0.037867, 0.048802, 0.065583, 0.097728, 0.19501, 0.36328", \
            "0.037674, 0.043676, 0.054336, 0.070533, 0.10139, 0.19645, 0.36365", \
            "0.049603, 0.056031, 0.066975, 0.083071, 0.11323, 0.2051, 0.36811" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.011062, 0.011154, 0.011319, 0.011527, 0.011765, 0.01201, 0.012118", \
            "0.011028, 0.011119, 0.011285, 0.011493, 0.011733, 0.01198, 0.012086", \
            "0.010941, 0.011031, 0.011191, 0.011395, 0.011634, 0.01189, 0.012", \
            "0.010843, 0.010923, 0.011067, 0.011249, 0.011478, 0.01175, 0.01188", \
            "0.010774, 0.010821, 0.010917, 0.011056, 0.011257, 0.011549, 0.011718", \
            "0.010889, 0.010893, 0.010927, 0.011003, 0.011146, 0.011415, 0.01161", \
            "0.011384, 0.011339, 0.0113, 0.011294, 0.011347, 0.011533, 0.011718" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.015236, 0.015369, 0.015597, 0.015856, 0.016122, 0.016379, 0.016488", \
            "0.015198, 0.015331, 0.015561, 0.015821, 0.016089, 0.016345, 0.016454", \
            "0.015119, 0.015248, 0.015472, 0.015729, 0.015999, 0.016262, 0.016372", \
            "0.015035, 0.015154, 0.015359, 0.015602, 0.015873, 0.016155, 0.01628", \
            "0.014936, 0.015024, 0.015191, 0.015407, 0.01568, 0.01601, 0.016176", \
            "0.015038, 0.015072, 0.015169, 0.015328, 0.01557, 0.01593, 0.016146", \
            "0.015594, 0.015544, 0.015539, 0.015607, 0.015771, 0.016101, 0.016348" );
        }
      }
    }
  }
  cell (obpcell__buf_4) {
    area : 11.261 ;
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
      capacitance : 0.0027846 ;
      rise_capacitance : 0.0027846 ;
      fall_capacitance : 0.0027846 ;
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
            "0.091761, 0.098396, 0.11024, 0.12807, 0.16124, 0.25693, 0.41481", \
            "0.095806, 0.10244, 0.11428, 0.13211, 0.16529, 0.26099, 0.41887", \
            "0.10816, 0.11479, 0.12661, 0.14441, 0.17756, 0.27329, 0.4312", \
            "0.12916, 0.13575, 0.14751, 0.16522, 0.1983, 0.29405, 0.45206", \
            "0.16882, 0.17555, 0.18738, 0.20508, 0.23809, 0.33381, 0.49191", \
            "0.22701, 0.23466, 0.24764, 0.26629, 0.29992, 0.39577, 0.55378", \
            "0.30628, 0.31581, 0.33126, 0.35205, 0.38727, 0.4836, 0.64177" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.030987, 0.037543, 0.050535, 0.07254, 0.11786, 0.25788, 0.49355", \
            "0.030996, 0.037542, 0.050539, 0.072539, 0.11786, 0.25788, 0.49355", \
            "0.030977, 0.037547, 0.050551, 0.072555, 0.11787, 0.25788, 0.49355", \
            "0.031036, 0.037581, 0.05062, 0.072612, 0.11791, 0.25788, 0.49355", \
            "0.03304, 0.039293, 0.051858, 0.073384, 0.11825, 0.25793, 0.49356", \
            "0.03997, 0.045873, 0.05763, 0.077935, 0.12112, 0.25872, 0.49363", \
            "0.051644, 0.057775, 0.068943, 0.087419, 0.1274, 0.26117, 0.49473" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.10877, 0.11436, 0.12378, 0.13672, 0.15812, 0.2113, 0.29188", \
            "0.11245, 0.11804, 0.12746, 0.14041, 0.16181, 0.21499, 0.29558", \
            "0.124, 0.12958, 0.13898, 0.15193, 0.17334, 0.22654, 0.30713", \
            "0.14404, 0.14959, 0.15896, 0.1719, 0.19332, 0.24658, 0.3272", \
            "0.18424, 0.18981, 0.19921, 0.21219, 0.23372, 0.28714, 0.36785", \
            "0.24532, 0.25181, 0.26256, 0.27705, 0.30035, 0.35589, 0.4371", \
            "0.32122, 0.32926, 0.34243, 0.35975, 0.38655, 0.44695, 0.53104" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.025747, 0.029579, 0.03657, 0.047221, 0.067237, 0.12588, 0.22636", \
            "0.025747, 0.029579, 0.03657, 0.047221, 0.067236, 0.12588, 0.22636", \
            "0.025718, 0.029596, 0.036581, 0.047255, 0.067263, 0.12588, 0.22636", \
            "0.025757, 0.029653, 0.036642, 0.047326, 0.06731, 0.1259, 0.22636", \
            "0.02662, 0.030381, 0.037296, 0.047846, 0.067673, 0.12605, 0.22641", \
            "0.033793, 0.037599, 0.044403, 0.054635, 0.07372, 0.12981, 0.22797", \
            "0.045887, 0.050113, 0.057327, 0.06761, 0.086162, 0.14024, 0.23536" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.014007, 0.014125, 0.014342, 0.01463, 0.014989, 0.0154, 0.015589", \
            "0.013946, 0.014066, 0.01428, 0.014567, 0.01493, 0.015346, 0.015536", \
            "0.013803, 0.013919, 0.014126, 0.014398, 0.014747, 0.015176, 0.015381", \
            "0.013647, 0.013747, 0.013921, 0.014149, 0.014464, 0.014908, 0.015157", \
            "0.013551, 0.013609, 0.013721, 0.013888, 0.014148, 0.014587, 0.014888", \
            "0.013744, 0.013757, 0.013802, 0.013894, 0.01407, 0.014443, 0.014762", \
            "0.014575, 0.01454, 0.01451, 0.014512, 0.014577, 0.01482, 0.015099" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.020471, 0.020634, 0.020906, 0.021215, 0.021539, 0.021852, 0.021986", \
            "0.020396, 0.020559, 0.020831, 0.021142, 0.021468, 0.021782, 0.021916", \
            "0.020252, 0.020407, 0.020668, 0.020973, 0.021302, 0.021628, 0.021768", \
            "0.02012, 0.020255, 0.020489, 0.020773, 0.021102, 0.021463, 0.02163", \
            "0.02003, 0.020125, 0.020308, 0.020555, 0.020883, 0.021308, 0.021534", \
            "0.020351, 0.020382, 0.02048, 0.020654, 0.020934, 0.02138, 0.021664", \
            "0.021499, 0.021434, 0.021409, 0.021468, 0.021644, 0.022035, 0.022345" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1) {
    area : 5.6304 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 2.5938e-08 ;
    leakage_power () {
      value : 2.5938e-08 ;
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
    area : 5.6304 ;
    cell_footprint : "tielo" ;
    cell_leakage_power : 1.9408e-05 ;
    leakage_power () {
      value : 1.9408e-05 ;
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
    cell_leakage_power : 5.2826e-09 ;
    leakage_power () {
      value : 5.2826e-09 ;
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
