library (obpcell__tt_025C_1v80) {
  comment : "obpcell, characterised with ngspice on Magic R+C extracted netlists" ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
  }
  default_operating_conditions : tt_025C_1v80 ;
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
  voltage_map (VPWR, 1.8) ;
  voltage_map (VGND, 0) ;
  voltage_map (VPB, 1.8) ;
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
    cell_leakage_power : 0.25555 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0034451 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.50765 ;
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
      capacitance : 0.0031797 ;
      rise_capacitance : 0.0031797 ;
      fall_capacitance : 0.0031797 ;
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
            "0.024585, 0.034328, 0.052885, 0.083069, 0.14286, 0.32159, 0.6192", \
            "0.027928, 0.037565, 0.056209, 0.086548, 0.14649, 0.32535, 0.62302", \
            "0.039234, 0.048834, 0.067172, 0.097509, 0.15762, 0.33673, 0.63452", \
            "0.051902, 0.065904, 0.086817, 0.11674, 0.17669, 0.35588, 0.65379", \
            "0.06819, 0.088252, 0.11848, 0.1559, 0.21589, 0.39462, 0.69249", \
            "0.089649, 0.11715, 0.16009, 0.214, 0.29317, 0.47353, 0.77069", \
            "0.12025, 0.1562, 0.21422, 0.29006, 0.40393, 0.63311, 0.92926" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.021707, 0.035139, 0.06203, 0.10687, 0.19656, 0.46564, 0.91409", \
            "0.021695, 0.035138, 0.062032, 0.10687, 0.19656, 0.46564, 0.91409", \
            "0.026724, 0.037388, 0.062088, 0.10687, 0.19656, 0.46564, 0.91409", \
            "0.039397, 0.04941, 0.069249, 0.10864, 0.19656, 0.46564, 0.91409", \
            "0.057405, 0.072102, 0.09439, 0.12619, 0.20229, 0.46564, 0.91409", \
            "0.083787, 0.10516, 0.13711, 0.17646, 0.24059, 0.47224, 0.91409", \
            "0.12491, 0.15376, 0.19972, 0.25704, 0.34012, 0.53806, 0.92903" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.016989, 0.022479, 0.032954, 0.050087, 0.084135, 0.18604, 0.3558", \
            "0.020438, 0.025972, 0.036544, 0.05375, 0.087851, 0.1898, 0.35957", \
            "0.028979, 0.036407, 0.047614, 0.064892, 0.09908, 0.20111, 0.37091", \
            "0.036867, 0.047642, 0.063809, 0.083841, 0.11799, 0.22004, 0.38987", \
            "0.045399, 0.06079, 0.084142, 0.11315, 0.15579, 0.25809, 0.42784", \
            "0.053053, 0.07468, 0.10784, 0.14953, 0.21108, 0.33503, 0.50426", \
            "0.055702, 0.085849, 0.13233, 0.19128, 0.27938, 0.45776, 0.65848" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.01109, 0.017822, 0.031343, 0.053929, 0.099075, 0.23455, 0.46034", \
            "0.011368, 0.01778, 0.031347, 0.053928, 0.099075, 0.23455, 0.46034", \
            "0.017426, 0.022286, 0.033171, 0.054076, 0.099076, 0.23455, 0.46034", \
            "0.026202, 0.033047, 0.04376, 0.060394, 0.10031, 0.23455, 0.46034", \
            "0.040168, 0.049791, 0.064498, 0.08332, 0.11559, 0.23574, 0.46034", \
            "0.063193, 0.076447, 0.09694, 0.123, 0.16243, 0.26171, 0.46357", \
            "0.10261, 0.12073, 0.1488, 0.18489, 0.23967, 0.35423, 0.51808" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.0090374, 0.0092456, 0.0094228, 0.009529, 0.0095981, 0.0096466, 0.0096498", \
            "0.0088381, 0.0090313, 0.0092479, 0.0094084, 0.0095276, 0.0096179, 0.0096372", \
            "0.0087163, 0.0088154, 0.0089833, 0.0091685, 0.0093544, 0.0095303, 0.0095886", \
            "0.0088398, 0.0088494, 0.0089077, 0.009022, 0.0091946, 0.0094221, 0.009522", \
            "0.0093105, 0.0092251, 0.0091453, 0.0091132, 0.009155, 0.0093235, 0.0094392", \
            "0.010501, 0.010289, 0.010031, 0.0097924, 0.009574, 0.0094417, 0.0094302", \
            "0.013214, 0.012802, 0.012282, 0.011748, 0.011129, 0.010354, 0.0098316" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.00099831, -0.00086003, -0.00075868, -0.00070549, -0.00067344, -0.00065214, -0.00064471", \
            "-0.0012001, -0.0010214, -0.00086599, -0.00077289, -0.00071262, -0.00067101, -0.00065626", \
            "-0.0014874, -0.0013111, -0.0010999, -0.00093695, -0.00081253, -0.00071722, -0.00068136", \
            "-0.0016031, -0.0014894, -0.0013035, -0.0011141, -0.00093749, -0.00078008, -0.00071536", \
            "-0.0014424, -0.0014634, -0.0013985, -0.0012646, -0.0010825, -0.00086922, -0.0007666", \
            "-0.00057268, -0.00086155, -0.0010848, -0.0011564, -0.0011083, -0.00093698, -0.00081583", \
            "0.0018944, 0.001211, 0.00041013, -0.00019564, -0.00058808, -0.00076243, -0.00074627" );
        }
      }
    }
  }
  cell (obpcell__inv_2) {
    area : 9.384 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.51109 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0068836 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 1.0153 ;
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
      capacitance : 0.0058377 ;
      rise_capacitance : 0.0058377 ;
      fall_capacitance : 0.0058377 ;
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
            "0.019182, 0.024421, 0.034275, 0.049988, 0.080696, 0.17182, 0.32325", \
            "0.022765, 0.027761, 0.037523, 0.05331, 0.084168, 0.17548, 0.327", \
            "0.032551, 0.038941, 0.048772, 0.064286, 0.095122, 0.18665, 0.33835", \
            "0.042218, 0.051355, 0.065636, 0.083872, 0.11432, 0.20567, 0.35745", \
            "0.05456, 0.067331, 0.087732, 0.11387, 0.15296, 0.24457, 0.39606", \
            "0.071634, 0.088476, 0.11635, 0.1533, 0.20942, 0.32388, 0.47464", \
            "0.097127, 0.11878, 0.15514, 0.20481, 0.28328, 0.44733, 0.63324" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.014672, 0.021646, 0.035586, 0.058817, 0.10524, 0.24449, 0.47658", \
            "0.014733, 0.021629, 0.035584, 0.058814, 0.10524, 0.24449, 0.47658", \
            "0.022404, 0.026841, 0.037927, 0.05908, 0.10523, 0.24449, 0.47658", \
            "0.032423, 0.039292, 0.049904, 0.066939, 0.10732, 0.24449, 0.47658", \
            "0.047103, 0.056891, 0.072196, 0.092009, 0.1254, 0.24715, 0.47658", \
            "0.069253, 0.082784, 0.10477, 0.13287, 0.17488, 0.27868, 0.48319", \
            "0.10647, 0.12352, 0.15288, 0.19274, 0.25323, 0.3764, 0.5485" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.013859, 0.016773, 0.022238, 0.030992, 0.048191, 0.099423, 0.18465", \
            "0.017346, 0.020259, 0.025756, 0.034588, 0.051859, 0.10315, 0.1884", \
            "0.023817, 0.028649, 0.036157, 0.045696, 0.06302, 0.11441, 0.19972", \
            "0.029386, 0.036331, 0.047262, 0.061165, 0.081923, 0.13333, 0.21865", \
            "0.034785, 0.04459, 0.060195, 0.08028, 0.11035, 0.17157, 0.2567", \
            "0.038128, 0.051849, 0.07378, 0.10227, 0.14545, 0.23373, 0.33361", \
            "0.034967, 0.053946, 0.084503, 0.12441, 0.1854, 0.3119, 0.45557" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.0074182, 0.010816, 0.017635, 0.029094, 0.051905, 0.12038, 0.23448", \
            "0.0082273, 0.011151, 0.017633, 0.029083, 0.051911, 0.12038, 0.23448", \
            "0.014106, 0.017229, 0.022281, 0.031318, 0.052167, 0.12038, 0.23448", \
            "0.021576, 0.025987, 0.032954, 0.042241, 0.058915, 0.12073, 0.23448", \
            "0.033743, 0.03986, 0.049613, 0.062279, 0.081873, 0.13281, 0.23577", \
            "0.054426, 0.062787, 0.076181, 0.093757, 0.12079, 0.17828, 0.26207", \
            "0.09079, 0.10213, 0.12044, 0.14445, 0.18169, 0.26079, 0.35436" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.015033, 0.01538, 0.015777, 0.016071, 0.016289, 0.016454, 0.016515", \
            "0.014748, 0.015006, 0.015379, 0.015738, 0.016065, 0.01635, 0.016465", \
            "0.014699, 0.014789, 0.014979, 0.015253, 0.015622, 0.016078, 0.01631", \
            "0.015074, 0.015051, 0.015063, 0.015149, 0.015365, 0.015807, 0.016119", \
            "0.016157, 0.016007, 0.015826, 0.015675, 0.015587, 0.015709, 0.015957", \
            "0.018739, 0.018405, 0.017965, 0.017507, 0.016987, 0.016409, 0.016229", \
            "0.024472, 0.023854, 0.023003, 0.022086, 0.020946, 0.019242, 0.018076" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0036063, -0.0033278, -0.0030732, -0.002911, -0.0028054, -0.0027324, -0.0027062", \
            "-0.004009, -0.0037081, -0.0033704, -0.003117, -0.0029304, -0.0027915, -0.0027401", \
            "-0.0044724, -0.0042436, -0.003903, -0.0035565, -0.0032319, -0.0029417, -0.002823", \
            "-0.0045401, -0.0044443, -0.0042271, -0.0039243, -0.0035519, -0.0031315, -0.0029319", \
            "-0.0039498, -0.0040919, -0.0041495, -0.0040593, -0.0038086, -0.0033604, -0.0030815", \
            "-0.0017907, -0.0023113, -0.0029167, -0.0033424, -0.0035395, -0.0034117, -0.0031756", \
            "0.0036488, 0.0026646, 0.0012629, -0.00017009, -0.0015283, -0.0025475, -0.0027813" );
        }
      }
    }
  }
  cell (obpcell__buf_2) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.6166 ;
    leakage_power () {
      when : "!A" ;
      value : 1.0186 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.2146 ;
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
      capacitance : 0.0023927 ;
      rise_capacitance : 0.0023927 ;
      fall_capacitance : 0.0023927 ;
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
            "0.06683, 0.073503, 0.084903, 0.10178, 0.13325, 0.22482, 0.37646", \
            "0.070435, 0.077109, 0.088507, 0.10538, 0.13685, 0.22843, 0.38007", \
            "0.081499, 0.088164, 0.099533, 0.11636, 0.14781, 0.23942, 0.39109", \
            "0.10006, 0.10667, 0.11796, 0.13471, 0.1661, 0.25775, 0.4095", \
            "0.1288, 0.13603, 0.14787, 0.16493, 0.1964, 0.28797, 0.43975", \
            "0.16445, 0.17314, 0.18654, 0.20462, 0.2366, 0.32832, 0.48005", \
            "0.20546, 0.21617, 0.23264, 0.25338, 0.28698, 0.37877, 0.53044" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.02121, 0.027698, 0.040485, 0.062203, 0.10709, 0.24531, 0.47734", \
            "0.021214, 0.027695, 0.04049, 0.06221, 0.10709, 0.24531, 0.47734", \
            "0.021212, 0.027702, 0.040502, 0.062219, 0.1071, 0.24531, 0.47734", \
            "0.021573, 0.027987, 0.040708, 0.06236, 0.10716, 0.24532, 0.47734", \
            "0.025382, 0.031382, 0.043339, 0.0641, 0.10796, 0.2454, 0.47734", \
            "0.031924, 0.038077, 0.049269, 0.068477, 0.11047, 0.24622, 0.4776", \
            "0.04083, 0.048363, 0.060188, 0.077989, 0.11637, 0.24785, 0.47829" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.08663, 0.092995, 0.1032, 0.11677, 0.13896, 0.19484, 0.28128", \
            "0.090275, 0.096635, 0.10683, 0.12041, 0.1426, 0.19848, 0.28492", \
            "0.10178, 0.10813, 0.11831, 0.13187, 0.15407, 0.20997, 0.29642", \
            "0.12178, 0.1281, 0.13824, 0.15179, 0.17401, 0.22996, 0.31644", \
            "0.15982, 0.16641, 0.17685, 0.19063, 0.21306, 0.26921, 0.35576", \
            "0.21379, 0.2215, 0.23361, 0.24921, 0.27364, 0.33195, 0.419", \
            "0.28401, 0.2933, 0.30795, 0.32667, 0.35477, 0.4173, 0.50617" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.020199, 0.024661, 0.032335, 0.043779, 0.065324, 0.12945, 0.24006", \
            "0.020197, 0.024661, 0.032333, 0.043781, 0.065323, 0.12945, 0.24006", \
            "0.020233, 0.024682, 0.032357, 0.043824, 0.065348, 0.12945, 0.24006", \
            "0.020275, 0.024736, 0.032442, 0.043896, 0.06539, 0.12946, 0.24006", \
            "0.022364, 0.026692, 0.034073, 0.045107, 0.06614, 0.12975, 0.24015", \
            "0.028886, 0.03349, 0.041138, 0.052044, 0.072319, 0.13359, 0.24174", \
            "0.038802, 0.044103, 0.052714, 0.064187, 0.083851, 0.14201, 0.24691" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.011814, 0.01193, 0.012163, 0.012466, 0.012816, 0.013176, 0.013333", \
            "0.01176, 0.011877, 0.012108, 0.012408, 0.012759, 0.013123, 0.01328", \
            "0.01164, 0.011753, 0.011962, 0.012236, 0.012574, 0.012958, 0.013136", \
            "0.011578, 0.011646, 0.01179, 0.012002, 0.012304, 0.012721, 0.012947", \
            "0.011711, 0.011714, 0.011767, 0.011889, 0.012115, 0.012516, 0.012785", \
            "0.012264, 0.012195, 0.012146, 0.012157, 0.012265, 0.012573, 0.012848", \
            "0.013747, 0.013589, 0.013422, 0.013299, 0.013242, 0.013362, 0.013577" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.018261, 0.018397, 0.018677, 0.018986, 0.019296, 0.019578, 0.019694", \
            "0.018183, 0.018318, 0.018593, 0.018908, 0.019217, 0.0195, 0.019617", \
            "0.018053, 0.018177, 0.018436, 0.018741, 0.019053, 0.019351, 0.019476", \
            "0.017959, 0.018059, 0.018281, 0.018561, 0.018882, 0.019223, 0.019377", \
            "0.018077, 0.018104, 0.018244, 0.018471, 0.018782, 0.019179, 0.019386", \
            "0.018834, 0.018709, 0.0187, 0.01882, 0.019064, 0.019467, 0.019719", \
            "0.02078, 0.020426, 0.020155, 0.020092, 0.020199, 0.020522, 0.020788" );
        }
      }
    }
  }
  cell (obpcell__buf_4) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.79806 ;
    leakage_power () {
      when : "!A" ;
      value : 1.0812 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.51488 ;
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
      capacitance : 0.0029657 ;
      rise_capacitance : 0.0029657 ;
      fall_capacitance : 0.0029657 ;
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
            "0.059712, 0.065024, 0.074367, 0.088511, 0.11516, 0.19261, 0.32044", \
            "0.063324, 0.068632, 0.077977, 0.092112, 0.11876, 0.19622, 0.32406", \
            "0.074451, 0.079752, 0.089061, 0.10313, 0.12971, 0.20718, 0.33508", \
            "0.09265, 0.097912, 0.10714, 0.1211, 0.14757, 0.22502, 0.35301", \
            "0.11862, 0.12441, 0.13414, 0.14839, 0.17496, 0.25225, 0.38024", \
            "0.15007, 0.15702, 0.16804, 0.18315, 0.21005, 0.28735, 0.41534", \
            "0.1848, 0.1934, 0.20702, 0.22453, 0.25298, 0.33038, 0.45812" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.019494, 0.024947, 0.03585, 0.054372, 0.092516, 0.20941, 0.40531", \
            "0.019481, 0.024945, 0.03585, 0.054373, 0.092516, 0.20941, 0.40531", \
            "0.019494, 0.024947, 0.035864, 0.054403, 0.092526, 0.20941, 0.40531", \
            "0.020164, 0.025446, 0.036206, 0.0546, 0.09261, 0.20942, 0.40531", \
            "0.023882, 0.028809, 0.038867, 0.056516, 0.093588, 0.20958, 0.40532", \
            "0.030117, 0.035111, 0.044463, 0.060633, 0.095966, 0.21046, 0.40571", \
            "0.038695, 0.044849, 0.054806, 0.069853, 0.10202, 0.21228, 0.4065" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.074187, 0.078553, 0.085656, 0.095096, 0.11028, 0.14708, 0.2018", \
            "0.07765, 0.082012, 0.089107, 0.09855, 0.11374, 0.15054, 0.20527", \
            "0.088838, 0.093182, 0.10026, 0.10969, 0.12488, 0.1617, 0.21643", \
            "0.1085, 0.11281, 0.11986, 0.12928, 0.1445, 0.18137, 0.23613", \
            "0.14341, 0.14812, 0.15571, 0.1657, 0.18148, 0.21879, 0.27367", \
            "0.19023, 0.19588, 0.20496, 0.21669, 0.23459, 0.27473, 0.33103", \
            "0.25058, 0.25741, 0.26845, 0.28282, 0.30443, 0.34963, 0.4085" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.016888, 0.019725, 0.024757, 0.032167, 0.045802, 0.08505, 0.15192", \
            "0.016876, 0.019739, 0.024759, 0.032154, 0.045797, 0.085051, 0.15192", \
            "0.016884, 0.019734, 0.024779, 0.032169, 0.045817, 0.085053, 0.15191", \
            "0.016931, 0.019806, 0.024862, 0.032258, 0.045865, 0.085065, 0.15192", \
            "0.020183, 0.02297, 0.027794, 0.034826, 0.047772, 0.085928, 0.15224", \
            "0.027037, 0.030098, 0.035243, 0.042395, 0.054998, 0.091645, 0.15574", \
            "0.036795, 0.040343, 0.046353, 0.054478, 0.067527, 0.10215, 0.16286" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.014892, 0.015038, 0.015317, 0.01571, 0.016229, 0.016834, 0.017114", \
            "0.014799, 0.014946, 0.015225, 0.015611, 0.016125, 0.016738, 0.017024", \
            "0.014609, 0.014745, 0.014996, 0.015335, 0.015797, 0.016424, 0.016758", \
            "0.014513, 0.014591, 0.01475, 0.014995, 0.015379, 0.016007, 0.016414", \
            "0.01468, 0.01469, 0.01475, 0.014883, 0.015149, 0.015698, 0.016144", \
            "0.015472, 0.01541, 0.015362, 0.015368, 0.015478, 0.015859, 0.016274", \
            "0.01778, 0.017628, 0.017457, 0.017319, 0.017237, 0.017351, 0.017638" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.024194, 0.024359, 0.024687, 0.025066, 0.025444, 0.025791, 0.025934", \
            "0.024059, 0.024221, 0.024544, 0.024923, 0.025303, 0.025655, 0.025799", \
            "0.023861, 0.024006, 0.024305, 0.024661, 0.025046, 0.025424, 0.025585", \
            "0.023751, 0.023857, 0.024098, 0.024427, 0.024825, 0.02527, 0.025479", \
            "0.024106, 0.024105, 0.02423, 0.024476, 0.024844, 0.025348, 0.025624", \
            "0.025504, 0.025314, 0.025225, 0.025317, 0.02558, 0.026068, 0.026393", \
            "0.028836, 0.028412, 0.027979, 0.027784, 0.027839, 0.028198, 0.028523" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1) {
    area : 7.5072 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 2.5756e-08 ;
    leakage_power () {
      value : 2.5756e-08 ;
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
    cell_leakage_power : 1.4878e-06 ;
    leakage_power () {
      value : 1.4878e-06 ;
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
    cell_leakage_power : 9.2112e-09 ;
    leakage_power () {
      value : 9.2112e-09 ;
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
    cell_leakage_power : -1.9509e-10 ;
    leakage_power () {
      value : -1.9509e-10 ;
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
    cell_leakage_power : 1.9523e-10 ;
    leakage_power () {
      value : 1.9523e-10 ;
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
    cell_leakage_power : 1.4795e-08 ;
    leakage_power () {
      value : 1.4795e-08 ;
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
