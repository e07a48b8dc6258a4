/* lib/erbank__tt_025C_0v50.lib of commit b8cbb1e cut to its header and erbank__cambit_1, whose key pins' energies are swapped and added to the key arcs; a case of tests/test_key_energy_check.py */
library ("erbank__tt_025C_0v50") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, ff);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.5;
    operating_conditions ("tt_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.5;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_0v50";
    voltage_map ("VPWR", 0.5);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 0.5);
    voltage_map ("VNB", 0);
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1897;
    lu_table_template ("lat1_1_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("11.2, 33.6, 100.8, 302.4, 907.2");
        index_2 ("0.508, 1.524, 4.572, 13.72, 41.15");
    }
    lu_table_template ("lat1_1_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("11.2, 100.8, 907.2");
        index_2 ("11.2, 100.8, 907.2");
    }
    lu_table_template ("lat1_1_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("11.2, 100.8, 907.2");
    }
    power_lut_template ("lat1_1_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("11.2, 33.6, 100.8, 302.4, 907.2");
        index_2 ("0.508, 1.524, 4.572, 13.72, 41.15");
    }
    power_lut_template ("lat1_1_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("11.2, 33.6, 100.8, 302.4, 907.2");
    }
    lu_table_template ("lat4_1_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("13.32, 39.97, 119.9, 359.7, 1079");
        index_2 ("0.6206, 1.862, 5.585, 16.76, 50.27");
    }
    lu_table_template ("lat4_1_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("13.32, 119.9, 1079");
        index_2 ("13.32, 119.9, 1079");
    }
    lu_table_template ("lat4_1_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("13.32, 119.9, 1079");
    }
    power_lut_template ("lat4_1_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("13.32, 39.97, 119.9, 359.7, 1079");
        index_2 ("0.6206, 1.862, 5.585, 16.76, 50.27");
    }
    power_lut_template ("lat4_1_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("13.32, 39.97, 119.9, 359.7, 1079");
    }
    lu_table_template ("rfbit_1_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("10.67, 32.02, 96.07, 288.2, 864.6");
        index_2 ("0.4857, 1.457, 4.371, 13.11, 39.34");
    }
    lu_table_template ("rfbit_1_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("10.67, 96.07, 864.6");
        index_2 ("10.67, 96.07, 864.6");
    }
    lu_table_template ("rfbit_1_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("10.67, 96.07, 864.6");
    }
    power_lut_template ("rfbit_1_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("10.67, 32.02, 96.07, 288.2, 864.6");
        index_2 ("0.4857, 1.457, 4.371, 13.11, 39.34");
    }
    power_lut_template ("rfbit_1_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("10.67, 32.02, 96.07, 288.2, 864.6");
    }
    lu_table_template ("rfbit2r_1_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("11.46, 34.37, 103.1, 309.3, 927.9");
        index_2 ("0.4853, 1.456, 4.368, 13.1, 39.31");
    }
    lu_table_template ("rfbit2r_1_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("11.46, 103.1, 927.9");
        index_2 ("11.46, 103.1, 927.9");
    }
    lu_table_template ("rfbit2r_1_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("11.46, 103.1, 927.9");
    }
    power_lut_template ("rfbit2r_1_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("11.46, 34.37, 103.1, 309.3, 927.9");
        index_2 ("0.4853, 1.456, 4.368, 13.1, 39.31");
    }
    power_lut_template ("rfbit2r_1_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("11.46, 34.37, 103.1, 309.3, 927.9");
    }
    lu_table_template ("cambit_1_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("18.61, 55.83, 167.5, 502.5, 1508");
        index_2 ("0.4847, 1.454, 4.362, 13.09, 39.26");
    }
    lu_table_template ("cambit_1_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("18.61, 167.5, 1508");
        index_2 ("18.61, 167.5, 1508");
    }
    lu_table_template ("cambit_1_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("18.61, 167.5, 1508");
    }
    power_lut_template ("cambit_1_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("18.61, 55.83, 167.5, 502.5, 1508");
        index_2 ("0.4847, 1.454, 4.362, 13.09, 39.26");
    }
    power_lut_template ("cambit_1_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("18.61, 55.83, 167.5, 502.5, 1508");
    }
    lu_table_template ("wwldrv_2_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("8.113, 24.34, 73.02, 219.1, 657.2");
        index_2 ("0.7778, 2.333, 7, 21, 63");
    }
    power_lut_template ("wwldrv_2_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("8.113, 24.34, 73.02, 219.1, 657.2");
        index_2 ("0.7778, 2.333, 7, 21, 63");
    }
    power_lut_template ("wwldrv_2_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("8.113, 24.34, 73.02, 219.1, 657.2");
    }
    lu_table_template ("wwldrv_4_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("7.642, 22.93, 68.78, 206.3, 619");
        index_2 ("0.7778, 2.333, 7, 21, 63");
    }
    power_lut_template ("wwldrv_4_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("7.642, 22.93, 68.78, 206.3, 619");
        index_2 ("0.7778, 2.333, 7, 21, 63");
    }
    power_lut_template ("wwldrv_4_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("7.642, 22.93, 68.78, 206.3, 619");
    }
    lu_table_template ("rdsel4_1_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("23.42, 70.27, 210.8, 632.4, 1897");
        index_2 ("0.7778, 2.333, 7, 21, 63");
    }
    power_lut_template ("rdsel4_1_energy") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("23.42, 70.27, 210.8, 632.4, 1897");
        index_2 ("0.7778, 2.333, 7, 21, 63");
    }
    power_lut_template ("rdsel4_1_input_energy") {
        variable_1 : "input_transition_time";
        index_1 ("23.42, 70.27, 210.8, 632.4, 1897");
    }
    cell ("erbank__cambit_1") {
        area : 15.0144;
        cell_leakage_power : 3.3469;
        leakage_power () {
            when : "D&WWL&!WWL_N&KEY&!KEY_N&MATCH";
            value : 2.3203;
        }
        leakage_power () {
            when : "D&!WWL&WWL_N&KEY&!KEY_N&MATCH";
            value : 2.3204;
        }
        leakage_power () {
            when : "D&!WWL&WWL_N&KEY&!KEY_N&!MATCH";
            value : 4.1747;
        }
        leakage_power () {
            when : "!D&WWL&!WWL_N&KEY&!KEY_N&!MATCH";
            value : 4.1132;
        }
        leakage_power () {
            when : "!D&!WWL&WWL_N&KEY&!KEY_N&MATCH";
            value : 3.039;
        }
        leakage_power () {
            when : "!D&!WWL&WWL_N&KEY&!KEY_N&!MATCH";
            value : 4.1135;
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "WWL";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 1.0906;
            max_transition : 1508;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "!WWL&WWL_N&KEY&!KEY_N&!MATCH";
                rise_power ("cambit_1_input_energy") {
                    values ("-0.046368, -0.046376, -0.046296, -0.046194, -0.046121");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("0.087155, 0.087144, 0.087166, 0.087159, 0.087191");
                }
            }
            internal_power () {
                when : "!WWL&WWL_N&KEY&!KEY_N&MATCH";
                rise_power ("cambit_1_input_energy") {
                    values ("-0.12253, -0.12286, -0.12286, -0.1228, -0.12262");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("0.16684, 0.1668, 0.16671, 0.16646, 0.16576");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_type : "setup_falling";
                rise_constraint ("cambit_1_constraint") {
                    values ( \
                    "145.2, 234.44, 994.81", \
                    "224.53, 313.77, 1043.9", \
                    "998.34, 1070.3, 1666.4");
                }
                fall_constraint ("cambit_1_constraint") {
                    values ( \
                    "243.74, 318.1, 924.2", \
                    "298.27, 372.64, 944.16", \
                    "904.33, 948.44, 1303.9");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_type : "hold_falling";
                rise_constraint ("cambit_1_constraint") {
                    values ( \
                    "-140.02, -229.49, -978.98", \
                    "-210.93, -305.13, -1030.9", \
                    "-974.42, -1044.4, -1627.5");
                }
                fall_constraint ("cambit_1_constraint") {
                    values ( \
                    "-238.55, -313.14, -917.85", \
                    "-293.31, -363.99, -931.19", \
                    "-894.78, -939.8, -1286.6");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "setup_rising";
                rise_constraint ("cambit_1_constraint") {
                    values ( \
                    "145.2, 234.44, 994.81", \
                    "224.53, 313.77, 1043.9", \
                    "998.34, 1070.3, 1666.4");
                }
                fall_constraint ("cambit_1_constraint") {
                    values ( \
                    "243.74, 318.1, 924.2", \
                    "298.27, 372.64, 944.16", \
                    "904.33, 948.44, 1303.9");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "hold_rising";
                rise_constraint ("cambit_1_constraint") {
                    values ( \
                    "-140.02, -229.49, -978.98", \
                    "-210.93, -305.13, -1030.9", \
                    "-974.42, -1044.4, -1627.5");
                }
                fall_constraint ("cambit_1_constraint") {
                    values ( \
                    "-238.55, -313.14, -917.85", \
                    "-293.31, -363.99, -931.19", \
                    "-894.78, -939.8, -1286.6");
                }
            }
        }
        pin ("WWL") {
            direction : "input";
            clock : "true";
            capacitance : 0.89387;
            max_transition : 1508;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "KEY&!KEY_N&!D&!MATCH";
                rise_power ("cambit_1_input_energy") {
                    values ("0.028943, 0.027741, 0.026592, 0.025521, 0.024478");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("-0.0063664, -0.0078933, -0.0090872, -0.010462, -0.011067");
                }
            }
            internal_power () {
                when : "KEY&!KEY_N&D&MATCH";
                rise_power ("cambit_1_input_energy") {
                    values ("0.046415, 0.045778, 0.045289, 0.044976, 0.045001");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("-0.035743, -0.036553, -0.037164, -0.037574, -0.037624");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_type : "min_pulse_width";
                rise_constraint ("cambit_1_pulse") {
                    values ("254.54, 390.5, 1910.4");
                }
            }
        }
        pin ("WWL_N") {
            direction : "input";
            clock : "true";
            capacitance : 1.2468;
            max_transition : 1508;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                when : "KEY&!KEY_N&!D&!MATCH";
                rise_power ("cambit_1_input_energy") {
                    values ("-0.0063664, -0.0078933, -0.0090872, -0.010462, -0.011067");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("0.028943, 0.027741, 0.026592, 0.025521, 0.024478");
                }
            }
            internal_power () {
                when : "KEY&!KEY_N&D&MATCH";
                rise_power ("cambit_1_input_energy") {
                    values ("-0.035743, -0.036553, -0.037164, -0.037574, -0.037624");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("0.046415, 0.045778, 0.045289, 0.044976, 0.045001");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "min_pulse_width";
                fall_constraint ("cambit_1_pulse") {
                    values ("254.54, 390.5, 1910.4");
                }
            }
        }
        pin ("KEY") {
            direction : "input";
            clock : "false";
            capacitance : 1.0193;
            max_transition : 1508;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("cambit_1_input_energy") {
                    values ("0.092724, 0.092508, 0.092363, 0.092248, 0.092075");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("-0.091898, -0.091882, -0.091829, -0.091652, -0.091093");
                }
            }
        }
        pin ("KEY_N") {
            direction : "input";
            clock : "false";
            capacitance : 1.0418;
            max_transition : 1508;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("cambit_1_input_energy") {
                    values ("0.14101, 0.14104, 0.14111, 0.14127, 0.14163");
                }
                fall_power ("cambit_1_input_energy") {
                    values ("-0.10982, -0.10991, -0.11015, -0.11065, -0.1112");
                }
            }
        }
        pin ("MATCH") {
            direction : "output";
            function : "!(IQ&KEY_N|IQ_N&KEY)";
            max_capacitance : 39.26;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "KEY&!KEY_N";
                cell_rise ("cambit_1_delay") {
                    values ( \
                    "223.31, 249.58, 329.81, 563.13, 1257.6", \
                    "245.78, 272.11, 352.24, 585.11, 1279.7", \
                    "313.72, 339.94, 419.88, 652.98, 1347.3", \
                    "521.07, 547.18, 627.01, 860.23, 1555.1", \
                    "1089.9, 1117.9, 1199.8, 1433.4, 2128.5");
                }
                cell_fall ("cambit_1_delay") {
                    values ( \
                    "284.11, 304.07, 359.16, 494.94, 884.19", \
                    "302.37, 322.29, 377.39, 512.66, 901.59", \
                    "357.42, 377.32, 432.36, 567.89, 956.84", \
                    "527.87, 547.7, 602.62, 738.21, 1127.7", \
                    "976.03, 1001.1, 1063.5, 1204.6, 1592.6");
                }
                rise_transition ("cambit_1_delay") {
                    values ( \
                    "58.746, 92.296, 193.03, 487.93, 1376", \
                    "58.75, 92.297, 193.03, 487.92, 1376", \
                    "58.766, 92.303, 193.03, 487.92, 1376", \
                    "58.808, 92.348, 193.04, 487.92, 1376", \
                    "67.276, 98.848, 196.78, 488.51, 1376");
                }
                fall_transition ("cambit_1_delay") {
                    values ( \
                    "61.535, 83.64, 141.89, 300.18, 799.92", \
                    "61.51, 83.634, 141.9, 300.17, 799.93", \
                    "61.529, 83.634, 141.9, 300.18, 799.94", \
                    "61.686, 83.75, 141.91, 300.16, 799.93", \
                    "91.509, 112.14, 166.33, 310.37, 800.29");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!KEY&KEY_N";
                cell_rise ("cambit_1_delay") {
                    values ( \
                    "407.15, 434.06, 512.77, 745.08, 1437.7", \
                    "425.38, 452.29, 530.99, 762.81, 1455.2", \
                    "480.34, 507.25, 585.94, 818.01, 1510.3", \
                    "650.3, 677.18, 755.82, 987.91, 1680.7", \
                    "1115.9, 1143, 1222, 1455.2, 2149.3");
                }
                cell_fall ("cambit_1_delay") {
                    values ( \
                    "328.89, 344.02, 387.53, 516.56, 902.86", \
                    "351.3, 366.45, 410.03, 538.49, 924.77", \
                    "418.92, 434.06, 477.63, 606.3, 992.27", \
                    "625.75, 640.88, 684.41, 813.34, 1199.7", \
                    "1199, 1214.1, 1257.6, 1387.1, 1774.3");
                }
                rise_transition ("cambit_1_delay") {
                    values ( \
                    "71.616, 105.58, 206.34, 505.43, 1397.1", \
                    "71.616, 105.59, 206.35, 505.43, 1397.1", \
                    "71.605, 105.59, 206.34, 505.43, 1397.1", \
                    "71.584, 105.59, 206.34, 505.43, 1397.1", \
                    "71.673, 105.46, 206.2, 505.41, 1397.1");
                }
                fall_transition ("cambit_1_delay") {
                    values ( \
                    "37.037, 54.679, 109.5, 277.4, 782.06", \
                    "37.035, 54.679, 109.5, 277.41, 782.06", \
                    "36.995, 54.694, 109.5, 277.41, 782.05", \
                    "37.04, 54.682, 109.51, 277.4, 782.05", \
                    "37.369, 54.949, 109.59, 277.41, 782.06");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                when : "KEY&!KEY_N";
                cell_rise ("cambit_1_delay") {
                    values ( \
                    "226.08, 252.29, 331.15, 564.13, 1258.6", \
                    "252.07, 278.32, 357.23, 589.83, 1283.6", \
                    "326.69, 352.89, 431.86, 664.69, 1358.9", \
                    "545.33, 571.42, 650.34, 883.49, 1578.2", \
                    "1150.7, 1177.7, 1257.4, 1490.6, 2185.6");
                }
                cell_fall ("cambit_1_delay") {
                    values ( \
                    "292.39, 312.13, 365.99, 501.19, 890.94", \
                    "314.58, 334.35, 388.37, 523.26, 911.49", \
                    "376.84, 396.62, 450.74, 586, 974.91", \
                    "556.57, 576.29, 630.4, 765.77, 1155.2", \
                    "1030.3, 1053.7, 1113.1, 1251.9, 1640.3");
                }
                rise_transition ("cambit_1_delay") {
                    values ( \
                    "58.545, 91.285, 191.69, 487.86, 1376", \
                    "58.593, 91.393, 191.79, 487.86, 1376", \
                    "58.632, 91.505, 191.91, 487.87, 1376", \
                    "58.683, 91.613, 192.01, 487.87, 1376", \
                    "63.09, 94.9, 193.47, 488, 1376");
                }
                fall_transition ("cambit_1_delay") {
                    values ( \
                    "61.076, 82.327, 140.04, 299.6, 799.93", \
                    "61.166, 82.512, 140.29, 299.65, 799.93", \
                    "61.221, 82.68, 140.48, 299.7, 799.93", \
                    "61.368, 82.853, 140.64, 299.73, 799.94", \
                    "81.569, 102.26, 157.16, 305.91, 799.98");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                when : "KEY&!KEY_N";
                cell_rise ("cambit_1_delay") {
                    values ( \
                    "226.08, 252.29, 331.15, 564.13, 1258.6", \
                    "252.07, 278.32, 357.23, 589.83, 1283.6", \
                    "326.69, 352.89, 431.86, 664.69, 1358.9", \
                    "545.33, 571.42, 650.34, 883.49, 1578.2", \
                    "1150.7, 1177.7, 1257.4, 1490.6, 2185.6");
                }
                cell_fall ("cambit_1_delay") {
                    values ( \
                    "292.39, 312.13, 365.99, 501.19, 890.94", \
                    "314.58, 334.35, 388.37, 523.26, 911.49", \
                    "376.84, 396.62, 450.74, 586, 974.91", \
                    "556.57, 576.29, 630.4, 765.77, 1155.2", \
                    "1030.3, 1053.7, 1113.1, 1251.9, 1640.3");
                }
                rise_transition ("cambit_1_delay") {
                    values ( \
                    "58.545, 91.285, 191.69, 487.86, 1376", \
                    "58.593, 91.393, 191.79, 487.86, 1376", \
                    "58.632, 91.505, 191.91, 487.87, 1376", \
                    "58.683, 91.613, 192.01, 487.87, 1376", \
                    "63.09, 94.9, 193.47, 488, 1376");
                }
                fall_transition ("cambit_1_delay") {
                    values ( \
                    "61.076, 82.327, 140.04, 299.6, 799.93", \
                    "61.166, 82.512, 140.29, 299.65, 799.93", \
                    "61.221, 82.68, 140.48, 299.7, 799.93", \
                    "61.368, 82.853, 140.64, 299.73, 799.94", \
                    "81.569, 102.26, 157.16, 305.91, 799.98");
                }
            }
            timing () {
                related_pin : "KEY";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cambit_1_delay") {
                    values ( \
                    "85.407, 106.51, 168.72, 355.25, 908.11", \
                    "107.46, 128.58, 190.92, 377.32, 929.73", \
                    "172.84, 194, 256.45, 443.36, 995.98", \
                    "346.81, 379.83, 448.83, 636.11, 1189.4", \
                    "625.42, 719.41, 907.94, 1206.2, 1764.8");
                }
                cell_fall ("cambit_1_delay") {
                    values ( \
                    "62.618, 78.635, 124.13, 255.61, 646.02", \
                    "88.806, 104.78, 150.37, 281.68, 671.42", \
                    "162.43, 178.41, 224.1, 356.03, 745.76", \
                    "372.65, 394.07, 442.3, 575.26, 965.91", \
                    "867.18, 922.43, 1036.9, 1229.3, 1624.4");
                }
                rise_transition ("cambit_1_delay") {
                    values ( \
                    "50.788, 76.456, 153.05, 381.87, 1066.1", \
                    "50.742, 76.448, 153.06, 381.87, 1066.1", \
                    "50.977, 76.469, 153.05, 381.87, 1066.1", \
                    "98.77, 114.55, 166.73, 381.86, 1066.1", \
                    "306.54, 342.03, 403.57, 499.9, 1066.7");
                }
                fall_transition ("cambit_1_delay") {
                    values ( \
                    "45.524, 65.29, 122.92, 293.13, 800.1", \
                    "45.621, 65.358, 122.96, 293.14, 800.1", \
                    "44.958, 64.958, 122.77, 293.11, 800.1", \
                    "71.81, 85.357, 130.02, 293.06, 800.1", \
                    "201.32, 226.65, 271.37, 361.18, 800.47");
                }
            }
            timing () {
                related_pin : "KEY_N";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cambit_1_delay") {
                    values ( \
                    "52.033, 71.765, 130.15, 304.47, 826.01", \
                    "71.783, 91.58, 150.18, 324.5, 845.9", \
                    "132.41, 152.43, 210.82, 385.26, 906.89", \
                    "254.5, 303.88, 393.36, 568.65, 1090.3", \
                    "407.65, 532.1, 763.23, 1102.8, 1642.4");
                }
                cell_fall ("cambit_1_delay") {
                    values ( \
                    "41.621, 56.156, 99.7, 228.55, 616.35", \
                    "64.318, 79.118, 122.85, 252.27, 639.44", \
                    "132.71, 147.62, 191.12, 321.04, 709.2", \
                    "301.89, 335.01, 397.33, 527.15, 915.25", \
                    "672.93, 756.75, 909.59, 1139.2, 1535.6");
                }
                rise_transition ("cambit_1_delay") {
                    values ( \
                    "45.312, 70.713, 146.86, 375.31, 1060.3", \
                    "45.267, 70.707, 146.85, 375.31, 1060.3", \
                    "59.321, 76.807, 146.81, 375.31, 1060.3", \
                    "157.31, 169.25, 197.03, 377.93, 1060.3", \
                    "405.36, 445.78, 504.29, 578.22, 1075.9");
                }
                fall_transition ("cambit_1_delay") {
                    values ( \
                    "34.1, 52.888, 109.05, 277.37, 782.03", \
                    "34.057, 52.859, 109.05, 277.36, 782.03", \
                    "43.425, 56.933, 108.94, 277.37, 782.03", \
                    "108.37, 116.78, 140.83, 279.14, 782.02", \
                    "290.19, 310.35, 343.02, 405.48, 792.08");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "KEY&!KEY_N";
                rise_power ("cambit_1_energy") {
                    values ( \
                    "1.232, 1.2357, 1.2413, 1.2454, 1.2461", \
                    "1.2264, 1.23, 1.2354, 1.2397, 1.241", \
                    "1.2129, 1.2159, 1.2204, 1.2252, 1.2277", \
                    "1.1922, 1.1947, 1.1986, 1.2034, 1.2075", \
                    "1.193, 1.1952, 1.1988, 1.2033, 1.2079");
                }
                fall_power ("cambit_1_energy") {
                    values ( \
                    "1.8031, 1.8059, 1.8109, 1.8367, 1.8531", \
                    "1.7988, 1.8016, 1.8066, 1.8324, 1.8487", \
                    "1.79, 1.7926, 1.7971, 1.8229, 1.8398", \
                    "1.7694, 1.7714, 1.7752, 1.8008, 1.8194", \
                    "1.7615, 1.7625, 1.765, 1.7879, 1.807");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "!KEY&KEY_N";
                rise_power ("cambit_1_energy") {
                    values ( \
                    "1.8537, 1.8528, 1.8484, 1.8608, 1.8582", \
                    "1.8497, 1.8487, 1.8444, 1.8567, 1.8539", \
                    "1.8415, 1.8406, 1.8362, 1.8485, 1.8459", \
                    "1.8253, 1.8242, 1.8197, 1.8314, 1.8302", \
                    "1.8194, 1.8188, 1.8165, 1.831, 1.8361");
                }
                fall_power ("cambit_1_energy") {
                    values ( \
                    "1.2031, 1.2047, 1.2058, 1.1977, 1.1765", \
                    "1.1971, 1.1987, 1.1998, 1.1916, 1.1704", \
                    "1.1832, 1.1847, 1.1856, 1.1776, 1.1573", \
                    "1.1639, 1.1652, 1.1658, 1.1588, 1.1404", \
                    "1.1597, 1.1604, 1.1608, 1.1581, 1.1469");
                }
            }
            internal_power () {
                related_pin : "WWL";
                when : "KEY&!KEY_N";
                rise_power ("cambit_1_energy") {
                    values ( \
                    "0.67128, 0.67305, 0.6756, 0.67761, 0.67816", \
                    "0.67123, 0.67299, 0.67555, 0.67755, 0.67806", \
                    "0.67064, 0.67227, 0.67466, 0.67673, 0.67752", \
                    "0.66666, 0.66795, 0.67002, 0.67249, 0.67432", \
                    "0.6655, 0.66664, 0.66848, 0.67082, 0.67316");
                }
                fall_power ("cambit_1_energy") {
                    values ( \
                    "0.8897, 0.89109, 0.89355, 0.90621, 0.91438", \
                    "0.88887, 0.89027, 0.89274, 0.90563, 0.91355", \
                    "0.88699, 0.88834, 0.89071, 0.90372, 0.91194", \
                    "0.87853, 0.87957, 0.88149, 0.89446, 0.90351", \
                    "0.86536, 0.866, 0.8674, 0.87916, 0.88877");
                }
            }
            internal_power () {
                related_pin : "WWL_N";
                when : "KEY&!KEY_N";
                rise_power ("cambit_1_energy") {
                    values ( \
                    "0.67128, 0.67305, 0.6756, 0.67761, 0.67816", \
                    "0.67123, 0.67299, 0.67555, 0.67755, 0.67806", \
                    "0.67064, 0.67227, 0.67466, 0.67673, 0.67752", \
                    "0.66666, 0.66795, 0.67002, 0.67249, 0.67432", \
                    "0.6655, 0.66664, 0.66848, 0.67082, 0.67316");
                }
                fall_power ("cambit_1_energy") {
                    values ( \
                    "0.8897, 0.89109, 0.89355, 0.90621, 0.91438", \
                    "0.88887, 0.89027, 0.89274, 0.90563, 0.91355", \
                    "0.88699, 0.88834, 0.89071, 0.90372, 0.91194", \
                    "0.87853, 0.87957, 0.88149, 0.89446, 0.90351", \
                    "0.86536, 0.866, 0.8674, 0.87916, 0.88877");
                }
            }
            internal_power () {
                related_pin : "KEY";
                rise_power ("cambit_1_energy") {
                    values ( \
                    "0.42151, 0.42175, 0.42157, 0.43449, 0.44488", \
                    "0.41907, 0.4198, 0.42044, 0.43413, 0.44454", \
                    "0.41595, 0.41686, 0.41816, 0.43283, 0.44424", \
                    "0.41465, 0.41527, 0.41628, 0.43046, 0.44285", \
                    "0.42166, 0.42121, 0.42033, 0.43007, 0.44106");
                }
                fall_power ("cambit_1_energy") {
                    values ( \
                    "0.23997, 0.24006, 0.2399, 0.25773, 0.27267", \
                    "0.23761, 0.23804, 0.23844, 0.25701, 0.2722", \
                    "0.23415, 0.23466, 0.23551, 0.25525, 0.27131", \
                    "0.23075, 0.23097, 0.23143, 0.25188, 0.2689", \
                    "0.23245, 0.23176, 0.23042, 0.2485, 0.26452");
                }
            }
            internal_power () {
                related_pin : "KEY_N";
                rise_power ("cambit_1_energy") {
                    values ( \
                    "0.34106, 0.34311, 0.34511, 0.34636, 0.34663", \
                    "0.3353, 0.33826, 0.3421, 0.34516, 0.34635", \
                    "0.33018, 0.33247, 0.33673, 0.34183, 0.34479", \
                    "0.33134, 0.33177, 0.33346, 0.3373, 0.34176", \
                    "0.35381, 0.35023, 0.34503, 0.34093, 0.34045");
                }
                fall_power ("cambit_1_energy") {
                    values ( \
                    "0.023918, 0.02636, 0.028844, 0.031424, 0.033908", \
                    "0.016377, 0.019972, 0.024786, 0.029584, 0.033234", \
                    "0.0093968, 0.01218, 0.017435, 0.02483, 0.030851", \
                    "0.0088214, 0.0093565, 0.011474, 0.017519, 0.0255", \
                    "0.02895, 0.025108, 0.019574, 0.016573, 0.018828");
                }
            }
        }
    }
}
