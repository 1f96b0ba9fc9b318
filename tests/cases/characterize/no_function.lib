/* Case: ixora__inv_1 whose output Y has no function */
library ("case_no_function") {
    time_unit : "1ns";
    cell ("ixora__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017500;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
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
        }
    }
}
