/* A test input written for the kit median tests: a stand-in for a written library with made-up
 * values in ps (written here in ns), to be compared with hand_kit.lib. */
library ("ugra_hand_written") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    lu_table_template ("ugra_delay_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("ugra_delay_10x12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("ugra_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("ugra_delay_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template ("ugra_constraint_3") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("hand_constraint_1x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1");
        index_2 ("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("ugra_constraint_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.11, 0.19, 0.5");
                }
                fall_constraint ("ugra_constraint_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.165, 0.33, 0.54");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("hand_constraint_1x3") {
                    index_1 ("0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.11, 0.18, -0.04");
                }
                fall_constraint ("hand_constraint_1x3") {
                    index_1 ("0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.12, 0.33, 0.026");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("hand_constraint_1x3") {
                    index_1 ("0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03, 0.03, -0.11");
                }
                fall_constraint ("hand_constraint_1x3") {
                    index_1 ("0.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.06, -0.005, -0.15");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
        }
    }
}
