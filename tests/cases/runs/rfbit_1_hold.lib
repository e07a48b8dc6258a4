/* a hand-made case for tests/test_hold_check.py, not characterised */
library ("erbank__ss_025C_0v50") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, ff);
    operating_conditions ("ss_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.5;
    }
    default_operating_conditions : "ss_025C_0v50";
    lu_table_template ("rfbit_1_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("46.48, 418.3, 3765");
        index_2 ("46.48, 418.3, 3765");
    }
    cell ("erbank__rfbit_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "WWL";
                timing_type : "hold_falling";
                rise_constraint ("rfbit_1_constraint") {
                    values ( \
                    "-150, -170, -350", \
                    "60, 40, -150", \
                    "1900, 1600, -500");
                }
                fall_constraint ("rfbit_1_constraint") {
                    values ( \
                    "100, 80, -100", \
                    "320, 300, 120", \
                    "2200, 1900, 400");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "hold_rising";
                rise_constraint ("rfbit_1_constraint") {
                    values ( \
                    "-150, -170, -350", \
                    "60, 40, -150", \
                    "1900, 1600, -500");
                }
                fall_constraint ("rfbit_1_constraint") {
                    values ( \
                    "100, 80, -100", \
                    "320, 300, 120", \
                    "2200, 1900, 400");
                }
            }
        }
    }
}
