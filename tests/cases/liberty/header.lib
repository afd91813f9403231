/* Test header for the UGRA header reader. Its values are made up and
   differ between rise and fall so that a swapped edge shows. */
library ("ugra_case_header") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    nom_process : 1.0;
    nom_temperature : 30.0;
    nom_voltage : 1.7;
    default_operating_conditions : "case_030C_1v70";
    operating_conditions ("case_030C_1v70") {
        process : 1.0;
        temperature : 30.0;
        voltage : 1.7;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.7);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.7);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 48.0;
    output_threshold_pct_fall : 52.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 0.5;
    default_max_transition : 1500.0;
    lu_table_template ("case_delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
}
