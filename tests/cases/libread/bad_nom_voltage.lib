/* Made-up library with a garbled nom_voltage for the Liberty reader tests */
library ("tiny_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_voltage : abc;
    nom_temperature : 25.0;
    nom_process : 1.0;
    default_operating_conditions : "tiny_tt";
    operating_conditions ("tiny_tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("grid_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.5");
        index_2 ("0.001, 0.01, 0.1");
    }

    cell ("tiny_nand2") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            max_transition : 1.25;
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.2;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                cell_rise ("grid_2_3") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.002, 0.02, 0.2");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("grid_2_3") {
                    index_1 ("0.1, 0.3, 0.9");
                    index_2 ("0.004, 0.04");
                    values ("1, 2", "3, 4", "5, 6");
                }
                cell_fall ("grid_2_3") {
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                when : "A";
                cell_rise ("grid_2_3") {
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
