/* a hold value that is no number */
library ("flow_case") {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0;
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("D") {
      direction : "input";
      timing () {
        fall_constraint ("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("2,2,2", \
            "2,2,2", \
            "2,2,2");
        }
        related_pin : "CLK";
        rise_constraint ("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6", \
            "0.7, 0.8, 0.9");
        }
        timing_type : "setup_rising";
      }
      timing () {
        fall_constraint ("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.03, -0.2, -0.4", \
            "0.01x, -0.15, -0.37", \
            "-0.014, -0.17, -0.39");
        }
        related_pin : "CLK";
        rise_constraint ("vio_3_3_1") {
          index_1("0.01, 0.5, 1.5");
          index_2("0.01, 0.5, 1.5");
          values("-0.016, -0.051, 0.0022", \
            "-0.0047, -0.037, 0.0114", \
            "-0.064, -0.096, -0.054");
        }
        timing_type : "hold_rising";
      }
    }
  }
}
