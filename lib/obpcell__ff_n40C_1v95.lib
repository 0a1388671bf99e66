library (obpcell__ff_n40C_1v95) {
  comment : "obpcell, characterised with ngspice on Magic R+C extracted netlists" ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : -40 ;
  nom_voltage : 1.95 ;
  operating_conditions (ff_n40C_1v95) {
    process : 1 ;
    temperature : -40 ;
    voltage : 1.95 ;
  }
  default_operating_conditions : ff_n40C_1v95 ;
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
  voltage_map (VPWR, 1.95) ;
  voltage_map (VGND, 0) ;
  voltage_map (VPB, 1.95) ;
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
    cell_leakage_power : 0.060582 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0038086 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.11735 ;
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
      capacitance : 0.0029951 ;
      rise_capacitance : 0.0029951 ;
      fall_capacitance : 0.0029951 ;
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
            "0.023085, 0.031804, 0.048632, 0.076042, 0.13029, 0.29227, 0.56192", \
            "0.026255, 0.034795, 0.051585, 0.079104, 0.1335, 0.29564, 0.56536", \
            "0.036592, 0.045529, 0.061829, 0.089128, 0.14354, 0.30589, 0.57575", \
            "0.04802, 0.060591, 0.080268, 0.1072, 0.16115, 0.32332, 0.59323", \
            "0.063814, 0.080798, 0.10793, 0.14295, 0.198, 0.35905, 0.6286", \
            "0.088113, 0.10962, 0.14564, 0.19378, 0.26768, 0.43287, 0.70084", \
            "0.12895, 0.15548, 0.20061, 0.26357, 0.36454, 0.57952, 0.84921" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.021301, 0.033296, 0.057258, 0.097213, 0.17711, 0.41678, 0.81622", \
            "0.021328, 0.033293, 0.057269, 0.097211, 0.17711, 0.41678, 0.81622", \
            "0.027469, 0.036686, 0.057982, 0.097214, 0.17711, 0.41678, 0.81622", \
            "0.03918, 0.049317, 0.06662, 0.10062, 0.17711, 0.41678, 0.81622", \
            "0.055166, 0.069239, 0.091142, 0.12046, 0.18631, 0.41678, 0.81622", \
            "0.079256, 0.098049, 0.12864, 0.16776, 0.2284, 0.42919, 0.81622", \
            "0.12167, 0.14358, 0.18299, 0.23737, 0.32024, 0.5042, 0.84299" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.013333, 0.017226, 0.024739, 0.037055, 0.061527, 0.13477, 0.25677", \
            "0.016426, 0.020345, 0.027878, 0.04023, 0.064734, 0.138, 0.26001", \
            "0.021326, 0.027606, 0.037301, 0.049982, 0.074474, 0.14776, 0.26978", \
            "0.024299, 0.033164, 0.046976, 0.064512, 0.091033, 0.16415, 0.28612", \
            "0.024883, 0.037004, 0.056196, 0.080991, 0.11835, 0.19735, 0.31901", \
            "0.018891, 0.035491, 0.061757, 0.095945, 0.14839, 0.25733, 0.3857", \
            "-0.0028171, 0.01981, 0.055811, 0.10266, 0.17474, 0.3274, 0.50428" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.0088635, 0.013676, 0.02342, 0.039622, 0.07204, 0.16932, 0.33145", \
            "0.010166, 0.014256, 0.023419, 0.039611, 0.072038, 0.16932, 0.33145", \
            "0.016715, 0.021022, 0.028104, 0.041552, 0.072076, 0.16932, 0.33145", \
            "0.024912, 0.030826, 0.040137, 0.052348, 0.077677, 0.16931, 0.33145", \
            "0.038247, 0.046115, 0.058871, 0.075528, 0.1012, 0.17798, 0.33147", \
            "0.061345, 0.07167, 0.088391, 0.11087, 0.14604, 0.22125, 0.35046", \
            "0.10295, 0.11631, 0.13825, 0.16761, 0.21449, 0.31691, 0.43898" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.011069, 0.011293, 0.011523, 0.011682, 0.011796, 0.011881, 0.011911", \
            "0.01087, 0.011045, 0.011283, 0.011496, 0.011676, 0.011827, 0.011885", \
            "0.010899, 0.010942, 0.011054, 0.011222, 0.011439, 0.01169, 0.011809", \
            "0.011336, 0.011268, 0.011218, 0.011232, 0.011336, 0.011567, 0.011723", \
            "0.01251, 0.012308, 0.012061, 0.01184, 0.011664, 0.01162, 0.0117", \
            "0.015255, 0.014841, 0.014314, 0.01377, 0.013147, 0.01242, 0.012098", \
            "0.021359, 0.020576, 0.019568, 0.018524, 0.017242, 0.015327, 0.013989" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.00091605, -0.00077083, -0.00065151, -0.00058211, -0.00053822, -0.00050826, -0.00049759", \
            "-0.0011291, -0.0009524, -0.0007839, -0.00067094, -0.0005924, -0.00053551, -0.0005147", \
            "-0.0014083, -0.0012502, -0.0010438, -0.00086522, -0.00071702, -0.00059504, -0.00054695", \
            "-0.0014155, -0.0013682, -0.0012249, -0.0010461, -0.00085633, -0.00066966, -0.00058801", \
            "-0.00067955, -0.0009703, -0.0011243, -0.0010925, -0.00095872, -0.00075119, -0.00063794", \
            "0.0018083, 0.0010367, 0.000127, -0.00047213, -0.00071312, -0.0007072, -0.00063134", \
            "0.0078281, 0.0065227, 0.0046539, 0.0027198, 0.00097967, -3.1686e-05, -0.00028403" );
        }
      }
    }
  }
  cell (obpcell__inv_2) {
    area : 7.5072 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.12117 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0076225 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.23472 ;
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
      capacitance : 0.0054416 ;
      rise_capacitance : 0.0054416 ;
      fall_capacitance : 0.0054416 ;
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
            "0.018099, 0.02264, 0.031413, 0.045567, 0.07327, 0.15539, 0.29175", \
            "0.021484, 0.025809, 0.034417, 0.048546, 0.076345, 0.15865, 0.29512", \
            "0.030245, 0.035969, 0.045147, 0.058836, 0.086397, 0.16875, 0.30538", \
            "0.039283, 0.047114, 0.059943, 0.07694, 0.10447, 0.18627, 0.3228", \
            "0.052432, 0.06258, 0.079855, 0.10323, 0.1396, 0.22271, 0.35846", \
            "0.07409, 0.086585, 0.10839, 0.13922, 0.189, 0.29601, 0.43209", \
            "0.11177, 0.1271, 0.15398, 0.19245, 0.25709, 0.40342, 0.57805" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.014594, 0.02074, 0.032986, 0.053368, 0.094122, 0.21636, 0.42008", \
            "0.015205, 0.02079, 0.032963, 0.053361, 0.094122, 0.21636, 0.42008", \
            "0.023182, 0.027171, 0.036509, 0.054432, 0.094122, 0.21636, 0.42008", \
            "0.032076, 0.038532, 0.049137, 0.063729, 0.097981, 0.21636, 0.42008", \
            "0.04529, 0.054095, 0.068636, 0.087808, 0.11836, 0.22191, 0.42008", \
            "0.067119, 0.077813, 0.097001, 0.12356, 0.1647, 0.25854, 0.43264", \
            "0.10842, 0.12006, 0.14224, 0.17592, 0.23238, 0.35343, 0.50756" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.011131, 0.013154, 0.017041, 0.023326, 0.035713, 0.072609, 0.13399", \
            "0.013716, 0.016186, 0.020169, 0.026471, 0.038888, 0.075818, 0.13721", \
            "0.016922, 0.020894, 0.02729, 0.035641, 0.048646, 0.085561, 0.14696", \
            "0.018138, 0.023638, 0.032672, 0.044577, 0.062778, 0.10206, 0.16334", \
            "0.016411, 0.023918, 0.036273, 0.052793, 0.078485, 0.13234, 0.19652", \
            "0.0072264, 0.0175, 0.034427, 0.057031, 0.092403, 0.16809, 0.2562", \
            "-0.018606, -0.0047803, 0.018267, 0.049234, 0.097713, 0.20197, 0.32566" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.0061961, 0.0085675, 0.013465, 0.021711, 0.038137, 0.087436, 0.16962", \
            "0.0081566, 0.010004, 0.014104, 0.021763, 0.038124, 0.087443, 0.16962", \
            "0.013779, 0.016422, 0.020861, 0.026921, 0.040313, 0.087442, 0.16962", \
            "0.020826, 0.024486, 0.030564, 0.038654, 0.051439, 0.091204, 0.16961", \
            "0.032904, 0.03769, 0.04571, 0.0567, 0.074053, 0.11208, 0.17845", \
            "0.054422, 0.060664, 0.071174, 0.08551, 0.1087, 0.15983, 0.22185", \
            "0.094494, 0.10219, 0.11573, 0.13451, 0.16477, 0.23301, 0.31663" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.018194, 0.018518, 0.018951, 0.019331, 0.019652, 0.019919, 0.020027", \
            "0.017948, 0.01815, 0.018492, 0.018887, 0.019312, 0.019742, 0.019935", \
            "0.018225, 0.018237, 0.018315, 0.018493, 0.018821, 0.019364, 0.019695", \
            "0.019251, 0.019127, 0.01898, 0.018879, 0.018883, 0.019167, 0.019494", \
            "0.021809, 0.021495, 0.021072, 0.020628, 0.020141, 0.019687, 0.01964", \
            "0.02765, 0.027015, 0.026151, 0.025216, 0.024049, 0.022339, 0.021261", \
            "0.04038, 0.039261, 0.03764, 0.035856, 0.033623, 0.030024, 0.027058" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0034371, -0.0031786, -0.0029027, -0.0027072, -0.0025652, -0.0024616, -0.0024235", \
            "-0.0038589, -0.0035925, -0.0032481, -0.0029646, -0.0027321, -0.0025443, -0.0024714", \
            "-0.0042976, -0.0041139, -0.0038068, -0.0034609, -0.0030962, -0.0027368, -0.0025787", \
            "-0.00401, -0.0040864, -0.0040089, -0.0037804, -0.0034263, -0.0029572, -0.0027103", \
            "-0.0019834, -0.0025401, -0.003164, -0.0034874, -0.003471, -0.003129, -0.0028448", \
            "0.0036008, 0.0025098, 0.0009161, -0.00072828, -0.0021243, -0.0027398, -0.0027179", \
            "0.016268, 0.014608, 0.011941, 0.0086755, 0.0045261, 2.3109e-05, -0.001325" );
        }
      }
    }
  }
  cell (obpcell__buf_2) {
    area : 11.261 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.14356 ;
    leakage_power () {
      when : "!A" ;
      value : 0.23851 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.048614 ;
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
      capacitance : 0.0021871 ;
      rise_capacitance : 0.0021871 ;
      fall_capacitance : 0.0021871 ;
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
            "0.052631, 0.05788, 0.06735, 0.081961, 0.10996, 0.19234, 0.32886", \
            "0.055754, 0.061006, 0.070469, 0.085073, 0.11306, 0.19545, 0.33198", \
            "0.065425, 0.070639, 0.080041, 0.09457, 0.12251, 0.20493, 0.34152", \
            "0.07943, 0.084749, 0.094189, 0.10865, 0.13648, 0.21886, 0.3555", \
            "0.095687, 0.10157, 0.1115, 0.12623, 0.15409, 0.23635, 0.37295", \
            "0.11075, 0.11775, 0.12907, 0.14463, 0.17268, 0.25468, 0.39128", \
            "0.11861, 0.12699, 0.14076, 0.1589, 0.18854, 0.27052, 0.40675" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.019318, 0.024904, 0.036178, 0.055489, 0.095302, 0.21707, 0.4208", \
            "0.019293, 0.024898, 0.036191, 0.0555, 0.095309, 0.21707, 0.4208", \
            "0.019342, 0.02494, 0.036225, 0.055522, 0.095319, 0.21707, 0.4208", \
            "0.020821, 0.026155, 0.037053, 0.055984, 0.095476, 0.21708, 0.4208", \
            "0.024549, 0.029628, 0.039801, 0.057848, 0.096451, 0.2173, 0.42081", \
            "0.030191, 0.035673, 0.045444, 0.061998, 0.098516, 0.2179, 0.42115", \
            "0.038018, 0.044754, 0.055686, 0.071561, 0.10491, 0.21958, 0.42176" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.067038, 0.071495, 0.078885, 0.088895, 0.10533, 0.14635, 0.20895", \
            "0.070459, 0.074911, 0.082301, 0.092311, 0.10875, 0.14977, 0.21238", \
            "0.081512, 0.085949, 0.093319, 0.10332, 0.11976, 0.16081, 0.22342", \
            "0.10076, 0.10517, 0.11253, 0.12254, 0.13901, 0.18011, 0.24275", \
            "0.13288, 0.13773, 0.14575, 0.15646, 0.17366, 0.21529, 0.27803", \
            "0.17682, 0.18249, 0.19183, 0.20426, 0.22349, 0.26756, 0.33133", \
            "0.23857, 0.24517, 0.2561, 0.27077, 0.29345, 0.34201, 0.40757" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.016967, 0.020262, 0.025944, 0.034349, 0.049947, 0.095882, 0.17486", \
            "0.01701, 0.020262, 0.025946, 0.034357, 0.049954, 0.095879, 0.17486", \
            "0.017023, 0.020287, 0.025984, 0.034388, 0.049978, 0.095885, 0.17486", \
            "0.017225, 0.020456, 0.026159, 0.034541, 0.050093, 0.095927, 0.17488", \
            "0.020787, 0.023975, 0.029543, 0.037624, 0.052458, 0.097024, 0.17525", \
            "0.027001, 0.030479, 0.036453, 0.044789, 0.059244, 0.10196, 0.17803", \
            "0.035294, 0.039206, 0.045944, 0.055363, 0.070552, 0.11096, 0.18338" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.015489, 0.015604, 0.015843, 0.016179, 0.016594, 0.017055, 0.017267", \
            "0.015422, 0.015533, 0.015768, 0.016096, 0.016507, 0.016975, 0.017193", \
            "0.01531, 0.015397, 0.015579, 0.015844, 0.016218, 0.016719, 0.016985", \
            "0.015417, 0.015433, 0.015509, 0.01567, 0.015962, 0.01646, 0.01678", \
            "0.015929, 0.01587, 0.01583, 0.01586, 0.016012, 0.016415, 0.016752", \
            "0.017404, 0.017259, 0.017093, 0.016969, 0.016928, 0.017117, 0.0174", \
            "0.021316, 0.021052, 0.020727, 0.020416, 0.020121, 0.019945, 0.02004" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.022618, 0.022709, 0.022967, 0.023283, 0.023611, 0.023927, 0.024063", \
            "0.022503, 0.022587, 0.022842, 0.023157, 0.023488, 0.023807, 0.023945", \
            "0.022357, 0.022419, 0.022645, 0.022946, 0.023283, 0.023632, 0.023787", \
            "0.022356, 0.022375, 0.022547, 0.022817, 0.023165, 0.023577, 0.02378", \
            "0.0231, 0.022948, 0.022958, 0.023129, 0.023429, 0.023873, 0.024129", \
            "0.025256, 0.02482, 0.024483, 0.024449, 0.024621, 0.025016, 0.025301", \
            "0.029918, 0.029188, 0.028332, 0.027855, 0.027769, 0.028002, 0.028265" );
        }
      }
    }
  }
  cell (obpcell__buf_4) {
    area : 11.261 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.19917 ;
    leakage_power () {
      when : "!A" ;
      value : 0.27332 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.12501 ;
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
      capacitance : 0.0028613 ;
      rise_capacitance : 0.0028613 ;
      fall_capacitance : 0.0028613 ;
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
            "0.048432, 0.052611, 0.060319, 0.072432, 0.09582, 0.16451, 0.27798", \
            "0.051579, 0.055757, 0.063465, 0.075564, 0.098941, 0.16764, 0.28111", \
            "0.061342, 0.065483, 0.073115, 0.085113, 0.10838, 0.17706, 0.29062", \
            "0.074562, 0.078801, 0.086497, 0.098436, 0.12154, 0.19008, 0.30367", \
            "0.089259, 0.093959, 0.10206, 0.11418, 0.13725, 0.20563, 0.31913", \
            "0.10214, 0.1078, 0.11715, 0.13009, 0.15337, 0.22135, 0.3348", \
            "0.10665, 0.11347, 0.12499, 0.14046, 0.16559, 0.23387, 0.34694" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.017994, 0.022688, 0.032164, 0.048383, 0.081701, 0.18324, 0.353", \
            "0.01799, 0.022658, 0.03214, 0.048384, 0.081704, 0.18324, 0.353", \
            "0.018053, 0.022733, 0.032214, 0.048423, 0.081714, 0.18324, 0.353", \
            "0.019659, 0.024119, 0.033185, 0.048985, 0.081921, 0.18325, 0.353", \
            "0.023312, 0.027448, 0.035808, 0.050792, 0.082933, 0.18354, 0.35303", \
            "0.028898, 0.033371, 0.041433, 0.055092, 0.085166, 0.18418, 0.35344", \
            "0.036598, 0.042212, 0.051593, 0.065003, 0.092473, 0.18671, 0.35442" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.064759, 0.068037, 0.073537, 0.080998, 0.092999, 0.12157, 0.16309", \
            "0.067853, 0.071111, 0.076609, 0.084072, 0.096073, 0.12465, 0.16617", \
            "0.07823, 0.081479, 0.086961, 0.09441, 0.10641, 0.135, 0.17653", \
            "0.096677, 0.099912, 0.10538, 0.11283, 0.12486, 0.15351, 0.19507", \
            "0.1264, 0.13008, 0.13625, 0.14453, 0.15752, 0.18717, 0.229", \
            "0.16641, 0.17075, 0.17801, 0.18783, 0.20308, 0.23582, 0.27929", \
            "0.22342, 0.22847, 0.23699, 0.24855, 0.26673, 0.30496, 0.35168" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.015281, 0.017455, 0.021342, 0.027025, 0.037242, 0.066122, 0.11504", \
            "0.015277, 0.017457, 0.021363, 0.027033, 0.037241, 0.066118, 0.11505", \
            "0.015318, 0.017504, 0.021384, 0.027068, 0.03726, 0.06612, 0.11505", \
            "0.015564, 0.01773, 0.021638, 0.027269, 0.03742, 0.066191, 0.11507", \
            "0.019704, 0.021884, 0.025704, 0.031175, 0.040815, 0.068216, 0.11596", \
            "0.02597, 0.028385, 0.032651, 0.038671, 0.048584, 0.074739, 0.12043", \
            "0.034076, 0.036818, 0.041653, 0.048545, 0.059893, 0.086233, 0.12869" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.019373, 0.019507, 0.019778, 0.020191, 0.020787, 0.021561, 0.021953", \
            "0.019261, 0.019394, 0.01966, 0.020061, 0.020639, 0.021419, 0.021824", \
            "0.019104, 0.019196, 0.019388, 0.019689, 0.020167, 0.020945, 0.021434", \
            "0.019216, 0.019231, 0.019307, 0.019471, 0.019804, 0.020502, 0.021048", \
            "0.019869, 0.019812, 0.019766, 0.019779, 0.01992, 0.020415, 0.020939", \
            "0.022028, 0.021891, 0.021719, 0.021569, 0.021478, 0.021641, 0.022017", \
            "0.028163, 0.027904, 0.02757, 0.027226, 0.026851, 0.026528, 0.02658" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.030412, 0.030445, 0.030688, 0.031053, 0.031471, 0.031902, 0.032093", \
            "0.030229, 0.030253, 0.030487, 0.030851, 0.031271, 0.031707, 0.031901", \
            "0.03005, 0.030052, 0.030244, 0.03058, 0.031001, 0.031476, 0.031699", \
            "0.030177, 0.030123, 0.030245, 0.030533, 0.030952, 0.031498, 0.031786", \
            "0.03158, 0.031313, 0.031163, 0.031281, 0.031607, 0.032163, 0.032509", \
            "0.035179, 0.034633, 0.03401, 0.033721, 0.033819, 0.03427, 0.034636", \
            "0.042641, 0.041838, 0.040713, 0.039739, 0.039291, 0.03946, 0.039771" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1) {
    area : 5.6304 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 5.9181e-08 ;
    leakage_power () {
      value : 5.9181e-08 ;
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
    cell_leakage_power : 2.4577e-08 ;
    leakage_power () {
      value : 2.4577e-08 ;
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
    cell_leakage_power : 2.7711e-05 ;
    leakage_power () {
      value : 2.7711e-05 ;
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
    cell_leakage_power : 0 ;
    leakage_power () {
      value : 0 ;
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
    cell_leakage_power : -1.5226e-13 ;
    leakage_power () {
      value : -1.5226e-13 ;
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
    cell_leakage_power : -1.5958e-08 ;
    leakage_power () {
      value : -1.5958e-08 ;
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
