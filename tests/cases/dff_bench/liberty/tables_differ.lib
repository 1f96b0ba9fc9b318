/* hold tables with another clock index */
library ("case") {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 2.0000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 2.0000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3", \
                        "0.1, 0.2, 0.3");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
