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
    area : 5.6304 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.25555 ;
    leakage_power () {
      when : "!A" ;
      value : 0.003445 ;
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
      capacitance : 0.002959 ;
      rise_capacitance : 0.002959 ;
      fall_capacitance : 0.002959 ;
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
            "0.026443, 0.03594, 0.05424, 0.084144, 0.14347, 0.32087, 0.61631", \
            "0.029773, 0.039231, 0.057617, 0.087663, 0.14713, 0.32465, 0.62013", \
            "0.041325, 0.050484, 0.068641, 0.098699, 0.15832, 0.33608, 0.63167", \
            "0.055122, 0.068236, 0.088303, 0.11799, 0.17746, 0.35529, 0.65099", \
            "0.072989, 0.091854, 0.12092, 0.15741, 0.21677, 0.39413, 0.68979", \
            "0.09631, 0.12241, 0.16385, 0.21652, 0.29447, 0.47323, 0.76817", \
            "0.12903, 0.16335, 0.21965, 0.29395, 0.40625, 0.63326, 0.9271" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.024709, 0.037931, 0.064423, 0.1086, 0.19696, 0.46203, 0.90381", \
            "0.02469, 0.037919, 0.064422, 0.1086, 0.19696, 0.46203, 0.90381", \
            "0.028982, 0.03982, 0.064442, 0.1086, 0.19696, 0.46203, 0.90381", \
            "0.041961, 0.051225, 0.07115, 0.11022, 0.19696, 0.46203, 0.90381", \
            "0.061137, 0.074821, 0.096081, 0.12739, 0.20251, 0.46203, 0.90381", \
            "0.089264, 0.10933, 0.13983, 0.17786, 0.24059, 0.4686, 0.90381", \
            "0.13219, 0.15975, 0.20404, 0.2597, 0.34078, 0.5345, 0.91888" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.01808, 0.023472, 0.033901, 0.051019, 0.085053, 0.18694, 0.35667", \
            "0.02154, 0.026997, 0.037507, 0.054692, 0.088777, 0.1907, 0.36045", \
            "0.030698, 0.037667, 0.048593, 0.065845, 0.10001, 0.20202, 0.3718", \
            "0.039458, 0.049599, 0.065188, 0.0848, 0.11893, 0.22095, 0.39075", \
            "0.049208, 0.063728, 0.08626, 0.11466, 0.15682, 0.259, 0.42873", \
            "0.058514, 0.078965, 0.111, 0.15185, 0.21268, 0.33595, 0.50515", \
            "0.063431, 0.091977, 0.13694, 0.19473, 0.28182, 0.45918, 0.65938" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.012637, 0.019409, 0.032952, 0.055527, 0.10066, 0.23609, 0.4618", \
            "0.012853, 0.019387, 0.032954, 0.055526, 0.10066, 0.23608, 0.4618", \
            "0.01874, 0.023501, 0.034608, 0.055638, 0.10066, 0.23609, 0.4618", \
            "0.028033, 0.034501, 0.044883, 0.061723, 0.10182, 0.23609, 0.4618", \
            "0.042717, 0.051823, 0.066053, 0.084559, 0.11686, 0.23723, 0.4618", \
            "0.066651, 0.079228, 0.099089, 0.12468, 0.16369, 0.26299, 0.46496", \
            "0.1073, 0.12449, 0.15171, 0.18717, 0.2414, 0.35538, 0.51927" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.0097733, 0.0099368, 0.010083, 0.010174, 0.010236, 0.010281, 0.010287", \
            "0.0095729, 0.0097364, 0.0099221, 0.010063, 0.010171, 0.010254, 0.010276", \
            "0.0094304, 0.0095214, 0.0096732, 0.0098402, 0.01001, 0.010172, 0.010231", \
            "0.0095337, 0.0095446, 0.0095992, 0.0097036, 0.0098613, 0.010071, 0.010168", \
            "0.0099819, 0.0099051, 0.00983, 0.009797, 0.0098311, 0.0099821, 0.010093", \
            "0.01114, 0.010947, 0.010703, 0.010471, 0.010253, 0.01011, 0.010098", \
            "0.013802, 0.013426, 0.012933, 0.012414, 0.011803, 0.011028, 0.010525" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.00052999, -0.0004189, -0.00033117, -0.00028183, -0.00025081, -0.00022955, -0.00022197", \
            "-0.00071471, -0.00056703, -0.00043139, -0.00034554, -0.00028765, -0.00024652, -0.00023169", \
            "-0.00099672, -0.0008414, -0.0006532, -0.0005027, -0.00038449, -0.00029128, -0.00025559", \
            "-0.0011266, -0.0010202, -0.00084976, -0.00067406, -0.00050625, -0.00035317, -0.0002892", \
            "-0.00099954, -0.0010078, -0.00094405, -0.00081894, -0.00064697, -0.00044112, -0.0003403", \
            "-0.00019902, -0.00044629, -0.00064306, -0.0007098, -0.00066766, -0.00050633, -0.00038906", \
            "0.0021717, 0.0015501, 0.00080778, 0.00023609, -0.00014551, -0.00032685, -0.00031753" );
        }
      }
    }
  }
  cell (obpcell__inv_2) {
    area : 7.5072 ;
    cell_footprint : "inv" ;
    cell_leakage_power : 0.51109 ;
    leakage_power () {
      when : "!A" ;
      value : 0.006887 ;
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
      capacitance : 0.0053693 ;
      rise_capacitance : 0.0053693 ;
      fall_capacitance : 0.0053693 ;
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
            "0.020608, 0.025597, 0.035166, 0.050551, 0.080739, 0.17047, 0.31964", \
            "0.024083, 0.028951, 0.038464, 0.053923, 0.084256, 0.17416, 0.32341", \
            "0.034474, 0.040343, 0.049733, 0.064975, 0.0953, 0.18541, 0.33482", \
            "0.045208, 0.053629, 0.067142, 0.084662, 0.1146, 0.20454, 0.35402", \
            "0.0589, 0.0708, 0.090191, 0.11543, 0.15356, 0.24363, 0.39281", \
            "0.07744, 0.093316, 0.12003, 0.15587, 0.21077, 0.32336, 0.47175", \
            "0.10463, 0.12514, 0.16017, 0.20857, 0.28559, 0.44747, 0.63115" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.016886, 0.023613, 0.037146, 0.059655, 0.10468, 0.23975, 0.46484", \
            "0.016906, 0.023609, 0.037144, 0.05966, 0.10468, 0.23975, 0.46484", \
            "0.023665, 0.028275, 0.039237, 0.059887, 0.10469, 0.23975, 0.46484", \
            "0.034793, 0.041062, 0.050836, 0.067472, 0.1067, 0.23974, 0.46484", \
            "0.050684, 0.059643, 0.073929, 0.092638, 0.12467, 0.24242, 0.46484", \
            "0.074235, 0.086906, 0.10769, 0.13449, 0.17472, 0.27415, 0.47163", \
            "0.11273, 0.12902, 0.15724, 0.19574, 0.25431, 0.37314, 0.53774" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.014717, 0.017544, 0.022942, 0.031661, 0.048842, 0.10005, 0.18526", \
            "0.0182, 0.02103, 0.026475, 0.035263, 0.052514, 0.10378, 0.18901", \
            "0.025418, 0.029882, 0.037046, 0.046363, 0.063672, 0.11504, 0.20033", \
            "0.031784, 0.038244, 0.048665, 0.062167, 0.082599, 0.13396, 0.21926", \
            "0.038272, 0.047429, 0.062339, 0.081858, 0.11143, 0.17218, 0.2573", \
            "0.043135, 0.055963, 0.076953, 0.10467, 0.14714, 0.23469, 0.3342", \
            "0.042017, 0.059822, 0.089104, 0.12796, 0.18797, 0.31343, 0.45654" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.0085395, 0.012006, 0.018865, 0.030256, 0.053069, 0.12149, 0.23551", \
            "0.0093135, 0.01223, 0.018854, 0.030247, 0.053069, 0.12149, 0.23551", \
            "0.015276, 0.018262, 0.023199, 0.032331, 0.053291, 0.12149, 0.23551", \
            "0.023233, 0.027338, 0.034066, 0.043133, 0.059882, 0.12181, 0.23551", \
            "0.036016, 0.041757, 0.051111, 0.063478, 0.082802, 0.13373, 0.23677", \
            "0.057485, 0.065333, 0.078213, 0.095384, 0.12203, 0.1791, 0.2629", \
            "0.094868, 0.10554, 0.12313, 0.1466, 0.18335, 0.26191, 0.35513" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.015992, 0.016271, 0.016595, 0.016844, 0.017035, 0.017184, 0.01724", \
            "0.015666, 0.015891, 0.016217, 0.016533, 0.016825, 0.017086, 0.017194", \
            "0.015554, 0.015639, 0.015817, 0.016069, 0.016406, 0.016829, 0.017046", \
            "0.015886, 0.015869, 0.015883, 0.015964, 0.016164, 0.016573, 0.016864", \
            "0.01692, 0.016788, 0.016622, 0.016478, 0.016388, 0.016489, 0.016715", \
            "0.01943, 0.019135, 0.018728, 0.018289, 0.017779, 0.017196, 0.016999", \
            "0.025057, 0.024503, 0.023713, 0.022835, 0.021721, 0.020027, 0.018853" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "-0.0025773, -0.0023539, -0.0021349, -0.0019842, -0.0018799, -0.0018047, -0.001777", \
            "-0.0029688, -0.0027181, -0.0024208, -0.0021853, -0.0020029, -0.0018615, -0.0018078", \
            "-0.0034625, -0.0032546, -0.0029437, -0.0026193, -0.0023046, -0.0020132, -0.0018906", \
            "-0.0035785, -0.0034806, -0.0032739, -0.0029876, -0.0026286, -0.0022087, -0.0020038", \
            "-0.0030785, -0.0031825, -0.0032179, -0.0031273, -0.0028871, -0.0024453, -0.0021617", \
            "-0.0010553, -0.0015085, -0.0020459, -0.0024323, -0.0026193, -0.0025005, -0.0022651", \
            "0.0042246, 0.0033259, 0.0020228, 0.00067116, -0.00062761, -0.0016313, -0.0018735" );
        }
      }
    }
  }
  cell (obpcell__buf_2) {
    area : 11.261 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.6166 ;
    leakage_power () {
      when : "!A" ;
      value : 1.0186 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.21461 ;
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
      capacitance : 0.0021588 ;
      rise_capacitance : 0.0021588 ;
      fall_capacitance : 0.0021588 ;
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
            "0.070711, 0.076926, 0.087878, 0.10435, 0.13528, 0.22546, 0.37483", \
            "0.074319, 0.080536, 0.091485, 0.10796, 0.13888, 0.22907, 0.37845", \
            "0.08538, 0.091587, 0.10251, 0.11894, 0.14985, 0.24007, 0.38947", \
            "0.10395, 0.11011, 0.12096, 0.13733, 0.16818, 0.25844, 0.40792", \
            "0.13338, 0.14001, 0.15133, 0.16797, 0.19888, 0.28906, 0.43857", \
            "0.17027, 0.17814, 0.19081, 0.20837, 0.23978, 0.3301, 0.47955", \
            "0.2129, 0.22266, 0.23814, 0.25816, 0.29111, 0.38148, 0.53087" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.023972, 0.030176, 0.042529, 0.063574, 0.10706, 0.24109, 0.46612", \
            "0.023978, 0.030163, 0.042533, 0.063576, 0.10706, 0.24109, 0.46612", \
            "0.02398, 0.030185, 0.042537, 0.063596, 0.10707, 0.24109, 0.46612", \
            "0.024226, 0.030403, 0.042738, 0.063728, 0.10713, 0.2411, 0.46612", \
            "0.027879, 0.033633, 0.045253, 0.065394, 0.10791, 0.24118, 0.46612", \
            "0.034671, 0.040355, 0.051116, 0.069768, 0.11046, 0.242, 0.46637", \
            "0.04432, 0.051088, 0.062144, 0.079275, 0.11641, 0.24368, 0.46708" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.09094, 0.096861, 0.10665, 0.11997, 0.14203, 0.19788, 0.28432", \
            "0.094583, 0.1005, 0.11029, 0.12361, 0.14567, 0.20153, 0.28797", \
            "0.10608, 0.11199, 0.12175, 0.13507, 0.15714, 0.21301, 0.29946", \
            "0.12606, 0.13194, 0.14168, 0.15498, 0.17707, 0.23299, 0.31947", \
            "0.16446, 0.17055, 0.18051, 0.194, 0.21628, 0.27239, 0.35894", \
            "0.2196, 0.22672, 0.23825, 0.25346, 0.27765, 0.33586, 0.42289", \
            "0.2914, 0.3, 0.31397, 0.33218, 0.35995, 0.42236, 0.51124" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.022293, 0.026524, 0.034026, 0.045369, 0.066839, 0.13086, 0.24132", \
            "0.022294, 0.026525, 0.034027, 0.045371, 0.066841, 0.13086, 0.24132", \
            "0.02228, 0.026526, 0.034034, 0.045411, 0.066864, 0.13087, 0.24132", \
            "0.022318, 0.026578, 0.034124, 0.045485, 0.066907, 0.13088, 0.24132", \
            "0.024255, 0.028346, 0.035602, 0.046583, 0.067613, 0.13116, 0.24141", \
            "0.030933, 0.035278, 0.042696, 0.053517, 0.073722, 0.13493, 0.24295", \
            "0.041155, 0.046156, 0.054449, 0.065729, 0.085332, 0.14346, 0.24821" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.013566, 0.013683, 0.013904, 0.014187, 0.01452, 0.014873, 0.01503", \
            "0.013515, 0.013631, 0.01385, 0.014131, 0.014465, 0.014822, 0.01498", \
            "0.013395, 0.013503, 0.013702, 0.013961, 0.014283, 0.01466, 0.014837", \
            "0.013311, 0.01338, 0.01352, 0.013724, 0.014015, 0.014423, 0.014647", \
            "0.013411, 0.013422, 0.01348, 0.013601, 0.013821, 0.014214, 0.014481", \
            "0.013925, 0.013874, 0.013838, 0.013854, 0.013961, 0.014263, 0.014537", \
            "0.015354, 0.015229, 0.015084, 0.014973, 0.014921, 0.015038, 0.015251" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.019226, 0.019373, 0.019639, 0.019945, 0.020259, 0.020561, 0.020689", \
            "0.019147, 0.019292, 0.019559, 0.019865, 0.020181, 0.020483, 0.020612", \
            "0.019013, 0.019145, 0.019399, 0.019696, 0.020014, 0.020331, 0.020468", \
            "0.018907, 0.01902, 0.019237, 0.019512, 0.019836, 0.020195, 0.020363", \
            "0.018984, 0.019036, 0.019182, 0.019408, 0.019721, 0.020136, 0.02036", \
            "0.01966, 0.019594, 0.019614, 0.019742, 0.019988, 0.020406, 0.020676", \
            "0.021497, 0.021232, 0.021031, 0.020994, 0.021107, 0.021443, 0.021725" );
        }
      }
    }
  }
  cell (obpcell__buf_4) {
    area : 11.261 ;
    cell_footprint : "buf" ;
    cell_leakage_power : 0.79806 ;
    leakage_power () {
      when : "!A" ;
      value : 1.0812 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.51487 ;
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
      capacitance : 0.0028249 ;
      rise_capacitance : 0.0028249 ;
      fall_capacitance : 0.0028249 ;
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
            "0.063901, 0.068856, 0.077822, 0.091602, 0.11773, 0.19385, 0.31953", \
            "0.067517, 0.072471, 0.081437, 0.095211, 0.12133, 0.19746, 0.32315", \
            "0.07864, 0.083584, 0.092517, 0.10624, 0.1323, 0.20844, 0.33419", \
            "0.096949, 0.10185, 0.11071, 0.12433, 0.15029, 0.22641, 0.35225", \
            "0.12386, 0.12917, 0.13844, 0.15232, 0.17836, 0.25431, 0.38014", \
            "0.15681, 0.16308, 0.17346, 0.18812, 0.2145, 0.29046, 0.41627", \
            "0.19351, 0.20134, 0.2141, 0.23095, 0.25881, 0.33488, 0.46044" );
        }
        rise_transition (del_7x7) {
          values ( \
            "0.022325, 0.027546, 0.038063, 0.055919, 0.092712, 0.20559, 0.39484", \
            "0.022322, 0.027546, 0.038065, 0.055925, 0.092711, 0.20558, 0.39484", \
            "0.022321, 0.027555, 0.038078, 0.055941, 0.092722, 0.20559, 0.39484", \
            "0.022846, 0.027988, 0.038359, 0.056119, 0.092797, 0.20559, 0.39484", \
            "0.026412, 0.031203, 0.040955, 0.057986, 0.093761, 0.20575, 0.39484", \
            "0.032838, 0.037483, 0.046472, 0.062125, 0.096204, 0.20666, 0.39522", \
            "0.042144, 0.04768, 0.056959, 0.071386, 0.10236, 0.20854, 0.39604" );
        }
        cell_fall (del_7x7) {
          values ( \
            "0.078771, 0.082829, 0.089629, 0.098888, 0.11401, 0.15086, 0.20561", \
            "0.082233, 0.086288, 0.093082, 0.10234, 0.11746, 0.15432, 0.20907", \
            "0.09339, 0.09743, 0.10421, 0.11346, 0.12858, 0.16546, 0.22022", \
            "0.113, 0.11701, 0.12376, 0.13301, 0.14816, 0.18508, 0.23988", \
            "0.14862, 0.15297, 0.16017, 0.16992, 0.18552, 0.22284, 0.27775", \
            "0.19696, 0.20216, 0.21077, 0.22215, 0.23985, 0.27997, 0.3363", \
            "0.25916, 0.26549, 0.276, 0.28996, 0.3113, 0.35648, 0.41548" );
        }
        fall_transition (del_7x7) {
          values ( \
            "0.018604, 0.021345, 0.026195, 0.03357, 0.047114, 0.086176, 0.15271", \
            "0.018611, 0.021348, 0.026215, 0.033571, 0.047117, 0.086177, 0.15271", \
            "0.018616, 0.021365, 0.026235, 0.033592, 0.047131, 0.086182, 0.1527", \
            "0.018682, 0.021447, 0.026337, 0.033688, 0.0472, 0.086204, 0.15271", \
            "0.021679, 0.024357, 0.029056, 0.036016, 0.048915, 0.086984, 0.15302", \
            "0.028652, 0.031564, 0.036534, 0.04361, 0.056187, 0.092714, 0.15648", \
            "0.038673, 0.042071, 0.047867, 0.055855, 0.068837, 0.10341, 0.16385" );
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_7x7) {
          values ( \
            "0.01707, 0.017207, 0.017468, 0.017836, 0.01833, 0.018931, 0.01922", \
            "0.016981, 0.017119, 0.017378, 0.01774, 0.018231, 0.018839, 0.019134", \
            "0.016787, 0.016916, 0.017151, 0.01747, 0.017914, 0.018535, 0.018873", \
            "0.016658, 0.016734, 0.016888, 0.017124, 0.017495, 0.018113, 0.018524", \
            "0.016782, 0.016799, 0.016862, 0.016992, 0.017249, 0.01779, 0.018236", \
            "0.017518, 0.017473, 0.017436, 0.017446, 0.017554, 0.017926, 0.018338", \
            "0.019738, 0.019619, 0.019472, 0.019346, 0.019266, 0.019372, 0.019651" );
        }
        fall_power (pwr_7x7) {
          values ( \
            "0.025836, 0.026006, 0.026319, 0.026684, 0.027068, 0.027443, 0.027605", \
            "0.025699, 0.025867, 0.026177, 0.026542, 0.026929, 0.027309, 0.027472", \
            "0.025495, 0.025647, 0.02593, 0.026277, 0.026668, 0.027072, 0.027251", \
            "0.025361, 0.025478, 0.025717, 0.026037, 0.026434, 0.026902, 0.027132", \
            "0.025638, 0.025671, 0.025814, 0.026059, 0.026427, 0.026952, 0.027252", \
            "0.026915, 0.026798, 0.026762, 0.026868, 0.027134, 0.027638, 0.027987", \
            "0.030114, 0.029781, 0.029442, 0.029295, 0.029363, 0.029732, 0.030077" );
        }
      }
    }
  }
  cell (obpcell__tiehi_1) {
    area : 5.6304 ;
    cell_footprint : "tiehi" ;
    cell_leakage_power : 1.8398e-08 ;
    leakage_power () {
      value : 1.8398e-08 ;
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
    cell_leakage_power : 1.497e-06 ;
    leakage_power () {
      value : 1.497e-06 ;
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
    cell_leakage_power : 1.4512e-08 ;
    leakage_power () {
      value : 1.4512e-08 ;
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
