/* A small library for tests/test_pulse.py: one non-inverting cell, X = A & B, whose arc A->X
   when B has tables of all-different values. Pin B has a timing group but no capacitance. */
library (pulse_small) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (pulse_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.2");
        index_2 ("0.001, 0.02");
    }
    cell ("pulse_and2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0031;
            rise_capacitance : 0.0033;
            fall_capacitance : 0.0029;
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            capacitance : 0.0007;
            function : "(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B";
                cell_rise ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.101, 0.182", "0.137, 0.224");
                }
                cell_fall ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.153, 0.246", "0.198, 0.291");
                }
                rise_transition ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.021, 0.094", "0.043, 0.117");
                }
                fall_transition ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.018, 0.071", "0.039, 0.088");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A";
                cell_rise ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.111, 0.192", "0.147, 0.234");
                }
                cell_fall ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.163, 0.256", "0.208, 0.301");
                }
                rise_transition ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.022, 0.095", "0.044, 0.118");
                }
                fall_transition ("pulse_2x2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.001, 0.02");
                    values ("0.019, 0.072", "0.041, 0.089");
                }
            }
        }
    }
}
