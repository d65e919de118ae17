library ("tiny") {
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 11.260800000;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.753600000;
    }
}
