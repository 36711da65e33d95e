/* A small library written for the tests: a rising-edge flip-flop with made-up tables whose
   entries all differ, so a swapped axis, edge or table shows in the sums. */
library (tiny) {
  comment : "pewter-arcs test case; switching_power_split_model false (method A); integration window full";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  nom_voltage : 0.7;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("1, 2, 4");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("10, 20, 40");
  }
  cell (FLOP) {
    area : 1;
    cell_leakage_power : 250;
    leakage_power () {
      when : "!CLK * !D * QN";
      value : 200;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK * D * QN";
      value : 300;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "!D * !QN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.50, 0.52, 0.58");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.70, 0.74, 0.86");
        }
      }
      internal_power () {
        when : "!D * QN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.45, 0.47, 0.52");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.66, 0.69, 0.77");
        }
      }
      internal_power () {
        when : "D * QN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.40, 0.43, 0.49");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.90, 0.95, 1.07");
        }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (delay_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("10, 12, 16", "11, 13, 17", "13, 15, 19");
        }
        fall_transition (delay_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("9, 11, 15", "10, 12, 16", "12, 14, 18");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("0.60, 0.63, 0.71", "0.62, 0.66, 0.75", "0.67, 0.72, 0.84");
        }
        fall_power (power_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("1.10, 1.16, 1.31", "1.13, 1.20, 1.37", "1.19, 1.28, 1.49");
        }
      }
    }
  }
}
