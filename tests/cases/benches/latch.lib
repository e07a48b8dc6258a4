/* a small Liberty of one latch, the register bits and the CAM bit, written for the tests of erbank.benches */
library ("latch_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, ff);
    lu_table_template ("latch_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.5, 1.5, 4.5, 13.5, 40.5");
    }
    lu_table_template ("latch_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("10, 90, 810");
    }
    cell ("erbank__lat1_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D";
                cell_rise ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
    cell ("erbank__rfbit_1") {
        pin ("RBL") {
            direction : "output";
            timing () {
                related_pin : "D";
                cell_rise ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
    cell ("erbank__rfbit2r_1") {
        pin ("RBL0") {
            direction : "output";
            timing () {
                related_pin : "D";
                cell_rise ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
    cell ("erbank__cambit_1") {
        pin ("MATCH") {
            direction : "output";
            timing () {
                related_pin : "D";
                cell_rise ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("latch_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
}
