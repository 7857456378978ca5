library ("power_proof_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    power_lut_template ("power_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.2, 0.6");
        index_2 ("0.002, 0.01, 0.03");
    }
    power_lut_template ("load_first_3x3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1 ("0.002, 0.01, 0.03");
        index_2 ("0.05, 0.2, 0.6");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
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
        leakage_power () {
            value : 0.00545;
            when : "A";
        }
        leakage_power () {
            value : 0.000111;
            when : "!A";
        }
        cell_leakage_power : 0.0027805;
        pin ("A") {
            direction : "input";
            capacitance : 0.0041;
            rise_capacitance : 0.0041;
            fall_capacitance : 0.00103;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x3") {
                    index_1 ("0.05, 0.2, 0.6");
                    index_2 ("0.002, 0.01, 0.03");
                    values ("0.01597, 0.0394, 0.1052", \
                            "0.01148, 0.0414, 0.1076", \
                            "0.01248, 0.0425, 0.1069");
                }
                fall_power ("load_first_3x3") {
                    index_1 ("0.002, 0.01, 0.03");
                    index_2 ("0.05, 0.2, 0.6");
                    values ("-0.00263, -0.00202, -0.00212", \
                            "-0.0087, -0.0091, -0.0092", \
                            "-0.025, -0.0251, -0.02516");
                }
            }
        }
    }
}
