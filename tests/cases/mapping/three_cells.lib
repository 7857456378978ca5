/* A test case for test_mapping.py: inv_1, nand2_1 and buf_8, the fewest cells that ABC maps any logic onto, with flat tables of made-up round numbers. */
library ("three_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("flat_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1");
        index_2 ("0.001, 0.1");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 4;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                rise_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_fall ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 4;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                rise_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_fall ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                rise_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_fall ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 11;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                rise_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_fall ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_transition ("flat_2x2") {
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
}
