/* Case: pin A opens no group */
library ("case_missing_opening_brace") {
    time_unit : "1ns";
    cell ("ixora__inv_1") {
        pin ("A")
            direction : "input";
            capacitance : 0.0017500;
        }
    }
}
