/* a hand-made Liberty for the check's reader: tables whose templates name their axes in either
   order, a 1-D table, a scalar, line continuations, a comment, complex attributes */
library (mini) {
  time_unit : "1ns" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  voltage_map (VPWR, 1.8) ;
  lu_table_template (slew_load) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3") ;
    index_2 ("0.01, 0.05") ;
  }
  lu_table_template (load_slew) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.01, 0.05") ;
    index_2 ("0.1, 0.3") ;
  }
  power_lut_template (slew_1d) {
    variable_1 : input_transition_time ;
    index_1 ("0.1, 0.5") ;
  }
  cell (mini_nand2) {
    cell_leakage_power : 2.5 ;
    leakage_power () {
      when : "A B" ;
      value : 4 ;
    }
    pin (Y) {
      direction : output ;
      function : "(A * B)'" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (slew_load) {
          values ( \
            "1.0, 2.0", \
            "3.0, 4.0" );
        }
        cell_fall (load_slew) {
          values ( \
            "1.0, 3.0", \
            "2.0, 4.0" );
        }
      }
    }
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
      internal_power () {
        rise_power (slew_1d) {
          values ("1.0, 5.0") ;
        }
        fall_power (scalar) {
          values ("0.25") ;
        }
      }
    }
  }
}
