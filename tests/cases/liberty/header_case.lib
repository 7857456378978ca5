/* A Liberty header written out in full for test_liberty_header.py; its numbers are made up. */
library ("hand_lib_tt") {
    define(simulator,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 2.2500000000;
    default_operating_conditions : "hand_tt";
    operating_conditions ("hand_tt") {
        voltage : 1.7000000000;
        process : 1.0000000000;
        temperature : 30.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("hand_del_5_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.4000000000, 0.9000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0, 0.03", "0.0, 0.07", "0.0, 0.14", "0.0, 0.29", "0.0, 0.57", "0.0, 1.29");
    }
    voltage_map("VPWR", 1.7000000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 30.000000000;
    nom_voltage : 1.7000000000;
    output_threshold_pct_fall : 48.000000000;
    output_threshold_pct_rise : 52.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall : 70.000000000;
    slew_upper_threshold_pct_rise : 90.000000000;
    cell ("hand_cell") {
        this cell group is garbled on purpose ( { ;
    }
}
