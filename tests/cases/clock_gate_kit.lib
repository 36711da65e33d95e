/* The kit's ICGx1_ASAP7_75t_R at R TT cut down to what the arcs comparison reads: the
   statetable, the pins and their clock-gate attributes, and the timing groups with their when. */
library (clock_gate_kit) {
  cell (ICGx1_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    statetable ("CLK ENA SE", "IQ") { \
       table : "L L L : - : L , \
                L L H : - : H ,\
                L H L : - : H ,\
                L H H : - : H ,\
                H - - : - : N "; }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(ENA) + (!ENA * SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(!ENA * !SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
      }
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(ENA) + (!ENA * SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "(!ENA * !SE)";
      }
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!ENA";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!ENA";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
  }
}
