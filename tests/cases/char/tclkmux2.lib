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
    cell ("windo_tclkmux2_1") {
        area : 61.3088;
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
        pin ("CTRL1") {
            direction : input;
            capacitance : 0.0052;
        }
        pin ("CTRL2") {
            direction : input;
            capacitance : 0.0061;
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.0048;
        }
        pin ("TAP1") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("TAP2") {
            direction : input;
            capacitance : 0.0022;
        }
        pin ("DLY") {
            direction : output;
            function : "CTRL1&CLK | !CTRL1";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "CTRL1&!CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226");
                }
                cell_fall ("delay_7x7") {
                    values ("0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "CTRL1&CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236");
                }
                cell_fall ("delay_7x7") {
                    values ("0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206");
                }
            }
            timing () {
                related_pin : "CTRL1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
                            "0.370, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                            "0.380, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                            "0.390, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416");
                }
                cell_fall ("delay_7x7") {
                    values ("0.330, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
                            "0.340, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
                            "0.350, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
                            "0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
                            "0.370, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                            "0.380, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                            "0.390, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396");
                }
            }
        }
        pin ("FT1") {
            direction : output;
            function : "CTRL2*CLK + CTRL2'*CTRL1*TAP1 + !(CTRL2+CTRL1)";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!CTRL1&CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246");
                }
                cell_fall ("delay_7x7") {
                    values ("0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "CTRL1&CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236");
                }
                cell_fall ("delay_7x7") {
                    values ("0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256");
                }
            }
            timing () {
                related_pin : "TAP1";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "CTRL1&!CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186");
                }
                cell_fall ("delay_7x7") {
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
                related_pin : "CTRL2";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466");
                }
                cell_fall ("delay_7x7") {
                    values ("0.380, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                            "0.390, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446");
                }
            }
            timing () {
                related_pin : "CTRL2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.370, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                            "0.380, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                            "0.390, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436");
                }
                cell_fall ("delay_7x7") {
                    values ("0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466", \
                            "0.470, 0.471, 0.472, 0.473, 0.474, 0.475, 0.476");
                }
            }
        }
        pin ("FT2") {
            direction : output;
            function : "(CTRL1 ^ CTRL2)&CLK | CTRL1 CTRL2 TAP2 | !CTRL1&!CTRL2";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "CTRL1&!CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266");
                }
                cell_fall ("delay_7x7") {
                    values ("0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!CTRL1&CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196", \
                            "0.200, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
                            "0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256");
                }
                cell_fall ("delay_7x7") {
                    values ("0.210, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
                            "0.220, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
                            "0.230, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
                            "0.240, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
                            "0.250, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
                            "0.260, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
                            "0.270, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276");
                }
            }
            timing () {
                related_pin : "TAP2";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "CTRL1&CTRL2";
                cell_rise ("delay_7x7") {
                    values ("0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186", \
                            "0.190, 0.191, 0.192, 0.193, 0.194, 0.195, 0.196");
                }
                cell_fall ("delay_7x7") {
                    values ("0.120, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
                            "0.130, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
                            "0.140, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
                            "0.150, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
                            "0.160, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166", \
                            "0.170, 0.171, 0.172, 0.173, 0.174, 0.175, 0.176", \
                            "0.180, 0.181, 0.182, 0.183, 0.184, 0.185, 0.186");
                }
            }
            timing () {
                related_pin : "CTRL1";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466", \
                            "0.470, 0.471, 0.472, 0.473, 0.474, 0.475, 0.476", \
                            "0.480, 0.481, 0.482, 0.483, 0.484, 0.485, 0.486");
                }
                cell_fall ("delay_7x7") {
                    values ("0.390, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
                            "0.430, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
                            "0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456");
                }
            }
            timing () {
                related_pin : "CTRL1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    values ("0.440, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
                            "0.450, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
                            "0.460, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466", \
                            "0.470, 0.471, 0.472, 0.473, 0.474, 0.475, 0.476", \
                            "0.480, 0.481, 0.482, 0.483, 0.484, 0.485, 0.486", \
                            "0.490, 0.491, 0.492, 0.493, 0.494, 0.495, 0.496", \
                            "0.500, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506");
                }
                cell_fall ("delay_7x7") {
                    values ("0.360, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
                            "0.370, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
                            "0.380, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386", \
                            "0.390, 0.391, 0.392, 0.393, 0.394, 0.395, 0.396", \
                            "0.400, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
                            "0.410, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
                            "0.420, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426");
                }
            }
        }
    }
}
