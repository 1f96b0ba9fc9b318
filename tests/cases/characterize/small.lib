/* Case: a small valid library with an inverter and a nand2 */
library ("case_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000, "pf");
    cell ("ixora__inv_1") {
        area : 3.7536000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017500;
            rise_capacitance : 0.0015000;
            fall_capacitance : 0.0020000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_4") {
                    index_1 ("0.0500000, 0.1500000, 0.3000000");
                    index_2 ("0.0010000, 0.0040000, 0.0100000, 0.0200000");
                    values ( \
                        "0.1000000, 0.1400000, 0.2000000, 0.4000000", \
                        "0.3000000, 0.3600000, 0.5000000, 0.9000000", \
                        "0.6000000, 0.7000000, 0.9000000, 1.5000000");
                }
                cell_fall ("del_1_3_4") {
                    index_1 ("0.0500000, 0.1500000, 0.3000000");
                    index_2 ("0.0010000, 0.0040000, 0.0100000, 0.0200000");
                    values ( \
                        "0.0500000, 0.0700000, 0.1100000, 0.1900000", \
                        "0.0900000, 0.1200000, 0.1800000, 0.3000000", \
                        "0.1500000, 0.1900000, 0.2700000, 0.4500000");
                }
            }
        }
    }
    cell ("ixora__nand2_1") {
        area : 3.7536000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024000;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0500000, 0.3000000");
                    index_2 ("0.0010000, 0.0200000");
                    values ("0.1000000, 0.5000000", "0.3000000, 0.9000000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0500000, 0.3000000");
                    index_2 ("0.0010000, 0.0200000");
                    values ("0.0800000, 0.3000000", "0.2000000, 0.6000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.0500000, 0.3000000");
                    index_2 ("0.0010000, 0.0200000");
                    values ("0.1100000, 0.5100000", "0.3100000, 0.9100000");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.0500000, 0.3000000");
                    index_2 ("0.0010000, 0.0200000");
                    values ("0.0900000, 0.3100000", "0.2100000, 0.6100000");
                }
            }
        }
    }
}
