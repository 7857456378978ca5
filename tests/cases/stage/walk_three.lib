/* Three cells for tests/test_stage_walk.py under the kit's names, 2x2 tables whose corners all
   differ and rise and fall capacitances that differ. inv_1 and maj3_4 C->X when A&!B carry all four
   ocv_sigma tables, xnor2_1 B->Y when !A only the delay sigma, and maj3_4 C->X when !A&B none. */
library (walk_three) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (walk_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.2");
        index_2 ("0.002, 0.02");
    }
    lu_table_template (walk_sigma_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.031, 0.112", \
                            "0.064, 0.151");
                }
                rise_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.026, 0.141", \
                            "0.057, 0.173");
                }
                cell_fall ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.022, 0.083", \
                            "0.047, 0.118");
                }
                fall_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.019, 0.092", \
                            "0.041, 0.124");
                }
                ocv_sigma_cell_rise ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0011, 0.0032", \
                            "0.0015, 0.0041");
                }
                ocv_sigma_rise_transition ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0006, 0.0021", \
                            "0.0009, 0.0027");
                }
                ocv_sigma_cell_fall ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0009, 0.0027", \
                            "0.0013, 0.0036");
                }
                ocv_sigma_fall_transition ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0005, 0.0018", \
                            "0.0008, 0.0024");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.76;
        pin ("A") {
            direction : "input";
            capacitance : 0.0038;
            rise_capacitance : 0.0039;
            fall_capacitance : 0.0037;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0034;
            rise_capacitance : 0.0031;
            fall_capacitance : 0.0036;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "!A";
                cell_rise ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.052, 0.141", \
                            "0.083, 0.186");
                }
                rise_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.041, 0.162", \
                            "0.072, 0.201");
                }
                cell_fall ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.037, 0.096", \
                            "0.061, 0.131");
                }
                fall_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.024, 0.087", \
                            "0.047, 0.113");
                }
                ocv_sigma_cell_rise ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0014, 0.0037", \
                            "0.0019, 0.0046");
                }
                ocv_sigma_cell_fall ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0010, 0.0029", \
                            "0.0016, 0.0035");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__maj3_4") {
        area : 10.01;
        pin ("A") {
            direction : "input";
            capacitance : 0.0038;
            rise_capacitance : 0.0039;
            fall_capacitance : 0.0037;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0041;
            rise_capacitance : 0.0042;
            fall_capacitance : 0.004;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0039;
            rise_capacitance : 0.0043;
            fall_capacitance : 0.0035;
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                when : "A&!B";
                cell_rise ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.121, 0.205", \
                            "0.168, 0.262");
                }
                rise_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.033, 0.118", \
                            "0.061, 0.152");
                }
                cell_fall ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.143, 0.236", \
                            "0.192, 0.297");
                }
                fall_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.029, 0.104", \
                            "0.052, 0.139");
                }
                ocv_sigma_cell_rise ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0031, 0.0052", \
                            "0.0038, 0.0064");
                }
                ocv_sigma_rise_transition ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0007, 0.0019", \
                            "0.0010, 0.0026");
                }
                ocv_sigma_cell_fall ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0034, 0.0058", \
                            "0.0043, 0.0071");
                }
                ocv_sigma_fall_transition ("walk_sigma_2x2") {
                    sigma_type : early_and_late;
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0006, 0.0017", \
                            "0.0011, 0.0023");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                when : "!A&B";
                cell_rise ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.117, 0.198", \
                            "0.161, 0.253");
                }
                rise_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.032, 0.115", \
                            "0.059, 0.148");
                }
                cell_fall ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.139, 0.228", \
                            "0.185, 0.288");
                }
                fall_transition ("walk_2x2") {
                    index_1 ("0.02, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.028, 0.101", \
                            "0.050, 0.134");
                }
            }
        }
    }
}
