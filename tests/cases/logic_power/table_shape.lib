library ("two_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.5000000000;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("test_dff") {
        area : 20.000000000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            rise_capacitance : 0.0025000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0300000000, 0.0200000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0100000000, 0.0120000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0010000000;
            clock : "false";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.0020000000, 0.0020000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    values("-0.0040000000, -0.0020000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0100000000, -0.0300000000", \
                        "0.0080000000, -0.0400000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0100000000, 0.0500000000", \
                        "0.0120000000, 0.0600000000");
                }
            }
        }
    }
    cell ("test_inv") {
        area : 4.0000000000;
        pin ("A") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0060000000, 0.0080000000, 0.0090000000", \
                        "0.0070000000, 0.0100000000, 0.0110000000");
                }
                related_pin : "A";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
        }
    }
}
