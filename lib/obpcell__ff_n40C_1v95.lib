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
    area : 7.5072 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.060582 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0038087 ;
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
      capacitance : 0.0032158 ;
      rise_capacitance : 0.0032158 ;
      fall_capacitance : 0.0032158 ;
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
            "0.021355, 0.0303, 0.047389, 0.0751, 0.12984, 0.29322, 0.56515", \
            "0.024601, 0.033272, 0.050298, 0.078115, 0.13302, 0.29656, 0.56857", \
            "0.034479, 0.044064, 0.060504, 0.088071, 0.14299, 0.30676, 0.57892", \
            "0.04494, 0.058312, 0.078777, 0.1061, 0.16053, 0.32412, 0.59634", \
            "0.059602, 0.077499, 0.10563, 0.1415, 0.19729, 0.35973, 0.63161", \
            "0.082803, 0.10524, 0.14234, 0.19151, 0.26652, 0.43337, 0.70364", \
            "0.12239, 0.15, 0.19629, 0.26034, 0.36261, 0.57961, 0.85164" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.018616, 0.030785, 0.055133, 0.095721, 0.17688, 0.42036, 0.82614", \
            "0.018642, 0.030765, 0.05514, 0.095717, 0.17688, 0.42036, 0.82614", \
            "0.025668, 0.03465, 0.055979, 0.095716, 0.17688, 0.42036, 0.82614", \
            "0.036558, 0.047487, 0.065031, 0.09934, 0.17688, 0.42036, 0.82614", \
            "0.051407, 0.066437, 0.089397, 0.11949, 0.18627, 0.42035, 0.82614", \
            "0.074426, 0.094035, 0.12585, 0.16624, 0.22845, 0.43276, 0.82614", \
            "0.11625, 0.13864, 0.17898, 0.23466, 0.31939, 0.50752, 0.85264" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.012573, 0.016523, 0.024067, 0.036397, 0.060881, 0.13414, 0.25617", \
            "0.015521, 0.019619, 0.027198, 0.039564, 0.064082, 0.13737, 0.2594", \
            "0.019753, 0.026444, 0.036489, 0.049317, 0.073821, 0.14712, 0.26917", \
            "0.022021, 0.031409, 0.045717, 0.063615, 0.090382, 0.16351, 0.28551", \
            "0.021684, 0.034495, 0.054336, 0.079624, 0.11741, 0.19672, 0.3184", \
            "0.014414, 0.031954, 0.0591, 0.09394, 0.14697, 0.2565, 0.3851", \
            "-0.0089823, 0.014857, 0.052037, 0.099785, 0.17265, 0.32613, 0.50346" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.0077213, 0.012516, 0.022259, 0.038486, 0.070918, 0.16823, 0.33044", \
            "0.0092737, 0.01326, 0.022275, 0.038485, 0.070916, 0.16823, 0.33044", \
            "0.015539, 0.020073, 0.027233, 0.040531, 0.070962, 0.16823, 0.33044", \
            "0.02328, 0.029514, 0.039143, 0.051547, 0.076701, 0.16823, 0.33044", \
            "0.036116, 0.044376, 0.057493, 0.074454, 0.10039, 0.17702, 0.33046", \
            "0.058569, 0.06941, 0.086593, 0.10941, 0.14493, 0.22049, 0.34958", \
            "0.099496, 0.1134, 0.13594, 0.16575, 0.21301, 0.31591, 0.43828" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.010188, 0.01046, 0.010732, 0.010914, 0.011041, 0.011134, 0.011164", \
            "0.010009, 0.010206, 0.010476, 0.010714, 0.010913, 0.011076, 0.011138", \
            "0.010075, 0.010117, 0.010238, 0.010422, 0.010659, 0.01093, 0.011057", \
            "0.010538, 0.010462, 0.010409, 0.010427, 0.010543, 0.010797, 0.010965", \
            "0.011748, 0.011525, 0.011265, 0.011039, 0.010866, 0.010838, 0.010934", \
            "0.014555, 0.014095, 0.013539, 0.012981, 0.012352, 0.011632, 0.011322", \
            "0.020756, 0.019896, 0.018829, 0.017754, 0.016456, 0.014537, 0.013198" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.001472, -0.0012946, -0.0011604, -0.0010861, -0.0010409, -0.0010109, -0.0010004", \
            "-0.0017026, -0.001492, -0.0013007, -0.0011791, -0.0010979, -0.0010407, -0.0010201", \
            "-0.001974, -0.0017983, -0.0015699, -0.0013786, -0.0012247, -0.0011013, -0.0010534", \
            "-0.0019432, -0.001908, -0.0017556, -0.0015643, -0.0013659, -0.0011757, -0.001094", \
            "-0.0011096, -0.0014574, -0.0016457, -0.0016137, -0.0014715, -0.0012571, -0.0011427", \
            "0.0014937, 0.00064786, -0.00033531, -0.00097978, -0.0012289, -0.0012146, -0.0011349", \
            "0.0076359, 0.0062442, 0.0042843, 0.0022772, 0.00047873, -0.00054404, -0.00078888" );
        }
      }
    }
  }
  cell (obpcell__inv_2) {
    area : 9.384 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.12116 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0076134 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.23471 ;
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
      capacitance : 0.00591 ;
      rise_capacitance : 0.00591 ;
      fall_capacitance : 0.00591 ;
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
            "0.016843, 0.021559, 0.03061, 0.045098, 0.073336, 0.1569, 0.29562", \
            "0.02037, 0.024788, 0.03358, 0.048023, 0.076363, 0.16013, 0.29895", \
            "0.028364, 0.034581, 0.044324, 0.058262, 0.086326, 0.17015, 0.30914", \
            "0.036562, 0.044996, 0.058519, 0.076153, 0.10431, 0.18755, 0.32645", \
            "0.048906, 0.059645, 0.077693, 0.10184, 0.13911, 0.2238, 0.36192", \
            "0.069757, 0.082898, 0.10548, 0.13714, 0.18796, 0.29672, 0.43518", \
            "0.10656, 0.1226, 0.15038, 0.18974, 0.25548, 0.40378, 0.58057" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.012589, 0.018962, 0.031616, 0.052672, 0.094775, 0.22102, 0.43142", \
            "0.013465, 0.019056, 0.031605, 0.052675, 0.094774, 0.22102, 0.43142", \
            "0.021534, 0.026015, 0.035465, 0.053836, 0.094764, 0.22102, 0.43143", \
            "0.029604, 0.036697, 0.048144, 0.063341, 0.098711, 0.22102, 0.43142", \
            "0.041906, 0.051345, 0.066815, 0.087062, 0.1191, 0.2265, 0.43143", \
            "0.063177, 0.07424, 0.094202, 0.12186, 0.16466, 0.26278, 0.44366", \
            "0.10424, 0.11605, 0.1387, 0.1732, 0.23122, 0.35624, 0.51749" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.010567, 0.012645, 0.016566, 0.022874, 0.035276, 0.07219, 0.13359", \
            "0.012911, 0.01557, 0.019689, 0.026013, 0.038447, 0.075395, 0.13681", \
            "0.015498, 0.019774, 0.026495, 0.035076, 0.048218, 0.085141, 0.14656", \
            "0.016114, 0.021995, 0.031438, 0.043678, 0.062167, 0.10165, 0.16295", \
            "0.01355, 0.021576, 0.034473, 0.051431, 0.077532, 0.1318, 0.19614", \
            "0.0032077, 0.014165, 0.031829, 0.055038, 0.090963, 0.16724, 0.25568", \
            "-0.024105, -0.0094506, 0.014543, 0.04632, 0.095569, 0.20065, 0.32482" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.0053197, 0.0077026, 0.01258, 0.020845, 0.037309, 0.086668, 0.16892", \
            "0.0074992, 0.0093248, 0.013371, 0.020921, 0.037312, 0.086668, 0.16892", \
            "0.012699, 0.015546, 0.020164, 0.026287, 0.039569, 0.086655, 0.16892", \
            "0.019396, 0.023276, 0.029575, 0.037862, 0.05087, 0.090509, 0.16892", \
            "0.031068, 0.036142, 0.044452, 0.055659, 0.073254, 0.11153, 0.17784", \
            "0.052094, 0.058677, 0.06956, 0.084193, 0.10764, 0.15912, 0.22138", \
            "0.091826, 0.099762, 0.1137, 0.13287, 0.16347, 0.23206, 0.31596" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.017067, 0.01745, 0.017958, 0.018396, 0.018758, 0.019053, 0.019167", \
            "0.016892, 0.017113, 0.017492, 0.017931, 0.018399, 0.018866, 0.019071", \
            "0.017252, 0.017259, 0.017338, 0.017528, 0.017883, 0.018466, 0.018823", \
            "0.018335, 0.018192, 0.018032, 0.017927, 0.01794, 0.018254, 0.018611", \
            "0.020976, 0.020615, 0.020159, 0.019698, 0.019205, 0.018765, 0.018747", \
            "0.026946, 0.026226, 0.025289, 0.024313, 0.023125, 0.021415, 0.020358", \
            "0.039831, 0.038602, 0.036861, 0.034994, 0.032713, 0.029098, 0.026149" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0046445, -0.0043241, -0.0040153, -0.0038121, -0.003671, -0.003571, -0.0035349", \
            "-0.0050543, -0.0047557, -0.0043741, -0.0040721, -0.0038373, -0.0036555, -0.0035868", \
            "-0.0054456, -0.0052576, -0.0049263, -0.0045609, -0.0041914, -0.0038411, -0.0036911", \
            "-0.0050391, -0.0051672, -0.0051114, -0.0048749, -0.0045114, -0.0040485, -0.0038127", \
            "-0.0028376, -0.0034761, -0.0041877, -0.0045612, -0.0045499, -0.0042059, -0.0039316", \
            "0.0029238, 0.0017345, 2.8788e-05, -0.0017108, -0.003182, -0.003811, -0.0037892", \
            "0.015752, 0.013988, 0.011192, 0.0078105, 0.0035514, -0.0010478, -0.0023962" );
        }
      }
    }
  }
  cell (obpcell__buf_2) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.14357 ;
    leakage_power () {
      when : "!A" ;
      value : 0.23852 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.048619 ;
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
      capacitance : 0.0024211 ;
      rise_capacitance : 0.0024211 ;
      fall_capacitance : 0.0024211 ;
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
            "0.04956, 0.055177, 0.065013, 0.079984, 0.10852, 0.19234, 0.3312", \
            "0.052685, 0.058301, 0.068125, 0.083094, 0.11162, 0.19545, 0.33432", \
            "0.062373, 0.067953, 0.077712, 0.092588, 0.12106, 0.20492, 0.34385", \
            "0.076124, 0.081856, 0.091692, 0.10651, 0.13486, 0.21867, 0.35766", \
            "0.091709, 0.098159, 0.10858, 0.12368, 0.15208, 0.23578, 0.37473", \
            "0.10584, 0.11352, 0.12552, 0.14156, 0.17016, 0.2536, 0.39256", \
            "0.11268, 0.12168, 0.13624, 0.15506, 0.18535, 0.26879, 0.40739" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.016904, 0.022728, 0.034395, 0.054365, 0.095498, 0.22127, 0.43169", \
            "0.016873, 0.022734, 0.034394, 0.054368, 0.095497, 0.22127, 0.43169", \
            "0.01692, 0.022756, 0.034438, 0.054404, 0.095513, 0.22127, 0.43169", \
            "0.018558, 0.024097, 0.035358, 0.054893, 0.095671, 0.22128, 0.43169", \
            "0.022291, 0.027651, 0.038139, 0.056749, 0.096652, 0.2215, 0.43169", \
            "0.027462, 0.033555, 0.043807, 0.060935, 0.09869, 0.22209, 0.43204", \
            "0.03462, 0.042042, 0.053855, 0.070464, 0.10506, 0.22375, 0.43265" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.063867, 0.06863, 0.076333, 0.086536, 0.10307, 0.14413, 0.20674", \
            "0.067297, 0.072054, 0.079751, 0.089955, 0.10649, 0.14755, 0.21016", \
            "0.078363, 0.083107, 0.090783, 0.10098, 0.11753, 0.1586, 0.22122", \
            "0.097607, 0.10233, 0.10998, 0.12019, 0.13677, 0.17789, 0.24054", \
            "0.12917, 0.13439, 0.14277, 0.15374, 0.17111, 0.21281, 0.27555", \
            "0.17226, 0.17835, 0.18811, 0.20086, 0.22031, 0.26446, 0.32823", \
            "0.23308, 0.24015, 0.25155, 0.26656, 0.28952, 0.33818, 0.40371" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.015472, 0.018846, 0.024672, 0.033187, 0.048862, 0.094869, 0.17399", \
            "0.015485, 0.018859, 0.024669, 0.033184, 0.048861, 0.094871, 0.17399", \
            "0.015491, 0.018877, 0.024712, 0.033213, 0.048872, 0.094875, 0.17399", \
            "0.015699, 0.019074, 0.024912, 0.033367, 0.048985, 0.094918, 0.174", \
            "0.019344, 0.022673, 0.028391, 0.036571, 0.05144, 0.096069, 0.17439", \
            "0.025419, 0.029057, 0.035201, 0.043669, 0.05819, 0.10096, 0.17718", \
            "0.033498, 0.037582, 0.044504, 0.054076, 0.069387, 0.10983, 0.1824" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.013438, 0.013551, 0.013798, 0.014153, 0.014589, 0.015058, 0.015269", \
            "0.013369, 0.013481, 0.013723, 0.014069, 0.0145, 0.014976, 0.015194", \
            "0.013273, 0.013357, 0.013542, 0.013818, 0.014206, 0.014719, 0.014984", \
            "0.013419, 0.013421, 0.013492, 0.013656, 0.013955, 0.014463, 0.014785", \
            "0.013972, 0.013892, 0.013838, 0.013863, 0.014017, 0.014428, 0.014769", \
            "0.015509, 0.015327, 0.015136, 0.015, 0.014955, 0.01515, 0.015436", \
            "0.019522, 0.019188, 0.01882, 0.018488, 0.018183, 0.01801, 0.018112" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.021557, 0.021586, 0.021834, 0.02215, 0.022464, 0.022753, 0.022872", \
            "0.021441, 0.021467, 0.021711, 0.022026, 0.022343, 0.022634, 0.022755", \
            "0.021307, 0.021311, 0.02152, 0.021821, 0.022147, 0.022467, 0.022605", \
            "0.021333, 0.021286, 0.021435, 0.021705, 0.022043, 0.022427, 0.022609", \
            "0.022182, 0.021927, 0.021878, 0.022037, 0.022329, 0.022746, 0.022977", \
            "0.024469, 0.023913, 0.023457, 0.023382, 0.023541, 0.023914, 0.024173", \
            "0.029243, 0.028396, 0.027397, 0.026825, 0.026711, 0.026927, 0.027166" );
        }
      }
    }
  }
  cell (obpcell__buf_4) {
    area : 15.014 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.19917 ;
    leakage_power () {
      when : "!A" ;
      value : 0.27331 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.12502 ;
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
      capacitance : 0.0030021 ;
      rise_capacitance : 0.0030021 ;
      fall_capacitance : 0.0030021 ;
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
            "0.045145, 0.049613, 0.057641, 0.070086, 0.094002, 0.16408, 0.27979", \
            "0.048294, 0.052765, 0.060791, 0.073221, 0.097117, 0.1672, 0.28292", \
            "0.058068, 0.062492, 0.070432, 0.082748, 0.10653, 0.1766, 0.29241", \
            "0.070873, 0.075454, 0.083475, 0.095766, 0.11937, 0.18929, 0.30514", \
            "0.084722, 0.089911, 0.098443, 0.11091, 0.13449, 0.20427, 0.32002", \
            "0.09646, 0.1027, 0.11267, 0.12607, 0.14987, 0.21925, 0.33497", \
            "0.099651, 0.107, 0.11922, 0.13532, 0.16107, 0.2308, 0.34618" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.015511, 0.020417, 0.030252, 0.047137, 0.081748, 0.18717, 0.36336", \
            "0.015548, 0.020392, 0.030262, 0.047144, 0.081753, 0.18717, 0.36336", \
            "0.015538, 0.020464, 0.030328, 0.04718, 0.081771, 0.18717, 0.36336", \
            "0.017428, 0.021984, 0.031387, 0.047797, 0.081991, 0.18718, 0.36336", \
            "0.021037, 0.025382, 0.034073, 0.049561, 0.082979, 0.18748, 0.3634", \
            "0.026147, 0.031158, 0.039677, 0.053873, 0.085167, 0.18809, 0.36381", \
            "0.033185, 0.039381, 0.04952, 0.06368, 0.092382, 0.19059, 0.36481" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.061026, 0.064535, 0.070278, 0.077891, 0.089944, 0.11846, 0.15995", \
            "0.064135, 0.067635, 0.073364, 0.080971, 0.093026, 0.12155, 0.16304", \
            "0.074574, 0.078049, 0.083757, 0.091354, 0.10341, 0.13194, 0.17344", \
            "0.093028, 0.0965, 0.1022, 0.1098, 0.12188, 0.15047, 0.192", \
            "0.12192, 0.1259, 0.13238, 0.14089, 0.15402, 0.18371, 0.2255", \
            "0.16088, 0.16553, 0.17315, 0.18323, 0.19866, 0.23141, 0.27482", \
            "0.21681, 0.22222, 0.23112, 0.24297, 0.26135, 0.29959, 0.34615" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.013937, 0.016179, 0.020164, 0.025903, 0.036191, 0.065227, 0.11446", \
            "0.013963, 0.016207, 0.020189, 0.02591, 0.036194, 0.065228, 0.11446", \
            "0.013948, 0.016227, 0.020194, 0.025955, 0.036185, 0.065233, 0.11446", \
            "0.014334, 0.016548, 0.020492, 0.026176, 0.036372, 0.065301, 0.11449", \
            "0.018516, 0.020767, 0.024678, 0.030241, 0.039918, 0.067432, 0.11542", \
            "0.024629, 0.027145, 0.031514, 0.037637, 0.047614, 0.073825, 0.11979", \
            "0.03258, 0.035385, 0.04032, 0.047302, 0.058723, 0.085091, 0.12777" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.016827, 0.016964, 0.017252, 0.017689, 0.018311, 0.019087, 0.019465", \
            "0.016712, 0.016848, 0.017131, 0.017555, 0.018156, 0.018938, 0.019332", \
            "0.016584, 0.016677, 0.016874, 0.017186, 0.017678, 0.018465, 0.018944", \
            "0.016741, 0.016749, 0.016819, 0.016988, 0.017331, 0.018038, 0.01858", \
            "0.017453, 0.017378, 0.017319, 0.017328, 0.017476, 0.017983, 0.018506", \
            "0.019712, 0.019539, 0.019344, 0.019185, 0.019097, 0.019274, 0.019658", \
            "0.026018, 0.025679, 0.025298, 0.024933, 0.024553, 0.024248, 0.02432" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.028605, 0.028565, 0.02878, 0.029149, 0.029552, 0.029939, 0.030104", \
            "0.028422, 0.028385, 0.028584, 0.028948, 0.029354, 0.029748, 0.029916", \
            "0.028259, 0.028195, 0.028355, 0.028688, 0.029097, 0.029533, 0.029729", \
            "0.028438, 0.028308, 0.02838, 0.028661, 0.029073, 0.029584, 0.02984", \
            "0.029995, 0.029619, 0.029361, 0.029447, 0.029764, 0.030289, 0.030601", \
            "0.033738, 0.033081, 0.032322, 0.03194, 0.032015, 0.032441, 0.032773", \
            "0.041312, 0.040402, 0.039144, 0.038048, 0.037532, 0.037683, 0.037969" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1) {
    area : 7.5072 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 6.0211e-08 ;
    leakage_power () {
      value : 6.0211e-08 ;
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
    cell_leakage_power : 2.1059e-08 ;
    leakage_power () {
      value : 2.1059e-08 ;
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
    cell_leakage_power : -1.3866e-08 ;
    leakage_power () {
      value : -1.3866e-08 ;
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
