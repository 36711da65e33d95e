/* A small library written for the tests: the pins and groups of a flip-flop with active-low
   SETN and RESETN, as the writer shapes them for DFFASRHQNx1, with made-up tables whose
   entries all differ. */
library (tiny_set_reset) {
  comment : "pewter-arcs test case; switching_power_split_model false (method A); integration window full";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  nom_voltage : 0.7;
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
  cell (SETRESET) {
    area : 1;
    cell_leakage_power : 210;
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "RESETN * SETN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.53, 0.55, 0.61");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.76, 0.79, 0.88");
        }
      }
      internal_power () {
        when : "!RESETN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.54, 0.56, 0.62");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.77, 0.81, 0.90");
        }
      }
      internal_power () {
        when : "RESETN * !SETN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.51, 0.54, 0.60");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.74, 0.78, 0.86");
        }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (RESETN) {
      direction : input;
      internal_power () {
        when : "!SETN * !QN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.061, 0.058, 0.057");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.257, 0.254, 0.253");
        }
      }
      internal_power () {
        when : "SETN * QN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("-0.099, -0.098, -0.097");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.101, 0.103, 0.106");
        }
      }
    }
    pin (SETN) {
      direction : input;
      internal_power () {
        when : "RESETN * !QN";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("-0.171, -0.169, -0.166");
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40");
          values ("0.175, 0.178, 0.183");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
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
          values ("0.58, 0.61, 0.68", "0.60, 0.64, 0.72", "0.65, 0.70, 0.81");
        }
      }
      internal_power () {
        related_pin : "RESETN";
        when : "SETN";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("0.78, 0.80, 0.85", "0.79, 0.82, 0.88", "0.83, 0.87, 0.95");
        }
      }
      internal_power () {
        related_pin : "SETN";
        when : "!RESETN";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("0.44, 0.46, 0.51", "0.45, 0.48, 0.54", "0.49, 0.53, 0.60");
        }
        fall_power (power_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("0.81, 0.84, 0.90", "0.83, 0.87, 0.94", "0.88, 0.93, 1.02");
        }
      }
      internal_power () {
        related_pin : "SETN";
        when : "RESETN";
        related_pg_pin : VDD;
        fall_power (power_3x3) {
          index_1 ("10, 20, 40");
          index_2 ("1, 2, 4");
          values ("1.03, 1.06, 1.12", "1.05, 1.09, 1.16", "1.10, 1.15, 1.24");
        }
      }
    }
  }
}
