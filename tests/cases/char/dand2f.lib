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
    cell ("windo_dand2f_1") {
        area : 11.2608;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        statetable ("CLK FCLK A B", "IQ") {
            table : "L L - - : - : L, \
                     L H L - : - : L, \
                     L H H L : - : L, \
                     L H H H : - : N, \
                     H L - - : - : N, \
                     H H H H : - : H, \
                     H H L - : - : N, \
                     H H H L : - : N";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0018;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0019;
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0024;
        }
        pin ("FCLK") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("X") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
                            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
                            "0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational_fall;
                when : "!CLK&FCLK&B";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.030, 0.031, 0.032, 0.033, 0.034, 0.035, 0.036", \
                            "0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
                            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
                            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.110, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
                            "0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational_fall;
                when : "!CLK&FCLK&A";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.040, 0.041, 0.042, 0.043, 0.044, 0.045, 0.046", \
                            "0.050, 0.051, 0.052, 0.053, 0.054, 0.055, 0.056", \
                            "0.060, 0.061, 0.062, 0.063, 0.064, 0.065, 0.066", \
                            "0.070, 0.071, 0.072, 0.073, 0.074, 0.075, 0.076", \
                            "0.080, 0.081, 0.082, 0.083, 0.084, 0.085, 0.086", \
                            "0.090, 0.091, 0.092, 0.093, 0.094, 0.095, 0.096", \
                            "0.100, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational_fall;
                when : "A&B";
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                            "0.270, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
                            "0.280, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286");
                }
            }
            timing () {
                related_pin : "FCLK";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.0011105, 0.0024662, 0.0054772, 0.0121644, 0.027016, 0.06");
                    values ("0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                            "0.270, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276");
                }
            }
        }
    }
}
