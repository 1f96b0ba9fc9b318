/* Case: a unit word after the capacitance value */
library ("case_unknown_token") {
    time_unit : "1ns";
    cell ("ixora__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017500 pf;
        }
    }
}
