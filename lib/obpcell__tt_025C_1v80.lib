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
  cell (obpcell__inv_1_hvt) {
    area : 7.5072 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.0046965 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0034451 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.0059478 ;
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
      capacitance : 0.00306 ;
      rise_capacitance : 0.00306 ;
      fall_capacitance : 0.00306 ;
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
            "0.031644, 0.044357, 0.068629, 0.10819, 0.18663, 0.42117, 0.81177", \
            "0.035426, 0.048104, 0.072539, 0.11232, 0.19095, 0.42567, 0.81633", \
            "0.048673, 0.061001, 0.085294, 0.12521, 0.20415, 0.43923, 0.83007", \
            "0.069469, 0.084007, 0.10791, 0.14763, 0.2266, 0.46198, 0.85303", \
            "0.1004, 0.12164, 0.15321, 0.19372, 0.27236, 0.50776, 0.89902", \
            "0.14691, 0.17831, 0.22474, 0.28141, 0.36545, 0.60023, 0.99146", \
            "0.21854, 0.264, 0.33238, 0.41594, 0.53651, 0.78684, 1.1773" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.027164, 0.044006, 0.077763, 0.13403, 0.24658, 0.58423, 1.147", \
            "0.027159, 0.044003, 0.077762, 0.13403, 0.24658, 0.58423, 1.147", \
            "0.02854, 0.044017, 0.077758, 0.13403, 0.24658, 0.58423, 1.147", \
            "0.038277, 0.050274, 0.079359, 0.13403, 0.24658, 0.58423, 1.147", \
            "0.056783, 0.071035, 0.09451, 0.14053, 0.24663, 0.58423, 1.147", \
            "0.085681, 0.10569, 0.13585, 0.17549, 0.26369, 0.58423, 1.147", \
            "0.12886, 0.15908, 0.20286, 0.25629, 0.33808, 0.60804, 1.147" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.016857, 0.022291, 0.032715, 0.049817, 0.083844, 0.18574, 0.35549", \
            "0.020357, 0.025848, 0.036359, 0.053517, 0.087583, 0.1895, 0.35926", \
            "0.02889, 0.036322, 0.047504, 0.064728, 0.098861, 0.20084, 0.37062", \
            "0.036604, 0.047478, 0.063682, 0.08371, 0.11781, 0.2198, 0.38959", \
            "0.044045, 0.059974, 0.083706, 0.11288, 0.15558, 0.25786, 0.42758", \
            "0.047328, 0.070723, 0.10557, 0.1483, 0.21043, 0.33471, 0.50396", \
            "0.037223, 0.071452, 0.12261, 0.18536, 0.27635, 0.45661, 0.65789" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.011086, 0.017788, 0.031336, 0.053915, 0.099062, 0.23453, 0.46032", \
            "0.011358, 0.017776, 0.031338, 0.053913, 0.099062, 0.23453, 0.46032", \
            "0.017346, 0.02225, 0.033178, 0.054077, 0.099059, 0.23453, 0.46032", \
            "0.026205, 0.032986, 0.043728, 0.060406, 0.10032, 0.23453, 0.46032", \
            "0.040614, 0.050114, 0.064622, 0.08338, 0.11565, 0.23575, 0.46032", \
            "0.063775, 0.077538, 0.098053, 0.12373, 0.1628, 0.26185, 0.46359", \
            "0.10123, 0.12141, 0.15118, 0.18773, 0.24177, 0.35509, 0.5184" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.0086996, 0.0088938, 0.0090565, 0.0091539, 0.0092176, 0.0092623, 0.0092034", \
            "0.0084937, 0.008686, 0.0088927, 0.009043, 0.0091543, 0.0092383, 0.0091926", \
            "0.0082856, 0.0084158, 0.0086044, 0.0087955, 0.0089802, 0.0091512, 0.0091404", \
            "0.0082175, 0.0082916, 0.0084179, 0.008579, 0.0087826, 0.0090283, 0.0090558", \
            "0.0082572, 0.0082778, 0.0083326, 0.0084253, 0.008581, 0.0088511, 0.0089064", \
            "0.0084835, 0.0084453, 0.008419, 0.0084247, 0.0084821, 0.0086706, 0.0086562", \
            "0.0091042, 0.0089812, 0.0088445, 0.0087302, 0.0086414, 0.0086317, 0.0081324" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.00065446, -0.00054368, -0.00046544, -0.00042523, -0.00040139, -0.00038605, -0.00038074", \
            "-0.00082474, -0.00066994, -0.00054724, -0.0004779, -0.00043438, -0.00040504, -0.00039466", \
            "-0.0011111, -0.00093231, -0.00074001, -0.00060637, -0.00051077, -0.00044035, -0.00041435", \
            "-0.0012916, -0.0011443, -0.00094366, -0.00076503, -0.00061463, -0.00049014, -0.00044097", \
            "-0.0013519, -0.0012753, -0.0011317, -0.00095684, -0.00076647, -0.00057322, -0.00048732", \
            "-0.0012013, -0.0012126, -0.0011773, -0.0010835, -0.00092251, -0.00068842, -0.00055852", \
            "-0.00062124, -0.00075588, -0.00087857, -0.00093923, -0.00092287, -0.00077226, -0.00063154" );
        }
      }
    }
  }
  cell (obpcell__inv_2_hvt) {
    area : 9.384 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.0093865 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0068835 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.011889 ;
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
      capacitance : 0.0056129 ;
      rise_capacitance : 0.0056129 ;
      fall_capacitance : 0.0056129 ;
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
            "0.024521, 0.03132, 0.044092, 0.064514, 0.10449, 0.22325, 0.42067", \
            "0.028502, 0.035127, 0.047877, 0.068435, 0.10863, 0.22763, 0.42516", \
            "0.04208, 0.048396, 0.060802, 0.081236, 0.12156, 0.24094, 0.43872", \
            "0.059501, 0.068964, 0.083755, 0.10389, 0.14399, 0.26347, 0.46147", \
            "0.085622, 0.099546, 0.12112, 0.14835, 0.19004, 0.30915, 0.50722", \
            "0.12516, 0.14556, 0.17741, 0.21745, 0.27645, 0.40189, 0.59957", \
            "0.18779, 0.21657, 0.26258, 0.32144, 0.40835, 0.58149, 0.7858" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.018382, 0.027007, 0.044268, 0.073069, 0.13065, 0.30338, 0.59126", \
            "0.018329, 0.026993, 0.044261, 0.07307, 0.13065, 0.30338, 0.59126", \
            "0.021518, 0.028518, 0.044301, 0.073063, 0.13065, 0.30338, 0.59126", \
            "0.031851, 0.038369, 0.05068, 0.075228, 0.13064, 0.30338, 0.59126", \
            "0.047433, 0.056536, 0.071307, 0.09142, 0.13787, 0.30338, 0.59126", \
            "0.071714, 0.085057, 0.10559, 0.13196, 0.17365, 0.31411, 0.59126", \
            "0.10773, 0.12767, 0.15849, 0.19662, 0.25291, 0.37874, 0.61534" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.013781, 0.016667, 0.022083, 0.030797, 0.047966, 0.099177, 0.1844", \
            "0.017303, 0.020203, 0.025661, 0.034446, 0.051671, 0.10293, 0.18817", \
            "0.023771, 0.028611, 0.036108, 0.045618, 0.062893, 0.11422, 0.1995", \
            "0.029121, 0.036162, 0.047161, 0.061078, 0.081819, 0.13317, 0.21845", \
            "0.033038, 0.043362, 0.059483, 0.079881, 0.11011, 0.1714, 0.2565", \
            "0.03111, 0.046259, 0.069949, 0.09992, 0.14424, 0.23323, 0.33331", \
            "0.013526, 0.035596, 0.070251, 0.11424, 0.17935, 0.30954, 0.45445" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.007474, 0.010881, 0.017702, 0.02915, 0.051961, 0.12044, 0.23454", \
            "0.0082821, 0.011216, 0.017695, 0.029138, 0.051965, 0.12044, 0.23454", \
            "0.01412, 0.017226, 0.022307, 0.031383, 0.052232, 0.12043, 0.23454", \
            "0.021767, 0.026075, 0.032962, 0.042262, 0.058986, 0.12079, 0.23454", \
            "0.034285, 0.040402, 0.05002, 0.062496, 0.082001, 0.13292, 0.23585", \
            "0.05446, 0.063473, 0.077385, 0.094999, 0.12163, 0.17865, 0.26227", \
            "0.087588, 0.10078, 0.12115, 0.14672, 0.18461, 0.26263, 0.35529" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.014443, 0.01478, 0.015145, 0.015413, 0.015612, 0.015763, 0.01582", \
            "0.01412, 0.014393, 0.014761, 0.015101, 0.015406, 0.01567, 0.015777", \
            "0.013846, 0.014001, 0.014253, 0.014563, 0.014944, 0.015396, 0.01562", \
            "0.013802, 0.013878, 0.01402, 0.014226, 0.014543, 0.015062, 0.015397", \
            "0.013962, 0.013966, 0.014003, 0.014088, 0.014265, 0.014685, 0.015075", \
            "0.014506, 0.014429, 0.014347, 0.014293, 0.01429, 0.014457, 0.014747", \
            "0.015892, 0.015684, 0.015428, 0.015182, 0.014929, 0.014696, 0.014695" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0028344, -0.0025949, -0.0023941, -0.0022704, -0.002191, -0.0021365, -0.0021172", \
            "-0.0032094, -0.0029218, -0.002631, -0.0024301, -0.0022893, -0.0021878, -0.0021509", \
            "-0.0037226, -0.0034631, -0.0031178, -0.0028, -0.0025295, -0.0023047, -0.0022161", \
            "-0.0039638, -0.0037975, -0.0035123, -0.0031809, -0.0028237, -0.0024641, -0.0023052", \
            "-0.0039586, -0.0038984, -0.0037522, -0.0035193, -0.0031747, -0.002706, -0.0024523", \
            "-0.0035183, -0.0035808, -0.0036116, -0.0035649, -0.0033913, -0.0029749, -0.0026529", \
            "-0.0021646, -0.0024022, -0.0026843, -0.0029132, -0.003065, -0.0030084, -0.0027835" );
        }
      }
    }
  }
  cell (obpcell__buf_2_hvt) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.01395 ;
    leakage_power () {
      when : "!A" ;
      value : 0.015189 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.012711 ;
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
      capacitance : 0.0022527 ;
      rise_capacitance : 0.0022527 ;
      fall_capacitance : 0.0022527 ;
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
            "0.07292, 0.080891, 0.094905, 0.11624, 0.15687, 0.27616, 0.47382", \
            "0.076565, 0.084536, 0.098545, 0.11987, 0.16051, 0.27981, 0.47747", \
            "0.087685, 0.09564, 0.1096, 0.13087, 0.17148, 0.29083, 0.48855", \
            "0.10627, 0.11417, 0.12804, 0.14924, 0.18982, 0.30928, 0.5071", \
            "0.13552, 0.14378, 0.15799, 0.17938, 0.21993, 0.33939, 0.53732", \
            "0.17201, 0.18125, 0.19639, 0.21831, 0.25913, 0.37874, 0.57665", \
            "0.21099, 0.22238, 0.23986, 0.2633, 0.30474, 0.42412, 0.62222" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.023734, 0.031835, 0.048073, 0.075659, 0.13221, 0.30447, 0.59237", \
            "0.023739, 0.031833, 0.048077, 0.075667, 0.13221, 0.30447, 0.59238", \
            "0.023733, 0.031845, 0.048083, 0.075682, 0.13222, 0.30447, 0.59237", \
            "0.023918, 0.032024, 0.048202, 0.075751, 0.13224, 0.30447, 0.59238", \
            "0.026444, 0.034192, 0.049861, 0.076764, 0.13264, 0.30449, 0.59238", \
            "0.03192, 0.039088, 0.053696, 0.079461, 0.13421, 0.30504, 0.59249", \
            "0.041549, 0.048702, 0.062111, 0.085562, 0.13739, 0.30601, 0.5932" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.10664, 0.11348, 0.12424, 0.13837, 0.16125, 0.21804, 0.30484", \
            "0.11076, 0.11761, 0.12835, 0.14249, 0.16538, 0.22217, 0.30897", \
            "0.12379, 0.13062, 0.14135, 0.15548, 0.17837, 0.23517, 0.32198", \
            "0.14641, 0.15321, 0.16392, 0.17804, 0.20093, 0.25775, 0.34457", \
            "0.19239, 0.19917, 0.20986, 0.22398, 0.24691, 0.30381, 0.39067", \
            "0.27264, 0.2805, 0.29252, 0.30782, 0.3319, 0.38971, 0.47671", \
            "0.39117, 0.401, 0.41595, 0.43446, 0.46198, 0.52374, 0.61234" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.023534, 0.027785, 0.035219, 0.046517, 0.067938, 0.13157, 0.24147", \
            "0.023533, 0.027794, 0.03521, 0.046521, 0.067929, 0.13156, 0.24147", \
            "0.023556, 0.027792, 0.035207, 0.046534, 0.067931, 0.13157, 0.24147", \
            "0.023568, 0.027795, 0.035255, 0.046569, 0.06796, 0.13157, 0.24147", \
            "0.023783, 0.02806, 0.035513, 0.046777, 0.068104, 0.13162, 0.24148", \
            "0.03003, 0.034218, 0.041206, 0.051714, 0.071816, 0.13336, 0.24204", \
            "0.040932, 0.045919, 0.053692, 0.064145, 0.083083, 0.14131, 0.24663" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.011386, 0.011568, 0.011856, 0.012182, 0.012524, 0.01285, 0.012985", \
            "0.011344, 0.011525, 0.011811, 0.012134, 0.012477, 0.012808, 0.012946", \
            "0.01124, 0.011413, 0.011675, 0.011969, 0.012302, 0.012659, 0.012818", \
            "0.011081, 0.01122, 0.011435, 0.011691, 0.01201, 0.012417, 0.012627", \
            "0.010941, 0.011041, 0.011204, 0.011416, 0.011705, 0.012136, 0.012402", \
            "0.010948, 0.011004, 0.011114, 0.011273, 0.011513, 0.011927, 0.012233", \
            "0.011274, 0.011284, 0.011333, 0.011429, 0.011604, 0.011961, 0.012276" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.017766, 0.017948, 0.018246, 0.018563, 0.018867, 0.019139, 0.01925", \
            "0.017689, 0.017872, 0.018169, 0.018489, 0.018794, 0.019066, 0.019177", \
            "0.017553, 0.017726, 0.018017, 0.018332, 0.018639, 0.018919, 0.019033", \
            "0.017441, 0.017603, 0.017867, 0.018166, 0.018475, 0.018777, 0.018906", \
            "0.017328, 0.017452, 0.017671, 0.017938, 0.018256, 0.018615, 0.018787", \
            "0.017386, 0.017451, 0.017597, 0.01781, 0.018106, 0.018512, 0.018739", \
            "0.017805, 0.017788, 0.01784, 0.017971, 0.018206, 0.018608, 0.018881" );
        }
      }
    }
  }
  cell (obpcell__buf_4_hvt) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.014163 ;
    leakage_power () {
      when : "!A" ;
      value : 0.015141 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.013184 ;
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
      capacitance : 0.0028504 ;
      rise_capacitance : 0.0028504 ;
      fall_capacitance : 0.0028504 ;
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
            "0.065672, 0.072133, 0.083767, 0.10175, 0.13613, 0.2366, 0.40251", \
            "0.069323, 0.075784, 0.087415, 0.10539, 0.13976, 0.24025, 0.40617", \
            "0.080504, 0.086947, 0.098519, 0.1164, 0.15069, 0.25121, 0.41723", \
            "0.09875, 0.10513, 0.11662, 0.13439, 0.16859, 0.26917, 0.43533", \
            "0.12528, 0.13197, 0.14375, 0.16169, 0.1959, 0.29636, 0.46261", \
            "0.15736, 0.16479, 0.1773, 0.19565, 0.22995, 0.33051, 0.49672", \
            "0.18906, 0.19819, 0.21266, 0.23233, 0.26719, 0.36738, 0.5336" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.02229, 0.029132, 0.042903, 0.066292, 0.114, 0.25886, 0.50083", \
            "0.022296, 0.029131, 0.042904, 0.066294, 0.11399, 0.25886, 0.50083", \
            "0.022282, 0.029144, 0.042915, 0.066299, 0.114, 0.25886, 0.50083", \
            "0.022605, 0.029399, 0.043084, 0.066396, 0.11404, 0.25886, 0.50083", \
            "0.025133, 0.031593, 0.044817, 0.067575, 0.11458, 0.25889, 0.50083", \
            "0.030255, 0.036168, 0.048442, 0.070092, 0.11605, 0.25957, 0.50109", \
            "0.039407, 0.045284, 0.056464, 0.076047, 0.11929, 0.26051, 0.50181" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.090807, 0.095536, 0.10307, 0.11296, 0.12872, 0.16642, 0.22166", \
            "0.09489, 0.099617, 0.10715, 0.11704, 0.1328, 0.1705, 0.22575", \
            "0.10795, 0.11267, 0.12018, 0.13006, 0.14582, 0.18353, 0.23878", \
            "0.13072, 0.13541, 0.1429, 0.15277, 0.16854, 0.20628, 0.26154", \
            "0.17667, 0.18139, 0.1889, 0.19881, 0.21465, 0.25249, 0.3078", \
            "0.25236, 0.2581, 0.26708, 0.27848, 0.29587, 0.33546, 0.39134", \
            "0.36485, 0.37206, 0.38336, 0.3976, 0.4186, 0.46264, 0.5209" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.019858, 0.02257, 0.027368, 0.034654, 0.048184, 0.087233, 0.15357", \
            "0.019879, 0.022576, 0.027379, 0.034646, 0.048197, 0.087226, 0.15356", \
            "0.019881, 0.02258, 0.027402, 0.034662, 0.048207, 0.08723, 0.15356", \
            "0.019865, 0.02261, 0.027427, 0.034705, 0.048238, 0.087235, 0.15357", \
            "0.02071, 0.023315, 0.027975, 0.035131, 0.048513, 0.087364, 0.15361", \
            "0.027603, 0.030398, 0.035031, 0.041684, 0.054045, 0.090899, 0.15533", \
            "0.038313, 0.041665, 0.047107, 0.054347, 0.066436, 0.10066, 0.16193" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.014483, 0.014692, 0.015037, 0.015464, 0.015979, 0.01654, 0.01679", \
            "0.01441, 0.014621, 0.014962, 0.015382, 0.015893, 0.016465, 0.01672", \
            "0.01424, 0.01444, 0.014748, 0.015114, 0.015578, 0.016176, 0.016483", \
            "0.013989, 0.014143, 0.01439, 0.014697, 0.015115, 0.015744, 0.016133", \
            "0.013787, 0.013897, 0.014085, 0.014329, 0.014687, 0.015296, 0.015746", \
            "0.013797, 0.01386, 0.013982, 0.014162, 0.014445, 0.014987, 0.015457", \
            "0.014251, 0.014266, 0.014319, 0.014423, 0.014619, 0.015056, 0.015498" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.0237, 0.023916, 0.02428, 0.024668, 0.025042, 0.025376, 0.025512", \
            "0.023573, 0.023792, 0.02415, 0.02454, 0.024916, 0.025252, 0.025388", \
            "0.023361, 0.023564, 0.023913, 0.024291, 0.024669, 0.025018, 0.02516", \
            "0.023194, 0.023378, 0.023685, 0.024042, 0.024423, 0.02481, 0.024979", \
            "0.023042, 0.023176, 0.023424, 0.023741, 0.02413, 0.024595, 0.024825", \
            "0.023161, 0.023226, 0.023383, 0.023629, 0.023984, 0.024497, 0.024795", \
            "0.023806, 0.023775, 0.023816, 0.023955, 0.024226, 0.02472, 0.025067" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1_hvt) {
    area : 7.5072 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 3.8116e-08 ;
    leakage_power () {
      value : 3.8116e-08 ;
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
  cell (obpcell__tielo_1_hvt) {
    area : 7.5072 ;
    cell_footprint : "tielo" ;
    cell_leakage_power : 2.5694e-08 ;
    leakage_power () {
      value : 2.5694e-08 ;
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
}
