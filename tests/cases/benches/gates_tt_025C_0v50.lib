/* the gates and the word-line pins of rfbit_1 at tt, written for the tests and hand runs of erbank.benches; the gates' template copies rfbit_1's and their tables are placeholders */
library ("gates_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, ff);
    lu_table_template ("gate_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("10.67, 32.02, 96.07, 288.2, 864.6");
        index_2 ("0.4857, 1.457, 4.371, 13.11, 39.34");
    }
    cell ("erbank__rfbit_1") {
        pin ("WWL") {
            direction : "input";
            capacitance : 0.89322;
        }
        pin ("WWL_N") {
            direction : "input";
            capacitance : 1.2424;
        }
        pin ("RWL") {
            direction : "input";
            capacitance : 1.0084;
        }
        pin ("RWL_N") {
            direction : "input";
            capacitance : 1.0015;
        }
    }
    cell ("erbank__wwldrv_2") {
        pin ("WWL") {
            direction : "output";
            timing () {
                related_pin : "SEL";
                cell_rise ("gate_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("gate_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
    cell ("erbank__wwldrv_4") {
        pin ("WWL") {
            direction : "output";
            timing () {
                related_pin : "SEL";
                cell_rise ("gate_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("gate_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
    cell ("erbank__rdsel4_1") {
        pin ("RWL0") {
            direction : "output";
            timing () {
                related_pin : "EN";
                cell_rise ("gate_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
                cell_fall ("gate_delay") {
                    values ("1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5", "1, 2, 3, 4, 5");
                }
            }
        }
    }
}
