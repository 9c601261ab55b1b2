/* Invented case for the energy study tests: the kit's side, laid out as the kit's files are, with the load's CV^2 split between the edges. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.0100000000;
            when : "A";
        }
        leakage_power () {
            value : 0.0002000000;
            when : "!A";
        }
        cell_leakage_power : 0.0051000000;
        pin ("A") {
            capacitance : 0.0025000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("-0.0010000000, -0.0480000000, -0.1130000000", \
                        "-0.0011000000, -0.0481000000, -0.1131000000", \
                        "-0.0012000000, -0.0482000000, -0.1132000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0060000000, 0.0540000000, 0.1190000000", \
                        "0.0061000000, 0.0541000000, 0.1191000000", \
                        "0.0062000000, 0.0542000000, 0.1196000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        cell_leakage_power : 0.0080000000;
        pin ("CIN") {
            capacitance : 0.0045000000;
            direction : "input";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0010000000, 0.0010000000, 0.0010000000", \
                        "0.0010000000, 0.0010000000, 0.0010000000", \
                        "0.0010000000, 0.0010000000, 0.0010000000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0200000000, 0.0200000000, 0.0200000000", \
                        "0.0200000000, 0.0200000000, 0.0200000000", \
                        "0.0200000000, 0.0200000000, 0.0200000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0700000000, 0.0700000000, 0.0700000000", \
                        "0.0700000000, 0.0700000000, 0.0700000000", \
                        "0.0700000000, 0.0700000000, 0.0700000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0700000000, 0.0700000000, 0.0700000000", \
                        "0.0700000000, 0.0700000000, 0.0700000000", \
                        "0.0700000000, 0.0700000000, 0.0700000000");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0040000000, 0.0040000000, 0.0040000000", \
                        "0.0040000000, 0.0040000000, 0.0040000000", \
                        "0.0040000000, 0.0040000000, 0.0040000000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0230505800, 0.0531329300, 0.1224745000");
                    index_2("0.0005000000, 0.0300000000, 0.0700000000");
                    values("0.0030000000, 0.0030000000, 0.0030000000", \
                        "0.0030000000, 0.0030000000, 0.0030000000", \
                        "0.0030000000, 0.0030000000, 0.0030000000");
                }
            }
        }
    }
}
