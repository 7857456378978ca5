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
    power_lut_template ("power_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.2, 0.6");
        index_2 ("0.01, 0.03");
    }
    power_lut_template ("power_in_2") {
        variable_1 : "input_transition_time";
        index_1 ("0.2, 0.6");
    }
    cell ("handbuf") {
        area : 1;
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
            value : 3.24;
            when : "A";
        }
        leakage_power () {
            value : 3.24;
            when : "!A";
        }
        cell_leakage_power : 3.24;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_2x2") {
                    index_1 ("0.2, 0.6");
                    index_2 ("0.01, 0.03");
                    values ("0.0320, 0.0650", \
                            "0.0330, 0.0645");
                }
                fall_power ("power_2x2") {
                    index_1 ("0.2, 0.6");
                    index_2 ("0.01, 0.03");
                    values ("-0.0163, -0.0485", \
                            "-0.0161, -0.0487");
                }
            }
        }
    }
}
