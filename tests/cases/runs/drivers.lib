/* a hand-made case for tests/test_word_skew.py, not measured */
library ("erbank__tt_025C_0v50") {
    time_unit : "1ns";
    capacitive_load_unit (1, ff);
    default_operating_conditions : "tt_025C_0v50";
    lu_table_template ("wwldrv_4_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("12.5, 37.5, 112.5, 337.5, 1012");
        index_2 ("1.5, 4.5, 13.5, 40.5, 121.5");
    }
    cell ("erbank__wwldrv_4") {
        area : 8.7584;
        pin ("WE") {
            direction : "input";
            capacitance : 2.1;
        }
    }
}
