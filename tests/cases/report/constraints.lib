/* Report test cases: kit-style setup and hold tables of D against CLK, whole, short of a table and garbled */
library (case_constraints) {
    cell ("case_dff") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.0500000000, 0.1600000000", \
                        "-0.0200000000, 0.0800000000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1000000000, 0.3200000000", \
                        "-0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.0300000000, -0.1300000000", \
                        "0.0350000000, -0.0600000000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.0470000000, -0.2500000000", \
                        "0.0640000000, -0.1400000000");
                }
            }
        }
    }
    cell ("case_no_hold") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.0500000000, 0.1600000000", \
                        "-0.0200000000, 0.0800000000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1000000000, 0.3200000000", \
                        "-0.0100000000, 0.2000000000");
                }
            }
        }
    }
    cell ("case_no_fall") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.0500000000, 0.1600000000", \
                        "-0.0200000000, 0.0800000000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1000000000, 0.3200000000", \
                        "-0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.0300000000, -0.1300000000", \
                        "0.0350000000, -0.0600000000");
                }
            }
        }
    }
    cell ("case_short_row") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.0500000000, 0.1600000000", \
                        "-0.0200000000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1000000000, 0.3200000000", \
                        "-0.0100000000, 0.2000000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.0300000000, -0.1300000000", \
                        "0.0350000000, -0.0600000000");
                }
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("-0.0470000000, -0.2500000000", \
                        "0.0640000000, -0.1400000000");
                }
            }
        }
    }
}
