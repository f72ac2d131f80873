/* tardy_lpflow_tt_aged: written by tardy-path (tcl/liberty.tcl) from its own ngspice runs. */
library ("tardy_lpflow_tt_aged") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_template_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_8x9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("delay_template_9x9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("constraint_template_6x7") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_template_7x4") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template ("constraint_template_8x9") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("constraint_template_10x9") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("pulse_template_6") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.008333333, 0.01666667", \
                "0, 0.01920883, 0.03841767", \
                "0, 0.04427742, 0.08855483", \
                "0, 0.1020617, 0.2041233", \
                "0, 0.16866, 0.33732", \
                "0, 0.2352592, 0.4705183", \
                "0, 0.3887725, 0.777545", \
                "0, 0.5422858, 1.084572", \
                "0, 0.7192133, 1.438427", \
                "0, 0.8961417, 1.792283", \
                "0, 1.073067, 2.146133", \
                "0, 1.161533, 2.323067", \
                "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072;
        cell_footprint : "sky130_fd_sc_hd__inputiso0p";
        is_isolation_cell : "true";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001828203;
            rise_capacitance : 0.0018363;
            fall_capacitance : 0.001820106;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001804964;
            rise_capacitance : 0.001805033;
            fall_capacitance : 0.001804894;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            max_capacitance : 0.169383;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                cell_rise ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0880982, 0.0922384, 0.096152, 0.105805, 0.114875, 0.159348, 0.271585, 0.565246, 1.33971", \
                        "0.0925884, 0.0967283, 0.100641, 0.110292, 0.119361, 0.163839, 0.276109, 0.569775, 1.34422", \
                        "0.101163, 0.105296, 0.109201, 0.11883, 0.127873, 0.172295, 0.28462, 0.578351, 1.35281", \
                        "0.119399, 0.123533, 0.127433, 0.137032, 0.146048, 0.190396, 0.30282, 0.59673, 1.37127", \
                        "0.15095, 0.155353, 0.159471, 0.169488, 0.178775, 0.223735, 0.336442, 0.630582, 1.40528", \
                        "0.175749, 0.180448, 0.184798, 0.195243, 0.204796, 0.250173, 0.363254, 0.657655, 1.43247", \
                        "0.193065, 0.198095, 0.202708, 0.213629, 0.223482, 0.26939, 0.38242, 0.677219, 1.45212", \
                        "0.216414, 0.222295, 0.227597, 0.239811, 0.250479, 0.297926, 0.411074, 0.705854, 1.48127", \
                        "0.226138, 0.232809, 0.238791, 0.25241, 0.264049, 0.313462, 0.42697, 0.721478, 1.49728");
                }
                rise_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0272388, 0.0313158, 0.035359, 0.0460069, 0.0566895, 0.114532, 0.271541, 0.689322, 1.793", \
                        "0.0272429, 0.0313278, 0.0353693, 0.0460113, 0.056686, 0.114537, 0.271541, 0.689321, 1.793", \
                        "0.02721, 0.0313171, 0.0353679, 0.0460012, 0.0567034, 0.114544, 0.271539, 0.689322, 1.793", \
                        "0.0276517, 0.0316785, 0.035664, 0.0462353, 0.0568658, 0.114589, 0.271544, 0.689324, 1.793", \
                        "0.0302149, 0.0342484, 0.0382096, 0.0486153, 0.0590737, 0.116041, 0.271956, 0.689335, 1.79301", \
                        "0.0332891, 0.0372187, 0.0410644, 0.0511633, 0.061335, 0.117256, 0.272782, 0.689617, 1.79301", \
                        "0.0366225, 0.040446, 0.0441657, 0.0539219, 0.0637896, 0.118549, 0.27328, 0.6901, 1.79303", \
                        "0.0442467, 0.0480463, 0.0516848, 0.0609068, 0.0701092, 0.122076, 0.274108, 0.69078, 1.79357", \
                        "0.0511535, 0.0551782, 0.0589143, 0.0680745, 0.0769012, 0.126288, 0.275287, 0.691023, 1.79406");
                }
                cell_fall ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.127637, 0.131104, 0.134254, 0.141586, 0.147982, 0.175095, 0.231817, 0.367776, 0.722212", \
                        "0.132642, 0.136112, 0.139261, 0.146596, 0.152997, 0.180128, 0.236861, 0.372821, 0.727256", \
                        "0.145421, 0.148878, 0.152024, 0.159348, 0.16574, 0.192866, 0.249611, 0.385575, 0.74001", \
                        "0.177134, 0.180576, 0.183711, 0.191005, 0.197376, 0.224475, 0.281252, 0.417235, 0.771679", \
                        "0.252136, 0.255581, 0.25872, 0.266012, 0.272388, 0.299542, 0.356453, 0.492558, 0.847042", \
                        "0.327829, 0.331756, 0.335285, 0.343353, 0.350277, 0.378916, 0.436885, 0.573207, 0.92774", \
                        "0.391735, 0.396112, 0.400027, 0.408907, 0.416427, 0.446765, 0.506412, 0.643627, 0.998112", \
                        "0.514652, 0.519884, 0.524556, 0.535071, 0.54388, 0.578141, 0.641225, 0.780152, 1.13526", \
                        "0.618186, 0.62411, 0.629389, 0.641244, 0.651141, 0.689052, 0.755605, 0.896057, 1.25174");
                }
                fall_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0245788, 0.0267588, 0.0288351, 0.033954, 0.0388179, 0.0627296, 0.124552, 0.295598, 0.759575", \
                        "0.0245762, 0.0267644, 0.0288391, 0.0339631, 0.0388207, 0.0627276, 0.12455, 0.295597, 0.759575", \
                        "0.0245843, 0.0267595, 0.0288342, 0.0339599, 0.0388262, 0.0627285, 0.124548, 0.295597, 0.759575", \
                        "0.0245829, 0.0267692, 0.0288466, 0.0340002, 0.0388717, 0.0627664, 0.124556, 0.295603, 0.759578", \
                        "0.025283, 0.0274196, 0.0294556, 0.0345407, 0.0393501, 0.0630616, 0.124669, 0.295633, 0.759596", \
                        "0.0304374, 0.0325376, 0.0345177, 0.0393806, 0.0439234, 0.0666521, 0.126497, 0.296009, 0.759663", \
                        "0.0351775, 0.0373755, 0.0394171, 0.0442759, 0.0487745, 0.0709048, 0.129837, 0.297336, 0.759765", \
                        "0.0445801, 0.0470503, 0.0492806, 0.0544847, 0.0590968, 0.0804769, 0.136596, 0.301011, 0.760963", \
                        "0.0524266, 0.0551512, 0.0575927, 0.0632042, 0.0680768, 0.0895007, 0.143422, 0.303847, 0.762337");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.166474, 0.170626, 0.174545, 0.184195, 0.193248, 0.237718, 0.350205, 0.644157, 1.41877", \
                        "0.170714, 0.174867, 0.178785, 0.188434, 0.197489, 0.241957, 0.354443, 0.648395, 1.423", \
                        "0.183365, 0.187517, 0.191436, 0.201084, 0.21014, 0.254607, 0.36709, 0.661045, 1.43566", \
                        "0.215349, 0.219501, 0.22342, 0.233067, 0.242123, 0.286584, 0.399082, 0.693042, 1.46766", \
                        "0.28576, 0.289918, 0.29384, 0.303492, 0.312543, 0.356983, 0.469505, 0.763714, 1.53837", \
                        "0.407059, 0.411274, 0.41524, 0.42497, 0.434074, 0.478634, 0.591267, 0.885552, 1.66061", \
                        "0.515605, 0.519892, 0.523914, 0.533744, 0.542906, 0.587621, 0.700373, 0.994707, 1.76994", \
                        "0.608381, 0.612753, 0.616838, 0.626777, 0.636005, 0.680857, 0.793759, 1.08811, 1.86346");
                }
                rise_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0276583, 0.0317163, 0.0357533, 0.0463673, 0.0570252, 0.114703, 0.27157, 0.689323, 1.793", \
                        "0.0276785, 0.0317435, 0.0357699, 0.0463772, 0.0570203, 0.114703, 0.271571, 0.689323, 1.793", \
                        "0.0276704, 0.0317504, 0.0357807, 0.0463738, 0.0570209, 0.114706, 0.271571, 0.689322, 1.793", \
                        "0.0276834, 0.0317556, 0.0357835, 0.0463823, 0.0570209, 0.114708, 0.271571, 0.689325, 1.793", \
                        "0.0278009, 0.0318898, 0.0359224, 0.0464953, 0.0571433, 0.114767, 0.27159, 0.689334, 1.79301", \
                        "0.0286707, 0.0326978, 0.0366871, 0.0472061, 0.0577927, 0.115208, 0.271787, 0.689382, 1.79304", \
                        "0.0296595, 0.0336447, 0.0375964, 0.047991, 0.0585069, 0.115728, 0.272001, 0.68941, 1.79308", \
                        "0.0307643, 0.0346681, 0.0385395, 0.048811, 0.0592158, 0.116207, 0.272278, 0.689434, 1.79311");
                }
                cell_fall ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.140513, 0.143905, 0.147, 0.15421, 0.160519, 0.187333, 0.24369, 0.379357, 0.733589", \
                        "0.145153, 0.148544, 0.151634, 0.158844, 0.165151, 0.191965, 0.248323, 0.383991, 0.738223", \
                        "0.155209, 0.158586, 0.161674, 0.168871, 0.175173, 0.201975, 0.258335, 0.394005, 0.748237", \
                        "0.172943, 0.176313, 0.179394, 0.186576, 0.192868, 0.219656, 0.276018, 0.411712, 0.765944", \
                        "0.195781, 0.199159, 0.202244, 0.209438, 0.215737, 0.242564, 0.298994, 0.434737, 0.789061", \
                        "0.219067, 0.222448, 0.225528, 0.23272, 0.239014, 0.265858, 0.322328, 0.458106, 0.812634", \
                        "0.226813, 0.230195, 0.233284, 0.240481, 0.246787, 0.273675, 0.330218, 0.466031, 0.820542", \
                        "0.224655, 0.228057, 0.231162, 0.238382, 0.244707, 0.271665, 0.328289, 0.464138, 0.81864");
                }
                fall_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0234043, 0.0256395, 0.0277366, 0.0329129, 0.0378083, 0.0618338, 0.123828, 0.295119, 0.759234", \
                        "0.0234003, 0.0256309, 0.0277299, 0.0329068, 0.0378096, 0.0618267, 0.12383, 0.295119, 0.759234", \
                        "0.0234239, 0.0256333, 0.0277295, 0.0329159, 0.037789, 0.0618445, 0.123835, 0.295119, 0.759234", \
                        "0.0234291, 0.0256418, 0.0277399, 0.0329258, 0.0378056, 0.0618527, 0.123836, 0.295125, 0.759237", \
                        "0.0235708, 0.0257824, 0.0278824, 0.0330779, 0.0379502, 0.0620035, 0.123932, 0.295146, 0.759258", \
                        "0.0236646, 0.0258755, 0.0279798, 0.0331956, 0.0380857, 0.0620963, 0.123992, 0.29519, 0.75929", \
                        "0.0238767, 0.0260955, 0.0281987, 0.033394, 0.0382695, 0.0622585, 0.124089, 0.295202, 0.759312", \
                        "0.0241777, 0.0263977, 0.0284959, 0.0336799, 0.0385415, 0.0624625, 0.124207, 0.295246, 0.759297");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        area : 5.0048;
        cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";
        always_on : "true";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.005490092;
            rise_capacitance : 0.005490633;
            fall_capacitance : 0.00548955;
            max_transition : 1.5;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.395518;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0168685, 0.0183147, 0.0197115, 0.0238434, 0.027849, 0.0338234, 0.0397268, 0.051437, 0.0868041, 0.122068, 0.229188, 0.336267, 0.98744", \
                        "0.0227001, 0.0240701, 0.0254543, 0.0295545, 0.0335791, 0.0396032, 0.0455557, 0.057343, 0.0928255, 0.12814, 0.235322, 0.342422, 0.993627", \
                        "0.0344402, 0.0364529, 0.0383051, 0.0432546, 0.0473217, 0.0532826, 0.0592219, 0.0710328, 0.106627, 0.142016, 0.2493, 0.356443, 1.00771", \
                        "0.0527107, 0.0559893, 0.0590032, 0.0669595, 0.0736981, 0.0824991, 0.0901419, 0.103228, 0.138719, 0.17413, 0.281503, 0.388704, 1.04008", \
                        "0.068206, 0.0726668, 0.0767548, 0.0875339, 0.0966356, 0.108446, 0.118633, 0.135961, 0.176069, 0.211395, 0.318721, 0.425936, 1.07738", \
                        "0.080815, 0.0862812, 0.0912897, 0.104504, 0.11565, 0.130082, 0.142498, 0.163529, 0.211698, 0.248843, 0.356068, 0.463241, 1.1147", \
                        "0.104246, 0.111597, 0.118357, 0.136254, 0.151377, 0.170972, 0.187806, 0.216216, 0.280599, 0.329198, 0.442434, 0.549495, 1.2008", \
                        "0.123398, 0.132263, 0.140436, 0.162168, 0.180613, 0.204568, 0.225169, 0.259932, 0.33844, 0.397278, 0.52873, 0.635966, 1.28698", \
                        "0.142527, 0.152845, 0.162384, 0.187859, 0.209582, 0.237893, 0.262303, 0.303548, 0.39663, 0.466127, 0.620079, 0.735818, 1.38644", \
                        "0.159646, 0.171211, 0.181923, 0.210636, 0.235219, 0.267372, 0.295166, 0.342231, 0.448557, 0.52782, 0.702539, 0.832727, 1.48602", \
                        "0.175378, 0.188041, 0.199792, 0.231375, 0.258511, 0.29411, 0.324969, 0.377336, 0.495883, 0.584231, 0.778374, 0.922267, 1.58567", \
                        "0.182842, 0.196011, 0.208241, 0.241152, 0.269473, 0.306675, 0.338963, 0.393823, 0.518162, 0.610835, 0.814275, 0.964743, 1.63553", \
                        "0.190083, 0.203734, 0.21642, 0.250598, 0.28005, 0.318787, 0.352448, 0.409705, 0.539639, 0.636522, 0.849009, 1.0059, 1.68541");
                }
                rise_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0112529, 0.0130695, 0.0148536, 0.0202497, 0.0256817, 0.0339082, 0.0421711, 0.0586657, 0.108841, 0.159015, 0.311601, 0.464189, 1.39226", \
                        "0.0117083, 0.0132426, 0.0148242, 0.0202639, 0.0256632, 0.0339269, 0.0421697, 0.0586689, 0.108838, 0.159011, 0.311602, 0.464188, 1.39226", \
                        "0.0181727, 0.0191746, 0.0202287, 0.0238706, 0.0281549, 0.035201, 0.0426927, 0.0586697, 0.108842, 0.159015, 0.3116, 0.464189, 1.39226", \
                        "0.0295818, 0.0314815, 0.0332728, 0.0381468, 0.0424995, 0.0481958, 0.0535898, 0.0659528, 0.110171, 0.159012, 0.311605, 0.464193, 1.39226", \
                        "0.0411116, 0.043567, 0.0458712, 0.0519899, 0.0573013, 0.064468, 0.0708939, 0.082209, 0.119392, 0.163171, 0.31162, 0.464206, 1.39226", \
                        "0.0513017, 0.0543244, 0.0570853, 0.0644195, 0.0706902, 0.0789992, 0.0863681, 0.0993854, 0.133601, 0.172946, 0.312557, 0.46421, 1.39227", \
                        "0.0715481, 0.0757196, 0.0795151, 0.0894781, 0.0978416, 0.108717, 0.118154, 0.134436, 0.173816, 0.207072, 0.328155, 0.467969, 1.39228", \
                        "0.0889683, 0.0941357, 0.0988526, 0.111223, 0.12156, 0.134853, 0.146261, 0.165668, 0.211305, 0.248057, 0.355687, 0.484043, 1.39232", \
                        "0.106942, 0.113097, 0.118744, 0.133608, 0.146034, 0.161966, 0.175546, 0.198408, 0.25099, 0.292321, 0.396398, 0.512971, 1.39234", \
                        "0.123456, 0.130467, 0.136925, 0.154003, 0.168346, 0.186739, 0.20238, 0.228559, 0.287855, 0.333642, 0.443063, 0.549559, 1.39267", \
                        "0.138976, 0.146727, 0.1539, 0.172966, 0.189053, 0.209739, 0.227339, 0.256697, 0.322529, 0.37263, 0.490364, 0.591644, 1.39865", \
                        "0.146447, 0.154542, 0.162039, 0.182025, 0.198932, 0.220705, 0.239239, 0.270132, 0.339165, 0.391388, 0.513207, 0.614236, 1.40406", \
                        "0.153768, 0.162181, 0.169985, 0.190843, 0.208535, 0.231363, 0.2508, 0.283215, 0.355388, 0.40972, 0.535555, 0.637656, 1.41095");
                }
                cell_fall ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0193259, 0.0209484, 0.0225319, 0.0271732, 0.0316612, 0.0383218, 0.0448761, 0.0578337, 0.0968505, 0.135709, 0.253698, 0.371623, 1.08871", \
                        "0.0235614, 0.0251674, 0.0267498, 0.0314548, 0.0360268, 0.0428184, 0.0494809, 0.062596, 0.101841, 0.140795, 0.258891, 0.376855, 1.094", \
                        "0.0328515, 0.0350093, 0.0370221, 0.042464, 0.0471194, 0.0538948, 0.0605933, 0.0738199, 0.113336, 0.152441, 0.270732, 0.38877, 1.10602", \
                        "0.0456962, 0.0490589, 0.0521752, 0.0606078, 0.0679085, 0.0775981, 0.0861107, 0.100835, 0.140352, 0.179555, 0.29807, 0.416225, 1.13367", \
                        "0.055075, 0.0594952, 0.0636001, 0.0746611, 0.0842189, 0.0968686, 0.107968, 0.127134, 0.172187, 0.211267, 0.329764, 0.447967, 1.16555", \
                        "0.0616833, 0.0669955, 0.0719318, 0.0852082, 0.0966653, 0.111815, 0.125082, 0.147963, 0.201628, 0.243363, 0.361665, 0.479828, 1.19746", \
                        "0.0714254, 0.0784485, 0.0849609, 0.102487, 0.117593, 0.137537, 0.15498, 0.184992, 0.255101, 0.309317, 0.435809, 0.553723, 1.27114", \
                        "0.0769593, 0.0853764, 0.0931914, 0.114225, 0.132365, 0.156314, 0.177252, 0.213247, 0.297149, 0.361848, 0.509456, 0.628115, 1.34497", \
                        "0.0803829, 0.0901735, 0.0992674, 0.123773, 0.144927, 0.172877, 0.197321, 0.23934, 0.337173, 0.412464, 0.583742, 0.714347, 1.43023", \
                        "0.0817789, 0.0927654, 0.102977, 0.130523, 0.154335, 0.185827, 0.213387, 0.26078, 0.371098, 0.4559, 0.648423, 0.794871, 1.51578", \
                        "0.0817708, 0.0938214, 0.10503, 0.135304, 0.161509, 0.1962, 0.226583, 0.278869, 0.400605, 0.494132, 0.706151, 0.867136, 1.60148", \
                        "0.0813585, 0.0939021, 0.105576, 0.13712, 0.164439, 0.200625, 0.232334, 0.286917, 0.414038, 0.51169, 0.732934, 0.900789, 1.64441", \
                        "0.0807185, 0.0937361, 0.105853, 0.138611, 0.167001, 0.204623, 0.237606, 0.294405, 0.426722, 0.528361, 0.758528, 0.933037, 1.68738");
                }
                fall_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0109549, 0.0127879, 0.0146012, 0.0200816, 0.0255577, 0.0339585, 0.0423269, 0.0590965, 0.110128, 0.161163, 0.316378, 0.471595, 1.41568", \
                        "0.0111419, 0.0127647, 0.0145811, 0.0200531, 0.0255798, 0.0339578, 0.0423253, 0.0590966, 0.110129, 0.161164, 0.316377, 0.471596, 1.41568", \
                        "0.0165213, 0.0180085, 0.0192003, 0.0232003, 0.0276563, 0.0349717, 0.0427089, 0.0590979, 0.110131, 0.161165, 0.316377, 0.471597, 1.41568", \
                        "0.0274112, 0.0295967, 0.0316278, 0.0371075, 0.0418771, 0.0482996, 0.0540092, 0.0666219, 0.111524, 0.161168, 0.316383, 0.471601, 1.41568", \
                        "0.0377675, 0.0406225, 0.0432501, 0.0502748, 0.0563391, 0.0643999, 0.0715346, 0.0840707, 0.121761, 0.165929, 0.316397, 0.471609, 1.41569", \
                        "0.0468606, 0.050289, 0.0534271, 0.0618044, 0.0689687, 0.078439, 0.0867831, 0.101328, 0.137538, 0.177014, 0.317748, 0.471628, 1.41569", \
                        "0.0650828, 0.0696279, 0.0737911, 0.0848066, 0.094166, 0.10644, 0.117148, 0.135643, 0.17977, 0.215245, 0.336183, 0.476747, 1.41571", \
                        "0.0810575, 0.0865306, 0.0915545, 0.104826, 0.116073, 0.130759, 0.143518, 0.165431, 0.217107, 0.258026, 0.367724, 0.496004, 1.41575", \
                        "0.097803, 0.104203, 0.110079, 0.125628, 0.138801, 0.155965, 0.170837, 0.196274, 0.255746, 0.302369, 0.413717, 0.529504, 1.41581", \
                        "0.113362, 0.120566, 0.127195, 0.144764, 0.159668, 0.179083, 0.195877, 0.224529, 0.291114, 0.342964, 0.46461, 0.571234, 1.41692", \
                        "0.128073, 0.136004, 0.143303, 0.162699, 0.179181, 0.200657, 0.219232, 0.250872, 0.32408, 0.380775, 0.512833, 0.618838, 1.42567", \
                        "0.135185, 0.143448, 0.151057, 0.171312, 0.188531, 0.210988, 0.230407, 0.263465, 0.339839, 0.398841, 0.53589, 0.644224, 1.43276", \
                        "0.142158, 0.15074, 0.15865, 0.179719, 0.197655, 0.221047, 0.241286, 0.275726, 0.355178, 0.416433, 0.558313, 0.670042, 1.44142");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 13.7632;
        cell_footprint : "sky130_fd_sc_hd__inputisolatch";
        is_isolation_cell : "true";
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001690417;
            rise_capacitance : 0.001693461;
            fall_capacitance : 0.001687372;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
            clock : "false";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10;
                rise_constraint ("constraint_template_10x9") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("-0.02273820123, -0.005061126797, 0.01305604307, 0.04419984789, 0.0690313143, 0.09012384433, 0.1236771196, 0.1488632213, 0.1837420782", \
                        "-0.04769272919, -0.02912398922, -0.01170517596, 0.01874373296, 0.04311670064, 0.06398193927, 0.09747858572, 0.1227047121, 0.1576069562", \
                        "-0.07500768708, -0.0558532618, -0.03875518913, -0.008909864467, 0.01502134799, 0.03558903545, 0.06876458312, 0.09382366311, 0.1285233102", \
                        "-0.1279444752, -0.1083878079, -0.09125003849, -0.06295143406, -0.04006851831, -0.02009126569, 0.01217061409, 0.03677909493, 0.07108960814", \
                        "-0.1719140678, -0.1524731347, -0.1355319218, -0.1085714998, -0.08684150765, -0.06768023905, -0.03628727864, -0.01224669634, 0.02154806813", \
                        "-0.2095889533, -0.1904631281, -0.1739320358, -0.1477999143, -0.1270154749, -0.1088276945, -0.0780903611, -0.05457890453, -0.02132592741", \
                        "-0.2750408127, -0.2566713011, -0.2409708333, -0.2160266854, -0.1968300791, -0.1803707571, -0.1508569345, -0.1281248282, -0.09600757011", \
                        "-0.3311832428, -0.3135004577, -0.2985645881, -0.2746516494, -0.256491338, -0.2410671184, -0.2131873032, -0.1910786196, -0.159822788", \
                        "-0.3815322988, -0.3644463464, -0.3501827671, -0.3273551221, -0.3098237592, -0.2952353589, -0.2689241144, -0.2473247146, -0.2168313795", \
                        "-0.4279296031, -0.4113351075, -0.3976857782, -0.3758989315, -0.3588504636, -0.3449149346, -0.3200491217, -0.2989707959, -0.2690579805");
                }
                fall_constraint ("constraint_template_7x4") {
                    index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.5, 1.5");
                    values ("0.2265447221, 0.2503965794, 0.3926466884, 0.6571405452", \
                        "0.17970086, 0.2035643124, 0.3459344545, 0.6094800888", \
                        "0.1450671335, 0.1689005662, 0.3107130747, 0.5719412697", \
                        "0.1187063988, 0.142552464, 0.2832111351, 0.5422754281", \
                        "0.102159313, 0.1237740762, 0.2596796626, 0.5168602247", \
                        "0.06450810742, 0.08541861766, 0.1960565546, 0.4331542048", \
                        "0.03487686428, 0.05542996398, 0.1531674187, 0.3638838911");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template_8x9") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("0.03902164312, 0.01987331751, 0.002943312609, -0.02530414855, -0.04733958806, -0.06533589324, -0.09342174039, -0.1137615196, -0.1401635386", \
                        "0.06419263855, 0.04432499235, 0.02770066089, -6.147812842e-05, -0.0217830332, -0.03952856009, -0.06745445956, -0.08780372114, -0.1143041087", \
                        "0.09186460038, 0.07181900444, 0.05504199159, 0.02761291144, 0.006090262772, -0.01146206503, -0.0390909271, -0.05930638003, -0.08566592598", \
                        "0.1449273468, 0.125219849, 0.1083161495, 0.08193552365, 0.0609993517, 0.04384262558, 0.01688710775, -0.002904446153, -0.02886768357", \
                        "0.1892479487, 0.1700989624, 0.1535547502, 0.1279833608, 0.1078031623, 0.09113206247, 0.06478792631, 0.04545487476, 0.01993775263", \
                        "0.227645334, 0.2089928614, 0.1928708547, 0.1677636185, 0.1483023585, 0.1320580562, 0.1062426674, 0.08727881163, 0.06223372091", \
                        "0.3531481496, 0.3357127484, 0.320881679, 0.2971582191, 0.2793219811, 0.2646811762, 0.2407872767, 0.2229566204, 0.199472972", \
                        "0.4539854798, 0.4370835383, 0.4230337103, 0.4005644832, 0.3832478302, 0.3695707452, 0.3473614637, 0.3305210706, 0.3081777336");
                }
                fall_constraint ("constraint_template_6x7") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.3775, 0.5, 0.75, 1.5");
                    values ("-0.171362872, -0.1951791709, -0.2162677458, -0.2975023363, -0.3361354176, -0.4065370297, -0.5824016859", \
                        "-0.1266371739, -0.1505264975, -0.1716500824, -0.2529907121, -0.2916818442, -0.3618465988, -0.5365009725", \
                        "-0.09542776108, -0.1192799055, -0.1402445388, -0.2205310267, -0.258843776, -0.3283272046, -0.5009424903", \
                        "-0.05082080193, -0.07500558693, -0.09516966803, -0.1724689849, -0.2098885951, -0.2782894396, -0.4478481031", \
                        "0.02113201838, -0.004877786992, -0.02525265172, -0.09841946778, -0.1337090513, -0.1999982386, -0.3655113634", \
                        "0.08558237202, 0.05850717569, 0.03686237858, -0.03601243754, -0.06982850033, -0.1341954882, -0.2966468018");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.001899247;
            rise_capacitance : 0.00190005;
            fall_capacitance : 0.001898444;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
            clock : "true";
            timing () {
                related_pin : "SLEEP_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10;
                rise_constraint ("pulse_template_6") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    values ("0.2290478048, 0.2253063187, 0.2283985019, 0.2628169599, 0.3216295924, 0.3514911853");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.162058;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.120431, 0.125321, 0.129904, 0.140968, 0.151174, 0.198981, 0.309456, 0.591782, 1.32982", \
                        "0.124768, 0.129657, 0.13424, 0.145304, 0.155512, 0.203319, 0.313799, 0.596125, 1.33416", \
                        "0.133625, 0.138514, 0.143097, 0.154161, 0.164367, 0.212163, 0.322641, 0.604978, 1.34302", \
                        "0.153555, 0.158438, 0.163014, 0.174061, 0.184249, 0.23198, 0.342453, 0.624843, 1.36293", \
                        "0.195123, 0.200211, 0.204951, 0.216303, 0.226684, 0.274709, 0.385185, 0.667719, 1.40592", \
                        "0.25973, 0.265543, 0.270884, 0.283424, 0.294653, 0.34487, 0.456287, 0.739029, 1.47748", \
                        "0.305329, 0.31208, 0.318203, 0.332285, 0.344592, 0.397471, 0.509958, 0.792781, 1.5315", \
                        "0.334662, 0.342308, 0.349216, 0.364941, 0.378453, 0.434329, 0.548079, 0.830806, 1.56969");
                }
                rise_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0325685, 0.0370337, 0.0413907, 0.052684, 0.0638017, 0.11916, 0.265944, 0.664712, 1.71582", \
                        "0.0325702, 0.0370237, 0.0414011, 0.0526785, 0.0638062, 0.119162, 0.265941, 0.664712, 1.71582", \
                        "0.0325618, 0.0370142, 0.0414028, 0.0526745, 0.0638044, 0.119165, 0.265941, 0.664711, 1.71582", \
                        "0.0325681, 0.0370233, 0.0414084, 0.0526896, 0.0638228, 0.119191, 0.265961, 0.664714, 1.71582", \
                        "0.0345117, 0.0389485, 0.0432857, 0.0544053, 0.0653591, 0.119966, 0.266102, 0.664743, 1.71583", \
                        "0.0409461, 0.0453881, 0.0496636, 0.0606295, 0.071338, 0.124357, 0.267903, 0.665086, 1.7159", \
                        "0.0487705, 0.0533179, 0.0576415, 0.0684303, 0.078802, 0.12964, 0.269823, 0.665591, 1.71615", \
                        "0.0559766, 0.060885, 0.0654284, 0.076435, 0.0866902, 0.135465, 0.272008, 0.665974, 1.71643");
                }
                cell_fall ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.285995, 0.292953, 0.299291, 0.313874, 0.326515, 0.375274, 0.453561, 0.603057, 0.948913", \
                        "0.29145, 0.29841, 0.304745, 0.319331, 0.331975, 0.380735, 0.459027, 0.608525, 0.954381", \
                        "0.30341, 0.310364, 0.3167, 0.331287, 0.343926, 0.392685, 0.47098, 0.620478, 0.966335", \
                        "0.327724, 0.334681, 0.341017, 0.355598, 0.368236, 0.416989, 0.495277, 0.644784, 0.990642", \
                        "0.380915, 0.38787, 0.394204, 0.408777, 0.421406, 0.470127, 0.548414, 0.69795, 1.04383", \
                        "0.498074, 0.505296, 0.511854, 0.526885, 0.539838, 0.589282, 0.667948, 0.817718, 1.16373", \
                        "0.612776, 0.620616, 0.627725, 0.643982, 0.65794, 0.710709, 0.792649, 0.944891, 1.29158", \
                        "0.713574, 0.721992, 0.729623, 0.747039, 0.761947, 0.817836, 0.902988, 1.05809, 1.40644");
                }
                fall_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0525995, 0.0571681, 0.0613672, 0.0711633, 0.0791025, 0.106499, 0.161441, 0.312694, 0.741085", \
                        "0.0526042, 0.0571702, 0.0613705, 0.0711655, 0.0791032, 0.106496, 0.161438, 0.312692, 0.741085", \
                        "0.0525997, 0.0571645, 0.0613643, 0.0711674, 0.0791053, 0.106501, 0.161442, 0.312693, 0.741085", \
                        "0.0525995, 0.057168, 0.0613671, 0.0711637, 0.0791038, 0.106507, 0.161451, 0.312705, 0.741088", \
                        "0.0525981, 0.0571684, 0.0613695, 0.0711736, 0.0791229, 0.106562, 0.161489, 0.31274, 0.741109", \
                        "0.0556164, 0.0601924, 0.064385, 0.0741021, 0.0818706, 0.108431, 0.162336, 0.313047, 0.741194", \
                        "0.061714, 0.0666171, 0.0710737, 0.0813203, 0.0893969, 0.116001, 0.168487, 0.316682, 0.742148", \
                        "0.0675835, 0.0727835, 0.0774906, 0.0882463, 0.0965883, 0.123238, 0.174764, 0.321416, 0.744291");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.232586, 0.24207, 0.263311, 0.311049, 0.421522, 0.703879, 1.44196", \
                        "0.23733, 0.246814, 0.268056, 0.315793, 0.426266, 0.708623, 1.44671", \
                        "0.248134, 0.257618, 0.278861, 0.326598, 0.437071, 0.719427, 1.45751", \
                        "0.271006, 0.280489, 0.301732, 0.349468, 0.459951, 0.74234, 1.48042", \
                        "0.305084, 0.31457, 0.335813, 0.38355, 0.494037, 0.776515, 1.51476", \
                        "0.34693, 0.356416, 0.377658, 0.42539, 0.53588, 0.818349, 1.5569", \
                        "0.38326, 0.392754, 0.414004, 0.461736, 0.572229, 0.85468, 1.59309");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0327095, 0.0415061, 0.0638424, 0.119201, 0.265987, 0.664711, 1.71582", \
                        "0.0327141, 0.0415091, 0.0638449, 0.119202, 0.265987, 0.664711, 1.71582", \
                        "0.0327187, 0.0415129, 0.063848, 0.119203, 0.265986, 0.664711, 1.71582", \
                        "0.0327047, 0.041524, 0.0638383, 0.119203, 0.265988, 0.664713, 1.71582", \
                        "0.0327285, 0.0415229, 0.0638542, 0.119206, 0.265987, 0.664715, 1.71583", \
                        "0.032728, 0.0415432, 0.0638536, 0.119207, 0.265985, 0.664716, 1.71584", \
                        "0.0327919, 0.0416001, 0.0638955, 0.119228, 0.265993, 0.664717, 1.71584");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.287242, 0.300558, 0.327831, 0.37652, 0.454783, 0.604237, 0.950061", \
                        "0.29203, 0.305345, 0.332618, 0.381305, 0.459569, 0.609023, 0.954848", \
                        "0.302598, 0.315911, 0.343178, 0.391859, 0.47012, 0.619574, 0.9654", \
                        "0.324968, 0.338274, 0.365531, 0.4142, 0.49246, 0.641947, 0.987774", \
                        "0.359431, 0.372735, 0.399981, 0.448632, 0.526888, 0.676508, 1.02211", \
                        "0.403154, 0.416479, 0.443752, 0.492434, 0.57074, 0.72039, 1.06665", \
                        "0.445942, 0.459254, 0.486485, 0.535092, 0.613374, 0.763053, 1.10881");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0525468, 0.0612911, 0.0788745, 0.106213, 0.161332, 0.312661, 0.741079", \
                        "0.0525476, 0.0612926, 0.0788741, 0.106213, 0.161331, 0.312661, 0.741079", \
                        "0.0525503, 0.0612965, 0.0788738, 0.106207, 0.161329, 0.31266, 0.741078", \
                        "0.052543, 0.0612874, 0.0788708, 0.106213, 0.161339, 0.312672, 0.741081", \
                        "0.052541, 0.0612893, 0.0788707, 0.106218, 0.161341, 0.312701, 0.7411", \
                        "0.0526577, 0.0614186, 0.079015, 0.106375, 0.161467, 0.312761, 0.741129", \
                        "0.0526761, 0.0614271, 0.0790058, 0.106386, 0.161486, 0.312781, 0.741168");
                }
            }
        }
    }
}
