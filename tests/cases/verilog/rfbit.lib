/* a small Liberty of rfbit_1 and rfbit2r_1, written for the tests of erbank.verilog, with its own value in the middle of every table */
library ("rfbit_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, ff);
    lu_table_template ("rfbit_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("10, 30, 90, 270, 810");
        index_2 ("0.5, 1.5, 4.5, 13.5, 40.5");
    }
    lu_table_template ("rfbit_constraint") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("10, 90, 810");
        index_2 ("10, 90, 810");
    }
    lu_table_template ("rfbit_pulse") {
        variable_1 : "related_pin_transition";
        index_1 ("10, 90, 810");
    }
    cell ("erbank__rfbit_1") {
        area : 13.763;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "WWL";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WWL";
                timing_type : "setup_falling";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "108.9, 109, 109.1", \
                    "109.9, 110, 110.1", \
                    "110.9, 111, 111.1");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "118.9, 119, 119.1", \
                    "119.9, 120, 120.1", \
                    "120.9, 121, 121.1");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_type : "hold_falling";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "-131.1, -131, -130.9", \
                    "-130.1, -130, -129.9", \
                    "-129.1, -129, -128.9");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "-141.1, -141, -140.9", \
                    "-140.1, -140, -139.9", \
                    "-139.1, -139, -138.9");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "setup_rising";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "148.9, 149, 149.1", \
                    "149.9, 150, 150.1", \
                    "150.9, 151, 151.1");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "158.9, 159, 159.1", \
                    "159.9, 160, 160.1", \
                    "160.9, 161, 161.1");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "hold_rising";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "-171.1, -171, -170.9", \
                    "-170.1, -170, -169.9", \
                    "-169.1, -169, -168.9");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "-181.1, -181, -180.9", \
                    "-180.1, -180, -179.9", \
                    "-179.1, -179, -178.9");
                }
            }
        }
        pin ("WWL") {
            direction : "input";
            clock : "true";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WWL";
                timing_type : "min_pulse_width";
                rise_constraint ("rfbit_pulse") {
                    values ("709.9, 710, 710.1");
                }
            }
        }
        pin ("WWL_N") {
            direction : "input";
            clock : "true";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WWL_N";
                timing_type : "min_pulse_width";
                fall_constraint ("rfbit_pulse") {
                    values ("719.9, 720, 720.1");
                }
            }
        }
        pin ("RWL") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RWL_N") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RBL") {
            direction : "output";
            function : "IQ";
            three_state : "!RWL";
            max_capacitance : 36;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "207.8, 207.9, 208, 208.1, 208.2", \
                    "208.8, 208.9, 209, 209.1, 209.2", \
                    "209.8, 209.9, 210, 210.1, 210.2", \
                    "210.8, 210.9, 211, 211.1, 211.2", \
                    "211.8, 211.9, 212, 212.1, 212.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "217.8, 217.9, 218, 218.1, 218.2", \
                    "218.8, 218.9, 219, 219.1, 219.2", \
                    "219.8, 219.9, 220, 220.1, 220.2", \
                    "220.8, 220.9, 221, 221.1, 221.2", \
                    "221.8, 221.9, 222, 222.1, 222.2");
                }
                rise_transition ("rfbit_delay") {
                    values ( \
                    "227.8, 227.9, 228, 228.1, 228.2", \
                    "228.8, 228.9, 229, 229.1, 229.2", \
                    "229.8, 229.9, 230, 230.1, 230.2", \
                    "230.8, 230.9, 231, 231.1, 231.2", \
                    "231.8, 231.9, 232, 232.1, 232.2");
                }
                fall_transition ("rfbit_delay") {
                    values ( \
                    "237.8, 237.9, 238, 238.1, 238.2", \
                    "238.8, 238.9, 239, 239.1, 239.2", \
                    "239.8, 239.9, 240, 240.1, 240.2", \
                    "240.8, 240.9, 241, 241.1, 241.2", \
                    "241.8, 241.9, 242, 242.1, 242.2");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "407.8, 407.9, 408, 408.1, 408.2", \
                    "408.8, 408.9, 409, 409.1, 409.2", \
                    "409.8, 409.9, 410, 410.1, 410.2", \
                    "410.8, 410.9, 411, 411.1, 411.2", \
                    "411.8, 411.9, 412, 412.1, 412.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "417.8, 417.9, 418, 418.1, 418.2", \
                    "418.8, 418.9, 419, 419.1, 419.2", \
                    "419.8, 419.9, 420, 420.1, 420.2", \
                    "420.8, 420.9, 421, 421.1, 421.2", \
                    "421.8, 421.9, 422, 422.1, 422.2");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "427.8, 427.9, 428, 428.1, 428.2", \
                    "428.8, 428.9, 429, 429.1, 429.2", \
                    "429.8, 429.9, 430, 430.1, 430.2", \
                    "430.8, 430.9, 431, 431.1, 431.2", \
                    "431.8, 431.9, 432, 432.1, 432.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "437.8, 437.9, 438, 438.1, 438.2", \
                    "438.8, 438.9, 439, 439.1, 439.2", \
                    "439.8, 439.9, 440, 440.1, 440.2", \
                    "440.8, 440.9, 441, 441.1, 441.2", \
                    "441.8, 441.9, 442, 442.1, 442.2");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_enable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "507.8, 507.9, 508, 508.1, 508.2", \
                    "508.8, 508.9, 509, 509.1, 509.2", \
                    "509.8, 509.9, 510, 510.1, 510.2", \
                    "510.8, 510.9, 511, 511.1, 511.2", \
                    "511.8, 511.9, 512, 512.1, 512.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "517.8, 517.9, 518, 518.1, 518.2", \
                    "518.8, 518.9, 519, 519.1, 519.2", \
                    "519.8, 519.9, 520, 520.1, 520.2", \
                    "520.8, 520.9, 521, 521.1, 521.2", \
                    "521.8, 521.9, 522, 522.1, 522.2");
                }
            }
            timing () {
                related_pin : "RWL";
                timing_type : "three_state_disable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "527.8, 527.9, 528, 528.1, 528.2", \
                    "528.8, 528.9, 529, 529.1, 529.2", \
                    "529.8, 529.9, 530, 530.1, 530.2", \
                    "530.8, 530.9, 531, 531.1, 531.2", \
                    "531.8, 531.9, 532, 532.1, 532.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "537.8, 537.9, 538, 538.1, 538.2", \
                    "538.8, 538.9, 539, 539.1, 539.2", \
                    "539.8, 539.9, 540, 540.1, 540.2", \
                    "540.8, 540.9, 541, 541.1, 541.2", \
                    "541.8, 541.9, 542, 542.1, 542.2");
                }
            }
            timing () {
                related_pin : "RWL_N";
                timing_type : "three_state_enable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "607.8, 607.9, 608, 608.1, 608.2", \
                    "608.8, 608.9, 609, 609.1, 609.2", \
                    "609.8, 609.9, 610, 610.1, 610.2", \
                    "610.8, 610.9, 611, 611.1, 611.2", \
                    "611.8, 611.9, 612, 612.1, 612.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "617.8, 617.9, 618, 618.1, 618.2", \
                    "618.8, 618.9, 619, 619.1, 619.2", \
                    "619.8, 619.9, 620, 620.1, 620.2", \
                    "620.8, 620.9, 621, 621.1, 621.2", \
                    "621.8, 621.9, 622, 622.1, 622.2");
                }
            }
            timing () {
                related_pin : "RWL_N";
                timing_type : "three_state_disable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "627.8, 627.9, 628, 628.1, 628.2", \
                    "628.8, 628.9, 629, 629.1, 629.2", \
                    "629.8, 629.9, 630, 630.1, 630.2", \
                    "630.8, 630.9, 631, 631.1, 631.2", \
                    "631.8, 631.9, 632, 632.1, 632.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "637.8, 637.9, 638, 638.1, 638.2", \
                    "638.8, 638.9, 639, 639.1, 639.2", \
                    "639.8, 639.9, 640, 640.1, 640.2", \
                    "640.8, 640.9, 641, 641.1, 641.2", \
                    "641.8, 641.9, 642, 642.1, 642.2");
                }
            }
        }
    }
    cell ("erbank__rfbit2r_1") {
        area : 17.517;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "WWL";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WWL";
                timing_type : "setup_falling";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "108.9, 109, 109.1", \
                    "109.9, 110, 110.1", \
                    "110.9, 111, 111.1");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "118.9, 119, 119.1", \
                    "119.9, 120, 120.1", \
                    "120.9, 121, 121.1");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_type : "hold_falling";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "-131.1, -131, -130.9", \
                    "-130.1, -130, -129.9", \
                    "-129.1, -129, -128.9");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "-141.1, -141, -140.9", \
                    "-140.1, -140, -139.9", \
                    "-139.1, -139, -138.9");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "setup_rising";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "148.9, 149, 149.1", \
                    "149.9, 150, 150.1", \
                    "150.9, 151, 151.1");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "158.9, 159, 159.1", \
                    "159.9, 160, 160.1", \
                    "160.9, 161, 161.1");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_type : "hold_rising";
                rise_constraint ("rfbit_constraint") {
                    values ( \
                    "-171.1, -171, -170.9", \
                    "-170.1, -170, -169.9", \
                    "-169.1, -169, -168.9");
                }
                fall_constraint ("rfbit_constraint") {
                    values ( \
                    "-181.1, -181, -180.9", \
                    "-180.1, -180, -179.9", \
                    "-179.1, -179, -178.9");
                }
            }
        }
        pin ("WWL") {
            direction : "input";
            clock : "true";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WWL";
                timing_type : "min_pulse_width";
                rise_constraint ("rfbit_pulse") {
                    values ("709.9, 710, 710.1");
                }
            }
        }
        pin ("WWL_N") {
            direction : "input";
            clock : "true";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "WWL_N";
                timing_type : "min_pulse_width";
                fall_constraint ("rfbit_pulse") {
                    values ("719.9, 720, 720.1");
                }
            }
        }
        pin ("RWL0") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RWL0_N") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RWL1") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RWL1_N") {
            direction : "input";
            clock : "false";
            capacitance : 1.2;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RBL0") {
            direction : "output";
            function : "IQ";
            three_state : "!RWL0";
            max_capacitance : 36;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "207.8, 207.9, 208, 208.1, 208.2", \
                    "208.8, 208.9, 209, 209.1, 209.2", \
                    "209.8, 209.9, 210, 210.1, 210.2", \
                    "210.8, 210.9, 211, 211.1, 211.2", \
                    "211.8, 211.9, 212, 212.1, 212.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "217.8, 217.9, 218, 218.1, 218.2", \
                    "218.8, 218.9, 219, 219.1, 219.2", \
                    "219.8, 219.9, 220, 220.1, 220.2", \
                    "220.8, 220.9, 221, 221.1, 221.2", \
                    "221.8, 221.9, 222, 222.1, 222.2");
                }
                rise_transition ("rfbit_delay") {
                    values ( \
                    "227.8, 227.9, 228, 228.1, 228.2", \
                    "228.8, 228.9, 229, 229.1, 229.2", \
                    "229.8, 229.9, 230, 230.1, 230.2", \
                    "230.8, 230.9, 231, 231.1, 231.2", \
                    "231.8, 231.9, 232, 232.1, 232.2");
                }
                fall_transition ("rfbit_delay") {
                    values ( \
                    "237.8, 237.9, 238, 238.1, 238.2", \
                    "238.8, 238.9, 239, 239.1, 239.2", \
                    "239.8, 239.9, 240, 240.1, 240.2", \
                    "240.8, 240.9, 241, 241.1, 241.2", \
                    "241.8, 241.9, 242, 242.1, 242.2");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "407.8, 407.9, 408, 408.1, 408.2", \
                    "408.8, 408.9, 409, 409.1, 409.2", \
                    "409.8, 409.9, 410, 410.1, 410.2", \
                    "410.8, 410.9, 411, 411.1, 411.2", \
                    "411.8, 411.9, 412, 412.1, 412.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "417.8, 417.9, 418, 418.1, 418.2", \
                    "418.8, 418.9, 419, 419.1, 419.2", \
                    "419.8, 419.9, 420, 420.1, 420.2", \
                    "420.8, 420.9, 421, 421.1, 421.2", \
                    "421.8, 421.9, 422, 422.1, 422.2");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "427.8, 427.9, 428, 428.1, 428.2", \
                    "428.8, 428.9, 429, 429.1, 429.2", \
                    "429.8, 429.9, 430, 430.1, 430.2", \
                    "430.8, 430.9, 431, 431.1, 431.2", \
                    "431.8, 431.9, 432, 432.1, 432.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "437.8, 437.9, 438, 438.1, 438.2", \
                    "438.8, 438.9, 439, 439.1, 439.2", \
                    "439.8, 439.9, 440, 440.1, 440.2", \
                    "440.8, 440.9, 441, 441.1, 441.2", \
                    "441.8, 441.9, 442, 442.1, 442.2");
                }
            }
            timing () {
                related_pin : "RWL0";
                timing_type : "three_state_enable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "507.8, 507.9, 508, 508.1, 508.2", \
                    "508.8, 508.9, 509, 509.1, 509.2", \
                    "509.8, 509.9, 510, 510.1, 510.2", \
                    "510.8, 510.9, 511, 511.1, 511.2", \
                    "511.8, 511.9, 512, 512.1, 512.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "517.8, 517.9, 518, 518.1, 518.2", \
                    "518.8, 518.9, 519, 519.1, 519.2", \
                    "519.8, 519.9, 520, 520.1, 520.2", \
                    "520.8, 520.9, 521, 521.1, 521.2", \
                    "521.8, 521.9, 522, 522.1, 522.2");
                }
            }
            timing () {
                related_pin : "RWL0";
                timing_type : "three_state_disable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "527.8, 527.9, 528, 528.1, 528.2", \
                    "528.8, 528.9, 529, 529.1, 529.2", \
                    "529.8, 529.9, 530, 530.1, 530.2", \
                    "530.8, 530.9, 531, 531.1, 531.2", \
                    "531.8, 531.9, 532, 532.1, 532.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "537.8, 537.9, 538, 538.1, 538.2", \
                    "538.8, 538.9, 539, 539.1, 539.2", \
                    "539.8, 539.9, 540, 540.1, 540.2", \
                    "540.8, 540.9, 541, 541.1, 541.2", \
                    "541.8, 541.9, 542, 542.1, 542.2");
                }
            }
            timing () {
                related_pin : "RWL0_N";
                timing_type : "three_state_enable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "607.8, 607.9, 608, 608.1, 608.2", \
                    "608.8, 608.9, 609, 609.1, 609.2", \
                    "609.8, 609.9, 610, 610.1, 610.2", \
                    "610.8, 610.9, 611, 611.1, 611.2", \
                    "611.8, 611.9, 612, 612.1, 612.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "617.8, 617.9, 618, 618.1, 618.2", \
                    "618.8, 618.9, 619, 619.1, 619.2", \
                    "619.8, 619.9, 620, 620.1, 620.2", \
                    "620.8, 620.9, 621, 621.1, 621.2", \
                    "621.8, 621.9, 622, 622.1, 622.2");
                }
            }
            timing () {
                related_pin : "RWL0_N";
                timing_type : "three_state_disable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "627.8, 627.9, 628, 628.1, 628.2", \
                    "628.8, 628.9, 629, 629.1, 629.2", \
                    "629.8, 629.9, 630, 630.1, 630.2", \
                    "630.8, 630.9, 631, 631.1, 631.2", \
                    "631.8, 631.9, 632, 632.1, 632.2");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "637.8, 637.9, 638, 638.1, 638.2", \
                    "638.8, 638.9, 639, 639.1, 639.2", \
                    "639.8, 639.9, 640, 640.1, 640.2", \
                    "640.8, 640.9, 641, 641.1, 641.2", \
                    "641.8, 641.9, 642, 642.1, 642.2");
                }
            }
        }
        pin ("RBL1") {
            direction : "output";
            function : "IQ";
            three_state : "!RWL1";
            max_capacitance : 36;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1208, 1208, 1208, 1208, 1208", \
                    "1209, 1209, 1209, 1209, 1209", \
                    "1210, 1210, 1210, 1210, 1210", \
                    "1211, 1211, 1211, 1211, 1211", \
                    "1212, 1212, 1212, 1212, 1212");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1218, 1218, 1218, 1218, 1218", \
                    "1219, 1219, 1219, 1219, 1219", \
                    "1220, 1220, 1220, 1220, 1220", \
                    "1221, 1221, 1221, 1221, 1221", \
                    "1222, 1222, 1222, 1222, 1222");
                }
                rise_transition ("rfbit_delay") {
                    values ( \
                    "1228, 1228, 1228, 1228, 1228", \
                    "1229, 1229, 1229, 1229, 1229", \
                    "1230, 1230, 1230, 1230, 1230", \
                    "1231, 1231, 1231, 1231, 1231", \
                    "1232, 1232, 1232, 1232, 1232");
                }
                fall_transition ("rfbit_delay") {
                    values ( \
                    "1238, 1238, 1238, 1238, 1238", \
                    "1239, 1239, 1239, 1239, 1239", \
                    "1240, 1240, 1240, 1240, 1240", \
                    "1241, 1241, 1241, 1241, 1241", \
                    "1242, 1242, 1242, 1242, 1242");
                }
            }
            timing () {
                related_pin : "WWL";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1408, 1408, 1408, 1408, 1408", \
                    "1409, 1409, 1409, 1409, 1409", \
                    "1410, 1410, 1410, 1410, 1410", \
                    "1411, 1411, 1411, 1411, 1411", \
                    "1412, 1412, 1412, 1412, 1412");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1418, 1418, 1418, 1418, 1418", \
                    "1419, 1419, 1419, 1419, 1419", \
                    "1420, 1420, 1420, 1420, 1420", \
                    "1421, 1421, 1421, 1421, 1421", \
                    "1422, 1422, 1422, 1422, 1422");
                }
            }
            timing () {
                related_pin : "WWL_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1428, 1428, 1428, 1428, 1428", \
                    "1429, 1429, 1429, 1429, 1429", \
                    "1430, 1430, 1430, 1430, 1430", \
                    "1431, 1431, 1431, 1431, 1431", \
                    "1432, 1432, 1432, 1432, 1432");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1438, 1438, 1438, 1438, 1438", \
                    "1439, 1439, 1439, 1439, 1439", \
                    "1440, 1440, 1440, 1440, 1440", \
                    "1441, 1441, 1441, 1441, 1441", \
                    "1442, 1442, 1442, 1442, 1442");
                }
            }
            timing () {
                related_pin : "RWL1";
                timing_type : "three_state_enable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1508, 1508, 1508, 1508, 1508", \
                    "1509, 1509, 1509, 1509, 1509", \
                    "1510, 1510, 1510, 1510, 1510", \
                    "1511, 1511, 1511, 1511, 1511", \
                    "1512, 1512, 1512, 1512, 1512");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1518, 1518, 1518, 1518, 1518", \
                    "1519, 1519, 1519, 1519, 1519", \
                    "1520, 1520, 1520, 1520, 1520", \
                    "1521, 1521, 1521, 1521, 1521", \
                    "1522, 1522, 1522, 1522, 1522");
                }
            }
            timing () {
                related_pin : "RWL1";
                timing_type : "three_state_disable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1528, 1528, 1528, 1528, 1528", \
                    "1529, 1529, 1529, 1529, 1529", \
                    "1530, 1530, 1530, 1530, 1530", \
                    "1531, 1531, 1531, 1531, 1531", \
                    "1532, 1532, 1532, 1532, 1532");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1538, 1538, 1538, 1538, 1538", \
                    "1539, 1539, 1539, 1539, 1539", \
                    "1540, 1540, 1540, 1540, 1540", \
                    "1541, 1541, 1541, 1541, 1541", \
                    "1542, 1542, 1542, 1542, 1542");
                }
            }
            timing () {
                related_pin : "RWL1_N";
                timing_type : "three_state_enable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1608, 1608, 1608, 1608, 1608", \
                    "1609, 1609, 1609, 1609, 1609", \
                    "1610, 1610, 1610, 1610, 1610", \
                    "1611, 1611, 1611, 1611, 1611", \
                    "1612, 1612, 1612, 1612, 1612");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1618, 1618, 1618, 1618, 1618", \
                    "1619, 1619, 1619, 1619, 1619", \
                    "1620, 1620, 1620, 1620, 1620", \
                    "1621, 1621, 1621, 1621, 1621", \
                    "1622, 1622, 1622, 1622, 1622");
                }
            }
            timing () {
                related_pin : "RWL1_N";
                timing_type : "three_state_disable";
                cell_rise ("rfbit_delay") {
                    values ( \
                    "1628, 1628, 1628, 1628, 1628", \
                    "1629, 1629, 1629, 1629, 1629", \
                    "1630, 1630, 1630, 1630, 1630", \
                    "1631, 1631, 1631, 1631, 1631", \
                    "1632, 1632, 1632, 1632, 1632");
                }
                cell_fall ("rfbit_delay") {
                    values ( \
                    "1638, 1638, 1638, 1638, 1638", \
                    "1639, 1639, 1639, 1639, 1639", \
                    "1640, 1640, 1640, 1640, 1640", \
                    "1641, 1641, 1641, 1641, 1641", \
                    "1642, 1642, 1642, 1642, 1642");
                }
            }
        }
    }
}
