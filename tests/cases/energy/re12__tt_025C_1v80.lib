/* Invented case for the energy study tests: our side, in the units our writer uses. */
library ("re12__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");
    power_lut_template ("pwr_2x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("re12_inv_1") {
        cell_leakage_power : 0.3000000;
        pin ("A") {
            direction : input;
            capacitance : 0.0040000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_2x3") {
                    index_1 ("0.0531329, 0.1224740");
                    index_2 ("0.0100000, 0.0400000, 0.1000000");
                    values ("0.0110000, 0.0120000, 0.0140000", \
                        "0.0100000, 0.0110000, 0.0130000");
                }
                fall_power ("pwr_2x3") {
                    index_1 ("0.0531329, 0.1224740");
                    index_2 ("0.0100000, 0.0400000, 0.1000000");
                    values ("-0.0010000, -0.0012000, -0.0016000", \
                        "-0.0008000, -0.0010000, -0.0014000");
                }
            }
        }
    }
    cell ("re12_fa_1") {
        cell_leakage_power : 1.0000000;
        pin ("CI") {
            direction : input;
            capacitance : 0.0080000;
        }
        pin ("COUT") {
            direction : output;
            function : "(A&B) | (A&CI) | (B&CI)";
            internal_power () {
                related_pin : "A";
                rise_power ("pwr_2x3") {
                    index_1 ("0.0531329, 0.1224740");
                    index_2 ("0.0100000, 0.0400000, 0.1000000");
                    values ("0.0900000, 0.0900000, 0.0900000", "0.0900000, 0.0900000, 0.0900000");
                }
                fall_power ("pwr_2x3") {
                    index_1 ("0.0531329, 0.1224740");
                    index_2 ("0.0100000, 0.0400000, 0.1000000");
                    values ("0.0900000, 0.0900000, 0.0900000", "0.0900000, 0.0900000, 0.0900000");
                }
            }
            internal_power () {
                related_pin : "CI";
                rise_power ("pwr_2x3") {
                    index_1 ("0.0531329, 0.1224740");
                    index_2 ("0.0100000, 0.0400000, 0.1000000");
                    values ("0.0300000, 0.0300000, 0.0300000", "0.0300000, 0.0300000, 0.0300000");
                }
                fall_power ("pwr_2x3") {
                    index_1 ("0.0531329, 0.1224740");
                    index_2 ("0.0100000, 0.0400000, 0.1000000");
                    values ("0.0500000, 0.0500000, 0.0500000", "0.0500000, 0.0500000, 0.0500000");
                }
            }
        }
    }
}
