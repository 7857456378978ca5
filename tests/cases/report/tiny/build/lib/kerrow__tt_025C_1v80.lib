library ("kerrow__tt_025C_1v80") {
    lu_table_template ("tiny_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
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
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                cell_rise ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.03", "0.04, 0.05");
                }
                rise_transition ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.03, 0.04", "0.05, 0.06");
                }
                cell_fall ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.05", "0.06, 0.07");
                }
                fall_transition ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.06", "0.07, 0.08");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.02, 0.03", "0.04, 0.05");
                }
                rise_transition ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.03, 0.04", "0.05, 0.06");
                }
                cell_fall ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.04, 0.05", "0.06, 0.07");
                }
                fall_transition ("tiny_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.06", "0.07, 0.08");
                }
            }
        }
    }
}
