/* a hand-made inverter for the check's verdicts: one arc, its power, a pin capacitance, two
   leakage states; the values are round so that the synthetic events below match or miss them */
library (inv) {
  time_unit : "1ns" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (t2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.2") ;
    index_2 ("0.01, 0.02") ;
  }
  cell (x_inv) {
    cell_leakage_power : 2 ;
    leakage_power () {
      when : "!A" ;
      value : 1 ;
    }
    leakage_power () {
      when : "A" ;
      value : 3 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.02 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (t2) {
          values ("0.1, 0.2", "0.3, 0.4") ;
        }
        cell_fall (t2) {
          values ("0.05, 0.1", "0.15, 0.2") ;
        }
        rise_transition (t2) {
          values ("0.1, 0.2", "0.3, 0.4") ;
        }
        fall_transition (t2) {
          values ("0.05, 0.1", "0.15, 0.2") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (t2) {
          values ("0.01, 0.01", "0.01, 0.01") ;
        }
        fall_power (t2) {
          values ("0.002, 0.002", "0.002, 0.002") ;
        }
      }
    }
  }
}
