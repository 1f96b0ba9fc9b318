/* Case: the library group is never closed */
library ("case_missing_closing_brace") {
    time_unit : "1ns";
    cell ("ixora__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017500;
        }
    }
