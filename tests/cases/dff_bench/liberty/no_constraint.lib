/* a flip-flop with no setup or hold table */
library ("case") {
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
    }
}
