/* Made-up setup tables of a clock gate's enable for tests/test_pathcheck.py; not a library. */
library (clock_gate_setup) {
  time_unit : "1ps";
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40");
    index_2 ("10, 40");
  }
  cell (ICGx1_ASAP7_75t_R) {
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        rise_constraint (constraint_template_2x2) {
          values ("30, 36", "42, 48");
        }
        fall_constraint (constraint_template_2x2) {
          values ("20, 23", "26, 29");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          values ("40, 46", "52, 58");
        }
        fall_constraint (constraint_template_2x2) {
          values ("20, 23", "26, 29");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        rise_constraint (constraint_template_2x2) {
          values ("-5, -5", "-5, -5");
        }
        fall_constraint (constraint_template_2x2) {
          values ("-5, -5", "-5, -5");
        }
      }
    }
  }
}
