library ("windo__tt_025C_1v80") {
    technology (cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
    }
    cell ("windo_tclkdly_1") {
        area : 36.2848;
        pg_pin ("VGND") {
            pg_type : primary_ground;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y1") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
                            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366");
                }
                cell_fall ("delay_7x7") {
                    values ("0.280, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
                            "0.290, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
                            "0.300, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
                            "0.310, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
                            "0.320, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
                            "0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346");
                }
            }
        }
        pin ("Y2") {
            direction : output;
            function : "A'";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.500, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
                            "0.510, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
                            "0.520, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
                            "0.530, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
                            "0.540, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
                            "0.550, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
                            "0.560, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566");
                }
                cell_fall ("delay_7x7") {
                    values ("0.470, 0.471, 0.472, 0.473, 0.474, 0.475, 0.476", \
                            "0.480, 0.481, 0.482, 0.483, 0.484, 0.485, 0.486", \
                            "0.490, 0.491, 0.492, 0.493, 0.494, 0.495, 0.496", \
                            "0.500, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
                            "0.510, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
                            "0.520, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
                            "0.530, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536");
                }
            }
        }
    }
}
