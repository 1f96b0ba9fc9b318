/* Made-up tables for the Verilog writer's flip-flop cases; no figure here comes from a simulation. */
library ("flip_flop_case") {
    cell ("ixora__inv_1") {
        area : 3.7536000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017500;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0500000, 0.1500000, 0.3000000");
                    index_2 ("0.0010000, 0.0040000, 0.0100000, 0.0200000");
                    values ( \
                        "0.1000000, 0.1400000, 0.2000000, 0.4000000", \
                        "0.3000000, 0.3600000, 0.5000000, 0.9000000", \
                        "0.6000000, 0.7000000, 0.9000000, 1.5000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0500000, 0.1500000, 0.3000000");
                    index_2 ("0.0010000, 0.0040000, 0.0100000, 0.0200000");
                    values ( \
                        "0.0500000, 0.0700000, 0.1100000, 0.2000000", \
                        "0.0900000, 0.1200000, 0.1800000, 0.3000000", \
                        "0.2000000, 0.2500000, 0.3000000, 0.4000000");
                }
            }
        }
    }
    cell ("ixora__dfxtp_1") {
        area : 25.0240000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0016000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0016000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0500000, 0.1500000, 1.5000000");
                    index_2 ("0.0500000, 0.1500000, 1.5000000");
                    values ( \
                        "0.1000000, 0.2000000, 0.3000000", \
                        "0.0600000, 0.1200000, 0.2500000", \
                        "0.0000000, 0.0500000, 0.1000000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0500000, 0.1500000, 1.5000000");
                    index_2 ("0.0500000, 0.1500000, 1.5000000");
                    values ( \
                        "0.1400000, 0.2400000, 0.4000000", \
                        "0.0800000, 0.1800000, 0.3000000", \
                        "0.0200000, 0.0600000, 0.2000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.0500000, 0.1500000, 1.5000000");
                    index_2 ("0.0500000, 0.1500000, 1.5000000");
                    values ( \
                        "-0.0200000, -0.1000000, -0.2000000", \
                        "0.0200000, -0.0400000, -0.1000000", \
                        "0.0400000, -0.0200000, -0.0800000");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.0500000, 0.1500000, 1.5000000");
                    index_2 ("0.0500000, 0.1500000, 1.5000000");
                    values ( \
                        "0.0400000, 0.0000000, -0.1000000", \
                        "0.0600000, 0.0200000, -0.0500000", \
                        "0.0800000, 0.0300000, -0.0200000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0500000, 0.1500000, 0.3000000");
                    index_2 ("0.0010000, 0.0040000, 0.0100000, 0.0200000");
                    values ( \
                        "0.3000000, 0.3400000, 0.4000000, 0.6000000", \
                        "0.3200000, 0.3600000, 0.4400000, 0.6400000", \
                        "0.4000000, 0.4400000, 0.5000000, 0.7000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0500000, 0.1500000, 0.3000000");
                    index_2 ("0.0010000, 0.0040000, 0.0100000, 0.0200000");
                    values ( \
                        "0.2800000, 0.3000000, 0.3600000, 0.5000000", \
                        "0.3000000, 0.3400000, 0.3800000, 0.5400000", \
                        "0.3600000, 0.4000000, 0.4600000, 0.6000000");
                }
            }
        }
    }
}
