/* tardy_lpflow_tt_plain: written by tardy-path (tcl/liberty.tcl) from its own ngspice runs. */
library ("tardy_lpflow_tt_plain") {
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
            capacitance : 0.001057656;
            rise_capacitance : 0.00106535;
            fall_capacitance : 0.001049961;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.00109015;
            rise_capacitance : 0.001090311;
            fall_capacitance : 0.001089989;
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
                    values ("0.0605255, 0.0649183, 0.0689235, 0.0785529, 0.0874946, 0.131478, 0.243481, 0.537134, 1.31162", \
                        "0.0643694, 0.0687637, 0.0727679, 0.082389, 0.0913287, 0.135309, 0.247336, 0.540993, 1.31547", \
                        "0.0719086, 0.0762891, 0.08028, 0.0898684, 0.098778, 0.142724, 0.25482, 0.548539, 1.32304", \
                        "0.0876688, 0.0921856, 0.0962687, 0.106003, 0.114961, 0.158888, 0.271087, 0.564953, 1.33953", \
                        "0.111705, 0.116621, 0.120986, 0.131163, 0.140372, 0.184748, 0.297259, 0.59131, 1.36601", \
                        "0.12755, 0.133023, 0.137767, 0.148543, 0.158069, 0.202819, 0.315368, 0.609694, 1.38448", \
                        "0.136451, 0.142538, 0.147719, 0.159194, 0.169092, 0.214341, 0.326801, 0.621349, 1.3962", \
                        "0.142621, 0.149972, 0.15617, 0.16949, 0.180455, 0.227297, 0.339707, 0.634116, 1.40937", \
                        "0.137627, 0.146006, 0.153069, 0.168139, 0.180326, 0.229354, 0.341934, 0.636126, 1.4116");
                }
                rise_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0165594, 0.0207461, 0.0248231, 0.035523, 0.0463106, 0.104867, 0.262643, 0.680632, 1.78432", \
                        "0.0166128, 0.0207448, 0.024801, 0.0355122, 0.0463176, 0.104861, 0.262644, 0.680632, 1.78432", \
                        "0.0166169, 0.0207291, 0.0248249, 0.0355191, 0.0463389, 0.104871, 0.262643, 0.680632, 1.78432", \
                        "0.0175493, 0.0216892, 0.0257583, 0.0362985, 0.0469322, 0.105014, 0.262656, 0.680634, 1.78432", \
                        "0.0202131, 0.0243224, 0.0282261, 0.0384923, 0.0488689, 0.106189, 0.263055, 0.680655, 1.78432", \
                        "0.0237068, 0.0276048, 0.0313842, 0.0411854, 0.051159, 0.107119, 0.263554, 0.68093, 1.78434", \
                        "0.0270673, 0.0310322, 0.0347087, 0.0441229, 0.0536677, 0.108249, 0.263811, 0.68123, 1.78436", \
                        "0.0338474, 0.0382955, 0.0421662, 0.0513015, 0.0601625, 0.111426, 0.264456, 0.681697, 1.78478", \
                        "0.0395383, 0.0445153, 0.0487518, 0.0582651, 0.066908, 0.115366, 0.265387, 0.681895, 1.78507");
                }
                cell_fall ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0871043, 0.0907446, 0.0938618, 0.100716, 0.106482, 0.130505, 0.18222, 0.310995, 0.649179", \
                        "0.0925737, 0.096219, 0.0993245, 0.106184, 0.111948, 0.135977, 0.187697, 0.316473, 0.654658", \
                        "0.10602, 0.109657, 0.112762, 0.119601, 0.125359, 0.149379, 0.201108, 0.329892, 0.668079", \
                        "0.138406, 0.142022, 0.145119, 0.151913, 0.157649, 0.18166, 0.233435, 0.362254, 0.700459", \
                        "0.209447, 0.213442, 0.216796, 0.224042, 0.230038, 0.254623, 0.306689, 0.435604, 0.773835", \
                        "0.274469, 0.279199, 0.283145, 0.291491, 0.298203, 0.324519, 0.377954, 0.507194, 0.845455", \
                        "0.329233, 0.334592, 0.339042, 0.348398, 0.355824, 0.383903, 0.438489, 0.568361, 0.906552", \
                        "0.435063, 0.441514, 0.446897, 0.458154, 0.467019, 0.499152, 0.556511, 0.686922, 1.02567", \
                        "0.525325, 0.532586, 0.538667, 0.551416, 0.561421, 0.597194, 0.65745, 0.788644, 1.12729");
                }
                fall_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0156848, 0.0177604, 0.0196775, 0.0243977, 0.0288327, 0.051275, 0.111273, 0.277139, 0.721308", \
                        "0.015641, 0.0177643, 0.019691, 0.0243984, 0.0288398, 0.0512689, 0.11127, 0.277137, 0.721308", \
                        "0.0156299, 0.0177928, 0.0197161, 0.0243924, 0.0288444, 0.0512768, 0.111268, 0.277138, 0.721307", \
                        "0.0156765, 0.0178023, 0.0197395, 0.0244389, 0.0289093, 0.0513159, 0.111282, 0.277144, 0.721311", \
                        "0.0186415, 0.0206999, 0.0225237, 0.0268849, 0.0310852, 0.0525987, 0.111721, 0.277213, 0.721334", \
                        "0.0235287, 0.0257635, 0.0276709, 0.0319916, 0.0359343, 0.0565237, 0.114134, 0.277839, 0.721427", \
                        "0.0277201, 0.0301997, 0.0322422, 0.0367378, 0.0406604, 0.0603438, 0.116433, 0.278916, 0.721574", \
                        "0.0356549, 0.0386317, 0.0410482, 0.0461187, 0.0502671, 0.0690002, 0.121708, 0.281011, 0.722688", \
                        "0.0420422, 0.0454085, 0.0481543, 0.0537859, 0.0582878, 0.0770462, 0.127118, 0.28285, 0.723613");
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
                    values ("0.097961, 0.102351, 0.106349, 0.115951, 0.124869, 0.168837, 0.280921, 0.574627, 1.34913", \
                        "0.103068, 0.107458, 0.111456, 0.121058, 0.129974, 0.173941, 0.286025, 0.579732, 1.35424", \
                        "0.116658, 0.121047, 0.125045, 0.134647, 0.143563, 0.187523, 0.299611, 0.593322, 1.36783", \
                        "0.147961, 0.15235, 0.156346, 0.165939, 0.174845, 0.218782, 0.330913, 0.624652, 1.39916", \
                        "0.203752, 0.208161, 0.212168, 0.221775, 0.230688, 0.274664, 0.38688, 0.68089, 1.45544", \
                        "0.296491, 0.300939, 0.304972, 0.314614, 0.323551, 0.367587, 0.479884, 0.774028, 1.54894", \
                        "0.381312, 0.38583, 0.389908, 0.399621, 0.408592, 0.452742, 0.565135, 0.859284, 1.63457", \
                        "0.456027, 0.460625, 0.464754, 0.474539, 0.483548, 0.5278, 0.640294, 0.934467, 1.70965");
                }
                rise_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0167005, 0.0208131, 0.024902, 0.0355794, 0.0463875, 0.104887, 0.262645, 0.680632, 1.78432", \
                        "0.016686, 0.0208292, 0.0249084, 0.0355913, 0.0463865, 0.104889, 0.262644, 0.680632, 1.78432", \
                        "0.0166646, 0.0208417, 0.0249141, 0.0356062, 0.0463759, 0.104889, 0.262646, 0.680632, 1.78432", \
                        "0.016708, 0.0208581, 0.0249348, 0.0356158, 0.0464065, 0.104896, 0.262651, 0.680634, 1.78432", \
                        "0.0169817, 0.0211174, 0.0251677, 0.0358494, 0.0466102, 0.105043, 0.26268, 0.680648, 1.78432", \
                        "0.0175417, 0.0216258, 0.0256581, 0.0363099, 0.047044, 0.105302, 0.262769, 0.680691, 1.78436", \
                        "0.0182162, 0.022298, 0.0263056, 0.0368319, 0.047505, 0.105648, 0.262882, 0.680687, 1.78442", \
                        "0.0189828, 0.0229658, 0.0268901, 0.0373231, 0.0479443, 0.105963, 0.263031, 0.680688, 1.7844");
                }
                cell_fall ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.08969, 0.0932155, 0.0962466, 0.10297, 0.108637, 0.132327, 0.183693, 0.312219, 0.65022", \
                        "0.0940295, 0.097536, 0.100568, 0.107278, 0.112946, 0.13664, 0.188012, 0.31654, 0.654541", \
                        "0.102118, 0.105618, 0.108633, 0.115329, 0.120984, 0.144669, 0.196044, 0.324574, 0.662576", \
                        "0.113021, 0.116514, 0.119531, 0.126209, 0.131858, 0.155537, 0.206915, 0.335475, 0.673476", \
                        "0.12447, 0.127967, 0.130973, 0.13765, 0.143293, 0.16699, 0.2184, 0.347032, 0.685165", \
                        "0.129413, 0.132908, 0.13591, 0.142576, 0.148216, 0.171934, 0.223395, 0.352026, 0.690413", \
                        "0.120918, 0.124416, 0.127429, 0.134102, 0.139752, 0.16352, 0.215047, 0.343695, 0.682053", \
                        "0.105097, 0.108629, 0.111665, 0.118377, 0.124052, 0.147899, 0.199501, 0.328168, 0.666478");
                }
                fall_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0144757, 0.016617, 0.0185851, 0.0233831, 0.0278985, 0.0505308, 0.110753, 0.276792, 0.721042", \
                        "0.0144641, 0.0166341, 0.0186005, 0.023365, 0.0278724, 0.0505355, 0.110752, 0.276791, 0.721042", \
                        "0.0144553, 0.0166041, 0.0185684, 0.023378, 0.0279037, 0.0505367, 0.110754, 0.276793, 0.721041", \
                        "0.0145625, 0.0167111, 0.0186693, 0.0234291, 0.0279283, 0.0505585, 0.110758, 0.276797, 0.721044", \
                        "0.0145588, 0.0167046, 0.018675, 0.0235019, 0.0280235, 0.050634, 0.110812, 0.276832, 0.721069", \
                        "0.0146435, 0.0167979, 0.0187738, 0.0236091, 0.0281289, 0.0507255, 0.110857, 0.276835, 0.721112", \
                        "0.0148522, 0.0170214, 0.0189991, 0.0237964, 0.0282923, 0.0508538, 0.110926, 0.276849, 0.721118", \
                        "0.015183, 0.0173443, 0.0193131, 0.0240988, 0.0285691, 0.0510525, 0.111025, 0.276867, 0.721116");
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
            capacitance : 0.004496069;
            rise_capacitance : 0.004497617;
            fall_capacitance : 0.004494522;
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
                    values ("0.0122011, 0.0136822, 0.0151294, 0.0193534, 0.0234049, 0.0294055, 0.0353172, 0.0470338, 0.0823929, 0.11765, 0.224765, 0.331841, 0.98301", \
                        "0.0180235, 0.0196941, 0.0210716, 0.0251701, 0.0291963, 0.035223, 0.041175, 0.0529576, 0.0884261, 0.123734, 0.230905, 0.338001, 0.989199", \
                        "0.0269068, 0.02967, 0.0320757, 0.0380707, 0.0429259, 0.0490118, 0.0549258, 0.0667073, 0.102263, 0.137634, 0.244896, 0.352031, 1.00329", \
                        "0.0409208, 0.0454574, 0.0493929, 0.0591341, 0.0669172, 0.0766878, 0.0849512, 0.0988287, 0.134437, 0.169808, 0.277133, 0.384317, 1.03566", \
                        "0.052895, 0.0589771, 0.0642691, 0.0773974, 0.0878863, 0.101009, 0.112042, 0.130412, 0.171871, 0.207145, 0.314395, 0.421579, 1.07298", \
                        "0.062947, 0.070254, 0.0766382, 0.0925717, 0.105346, 0.121338, 0.134764, 0.157051, 0.206912, 0.244661, 0.351789, 0.458921, 1.11031", \
                        "0.0826813, 0.0921475, 0.100486, 0.121525, 0.138572, 0.160046, 0.178121, 0.208106, 0.274669, 0.324236, 0.438263, 0.545259, 1.19645", \
                        "0.0999357, 0.111058, 0.120906, 0.145935, 0.166386, 0.192315, 0.214242, 0.250718, 0.331668, 0.391624, 0.524511, 0.63182, 1.28266", \
                        "0.118151, 0.130837, 0.142114, 0.170941, 0.194654, 0.224907, 0.250621, 0.293579, 0.389188, 0.459875, 0.615423, 0.73179, 1.38218", \
                        "0.135233, 0.149247, 0.161739, 0.19381, 0.220321, 0.2543, 0.283307, 0.331962, 0.440718, 0.521178, 0.697545, 0.828471, 1.48182", \
                        "0.151541, 0.166712, 0.180273, 0.215199, 0.244182, 0.281463, 0.313398, 0.367161, 0.48789, 0.57737, 0.773138, 0.917784, 1.58154", \
                        "0.159474, 0.175174, 0.189225, 0.225467, 0.255589, 0.294393, 0.327684, 0.383823, 0.510173, 0.603923, 0.80895, 0.960178, 1.63144", \
                        "0.167283, 0.183485, 0.198, 0.235495, 0.266702, 0.306962, 0.341548, 0.39996, 0.531712, 0.629601, 0.84362, 1.00126, 1.68136");
                }
                rise_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.00643798, 0.00819308, 0.0099305, 0.0153757, 0.0207591, 0.029031, 0.0372747, 0.053763, 0.103933, 0.154111, 0.306698, 0.459285, 1.38736", \
                        "0.00823392, 0.00949015, 0.010864, 0.0154713, 0.0207914, 0.0290142, 0.0372647, 0.0537672, 0.103938, 0.154111, 0.306697, 0.459286, 1.38736", \
                        "0.0138825, 0.0156222, 0.0171692, 0.0208428, 0.0245248, 0.0311341, 0.0383706, 0.0538474, 0.103934, 0.154111, 0.306698, 0.459285, 1.38736", \
                        "0.0232162, 0.0258222, 0.0281358, 0.0339203, 0.0387759, 0.0452046, 0.050581, 0.0623507, 0.105696, 0.154113, 0.306704, 0.459287, 1.38736", \
                        "0.0321371, 0.0357118, 0.0387882, 0.0463987, 0.0525571, 0.0604255, 0.0673003, 0.0793398, 0.115598, 0.158851, 0.306712, 0.459292, 1.38736", \
                        "0.0398061, 0.0441948, 0.0480011, 0.0573402, 0.0647502, 0.0740893, 0.0820718, 0.0957998, 0.130296, 0.169067, 0.307863, 0.459312, 1.38736", \
                        "0.0549757, 0.0608854, 0.066055, 0.0788485, 0.0889668, 0.101497, 0.111983, 0.129502, 0.170355, 0.203873, 0.324029, 0.463368, 1.38739", \
                        "0.0683245, 0.0753619, 0.0815906, 0.0972129, 0.10968, 0.125133, 0.137968, 0.159138, 0.206998, 0.244575, 0.351973, 0.479824, 1.38739", \
                        "0.0825341, 0.090585, 0.0977761, 0.116084, 0.130886, 0.149338, 0.164682, 0.189839, 0.245505, 0.288055, 0.392958, 0.509067, 1.38742", \
                        "0.0959761, 0.104844, 0.112835, 0.133386, 0.150193, 0.171303, 0.188935, 0.217818, 0.281039, 0.328452, 0.439658, 0.545855, 1.38781", \
                        "0.108933, 0.118473, 0.127135, 0.14962, 0.16817, 0.191654, 0.211366, 0.243742, 0.314218, 0.366379, 0.486425, 0.588033, 1.39392", \
                        "0.115276, 0.125107, 0.134076, 0.157424, 0.176775, 0.201352, 0.222037, 0.256071, 0.330076, 0.384582, 0.508976, 0.610614, 1.39946", \
                        "0.121548, 0.131656, 0.140896, 0.165065, 0.185168, 0.21079, 0.2324, 0.268032, 0.345502, 0.402313, 0.531046, 0.633987, 1.4064");
                }
                cell_fall ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0128568, 0.0145265, 0.0161325, 0.0207485, 0.0251133, 0.0315147, 0.0377748, 0.0501063, 0.0871687, 0.124072, 0.236124, 0.348119, 1.02916", \
                        "0.0168301, 0.0187051, 0.0203017, 0.0248626, 0.0292748, 0.035785, 0.0421449, 0.054631, 0.0919118, 0.128902, 0.241051, 0.353079, 1.03417", \
                        "0.0222964, 0.0251338, 0.0276606, 0.0341625, 0.0395418, 0.0464227, 0.052778, 0.0653332, 0.102846, 0.139968, 0.252286, 0.364378, 1.04556", \
                        "0.0282765, 0.0327022, 0.0366297, 0.0466769, 0.0549704, 0.0656205, 0.0747779, 0.0903206, 0.128575, 0.165751, 0.278235, 0.39042, 1.07176", \
                        "0.0309694, 0.0367695, 0.0419176, 0.0550693, 0.0659054, 0.079803, 0.0917251, 0.111944, 0.15851, 0.195934, 0.308335, 0.420539, 1.10196", \
                        "0.0316505, 0.0385697, 0.044721, 0.060442, 0.0733953, 0.0900018, 0.104235, 0.128347, 0.183765, 0.226257, 0.338648, 0.450783, 1.1322", \
                        "0.0295011, 0.0384977, 0.0464952, 0.0669722, 0.0838847, 0.105597, 0.124218, 0.15574, 0.228013, 0.283233, 0.409151, 0.520969, 1.20206", \
                        "0.0247009, 0.0353309, 0.0447966, 0.0690743, 0.0891744, 0.115038, 0.13725, 0.174893, 0.261183, 0.327011, 0.476162, 0.591685, 1.27207", \
                        "0.0174071, 0.0296096, 0.0404812, 0.0684309, 0.0916281, 0.121542, 0.147287, 0.190989, 0.291291, 0.367772, 0.540712, 0.672085, 1.35296", \
                        "0.00894618, 0.0224884, 0.0345727, 0.0656881, 0.0915654, 0.125002, 0.153828, 0.20285, 0.315575, 0.401568, 0.595786, 0.74304, 1.43414", \
                        "-0.000312928, 0.0144088, 0.0275627, 0.061488, 0.0897504, 0.126328, 0.157913, 0.21171, 0.335675, 0.430328, 0.644011, 0.805802, 1.51551", \
                        "-0.00517129, 0.0100923, 0.0237387, 0.0589643, 0.0883341, 0.126368, 0.159234, 0.215254, 0.344484, 0.443209, 0.666076, 0.834736, 1.55627", \
                        "-0.0101548, 0.00562277, 0.0197386, 0.0562055, 0.0866311, 0.126059, 0.160151, 0.218303, 0.352592, 0.455241, 0.686974, 0.862279, 1.59708");
                }
                fall_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.00581659, 0.00749984, 0.0091534, 0.0143946, 0.0196016, 0.0275759, 0.0355387, 0.0514837, 0.100016, 0.148554, 0.296186, 0.443818, 1.34177", \
                        "0.00722133, 0.00854574, 0.00993408, 0.0145245, 0.0196043, 0.0275654, 0.0355432, 0.0514752, 0.100017, 0.148553, 0.296186, 0.443818, 1.34177", \
                        "0.0120135, 0.0139351, 0.0155946, 0.0200039, 0.02367, 0.0299518, 0.0368665, 0.0517197, 0.100017, 0.148553, 0.296185, 0.443819, 1.34177", \
                        "0.0203275, 0.0233308, 0.0259532, 0.032502, 0.0379118, 0.0448873, 0.0509927, 0.0621765, 0.10289, 0.148815, 0.296193, 0.443825, 1.34177", \
                        "0.0281807, 0.0321765, 0.0356286, 0.044204, 0.0511506, 0.0600124, 0.0676684, 0.0808245, 0.115727, 0.156067, 0.296207, 0.44384, 1.34178", \
                        "0.0350398, 0.039864, 0.0440286, 0.0543483, 0.0626423, 0.0731519, 0.0821416, 0.0974759, 0.133862, 0.16949, 0.299407, 0.443869, 1.34179", \
                        "0.0490042, 0.0553029, 0.0607684, 0.0743774, 0.0852983, 0.0990642, 0.110738, 0.130424, 0.176104, 0.212152, 0.322729, 0.452874, 1.34181", \
                        "0.0615904, 0.0690006, 0.0754839, 0.091719, 0.104815, 0.121334, 0.135317, 0.158788, 0.212562, 0.25437, 0.358944, 0.476755, 1.34184", \
                        "0.0751276, 0.0835888, 0.0910215, 0.109774, 0.124997, 0.144266, 0.160588, 0.18794, 0.250118, 0.297921, 0.409746, 0.515485, 1.34189", \
                        "0.0880196, 0.0973395, 0.105578, 0.126476, 0.143546, 0.165226, 0.183631, 0.214478, 0.284328, 0.337644, 0.461056, 0.562266, 1.34661", \
                        "0.100469, 0.110525, 0.119456, 0.142241, 0.160937, 0.184781, 0.20507, 0.239105, 0.316072, 0.374531, 0.508784, 0.614328, 1.36031", \
                        "0.106579, 0.116955, 0.126197, 0.149846, 0.169301, 0.194141, 0.215306, 0.250848, 0.331199, 0.392115, 0.531553, 0.640758, 1.36988", \
                        "0.112624, 0.123301, 0.132841, 0.157303, 0.17747, 0.203272, 0.22528, 0.262266, 0.345891, 0.409201, 0.553707, 0.666441, 1.38109");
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
            capacitance : 0.001283042;
            rise_capacitance : 0.001285811;
            fall_capacitance : 0.001280272;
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
                    values ("0.004896324551, 0.02292197011, 0.04163717475, 0.0713486239, 0.09321479559, 0.1101360489, 0.1352338367, 0.1522214985, 0.1718130542", \
                        "-0.02023382445, -0.003601362763, 0.01419012293, 0.04303742698, 0.06483378085, 0.08181172631, 0.1070256617, 0.1240759037, 0.1438005845", \
                        "-0.04710380241, -0.03044470962, -0.01339974007, 0.01447968028, 0.03582233615, 0.05269015299, 0.07787765906, 0.0950457643, 0.1149300315", \
                        "-0.09006262301, -0.07364403, -0.05754048903, -0.03105456313, -0.01066621559, 0.005665867807, 0.03069528493, 0.04797130312, 0.06822425853", \
                        "-0.124114936, -0.1081372483, -0.09269102904, -0.06731263068, -0.04744518929, -0.0316473925, -0.00715645358, 0.01008158198, 0.03046699582", \
                        "-0.1532859554, -0.1378190297, -0.1228967051, -0.09855942067, -0.07904746924, -0.06354749391, -0.03963281713, -0.02263225509, -0.002174547407", \
                        "-0.2042069087, -0.1896802181, -0.175757304, -0.1531655501, -0.1343539514, -0.1192844709, -0.09618325919, -0.07966515049, -0.05939585643", \
                        "-0.2484040294, -0.2347779157, -0.221710141, -0.2002815801, -0.1823940653, -0.1676089279, -0.1449939302, -0.1290368156, -0.1090705333", \
                        "-0.2885567565, -0.2758070521, -0.2635514274, -0.2430943853, -0.22605082, -0.2115553305, -0.1892738574, -0.173648202, -0.1540966572", \
                        "-0.3260323654, -0.3141332225, -0.3026240571, -0.2829912318, -0.2667362704, -0.2525288906, -0.2305832256, -0.2151337563, -0.1960230877");
                }
                fall_constraint ("constraint_template_7x4") {
                    index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.5, 1.5");
                    values ("0.1721871061, 0.194948304, 0.3327940486, 0.5723352358", \
                        "0.1308875828, 0.1536914311, 0.2919012358, 0.5291016434", \
                        "0.1062474716, 0.1289305248, 0.2664855086, 0.5009517922", \
                        "0.08756605787, 0.1099723224, 0.246534729, 0.4787967738", \
                        "0.07908146819, 0.09860554374, 0.2291888171, 0.459586579", \
                        "0.05518102586, 0.0716588336, 0.1758547867, 0.3941988398", \
                        "0.03759471479, 0.05122917486, 0.1385182499, 0.337826246");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template_8x9") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("0.00436235223, -0.01346997158, -0.03099735066, -0.05765334697, -0.0768155938, -0.09137323108, -0.1122927425, -0.1257714763, -0.1395269195", \
                        "0.03004688854, 0.01291007547, -0.003977034618, -0.02980881655, -0.04883218815, -0.06342442146, -0.08446423724, -0.09802782884, -0.1118394091", \
                        "0.05672055282, 0.03973318088, 0.02343759591, -0.001687307399, -0.02024346461, -0.03463931154, -0.05562742039, -0.06921483945, -0.08306148542", \
                        "0.09946238046, 0.0827970437, 0.06736889483, 0.04327000963, 0.02541608029, 0.01151796799, -0.00918369395, -0.02279482661, -0.03686155338", \
                        "0.1336221018, 0.1173604116, 0.1025403014, 0.07925854792, 0.06176681819, 0.04820994465, 0.02807152983, 0.01457819306, 0.0004240072723", \
                        "0.1630472755, 0.1472144168, 0.1328461199, 0.1102549144, 0.09314339544, 0.07979614698, 0.06010459126, 0.04682652988, 0.03269311552", \
                        "0.2594443883, 0.2452936061, 0.2323937116, 0.2118443868, 0.1959352573, 0.1832918819, 0.1645374324, 0.1521145537, 0.1385029314", \
                        "0.338880244, 0.3259011743, 0.3140612664, 0.294797583, 0.2798351357, 0.2678020247, 0.2497121881, 0.2376927445, 0.2248014727");
                }
                fall_constraint ("constraint_template_6x7") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.3775, 0.5, 0.75, 1.5");
                    values ("-0.1329021046, -0.1556615881, -0.1760961417, -0.2550000592, -0.2895496447, -0.3530856524, -0.5115916618", \
                        "-0.09483449584, -0.1176209361, -0.1381845417, -0.2175204782, -0.2517152137, -0.3145688183, -0.4712082043", \
                        "-0.07273581795, -0.09533681513, -0.1158705151, -0.1943382769, -0.2281475643, -0.290149988, -0.4450480047", \
                        "-0.0421014601, -0.06410453616, -0.08349423154, -0.1589748204, -0.1921573574, -0.2527766171, -0.405145868", \
                        "0.00478021399, -0.01630804168, -0.03351179229, -0.1012473024, -0.1332365517, -0.191728327, -0.3405977123", \
                        "0.04941213486, 0.02833667449, 0.01153446394, -0.05115850637, -0.08147639324, -0.1380341767, -0.2843077032");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.0012348;
            rise_capacitance : 0.001235417;
            fall_capacitance : 0.001234183;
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
                    values ("0.1669755872, 0.1576599231, 0.1525032245, 0.1656719357, 0.182669212, 0.1781172397");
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
                    values ("0.0890094, 0.0943091, 0.0990609, 0.110104, 0.120153, 0.165775, 0.274888, 0.557109, 1.29509", \
                        "0.0928102, 0.0981102, 0.102862, 0.113904, 0.123952, 0.169576, 0.278695, 0.560918, 1.29889", \
                        "0.10099, 0.10629, 0.111041, 0.122082, 0.132125, 0.177721, 0.286843, 0.569087, 1.30707", \
                        "0.120198, 0.125501, 0.130248, 0.14127, 0.151292, 0.196815, 0.30594, 0.588273, 1.32632", \
                        "0.155846, 0.161599, 0.166681, 0.178284, 0.18866, 0.234807, 0.344038, 0.626538, 1.36472", \
                        "0.204524, 0.211459, 0.217418, 0.230556, 0.241904, 0.289949, 0.399669, 0.682454, 1.42088", \
                        "0.233557, 0.24185, 0.248898, 0.264056, 0.276706, 0.327269, 0.437546, 0.720257, 1.45903", \
                        "0.248497, 0.257905, 0.265897, 0.283023, 0.297093, 0.350585, 0.461657, 0.744195, 1.4831");
                }
                rise_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0208293, 0.0253951, 0.0298254, 0.0410249, 0.0516927, 0.106417, 0.255894, 0.656431, 1.7076", \
                        "0.0208607, 0.0254296, 0.0297859, 0.0410297, 0.0517061, 0.106417, 0.255894, 0.656432, 1.7076", \
                        "0.0208334, 0.0253938, 0.0298262, 0.0410278, 0.0516976, 0.106425, 0.255895, 0.656431, 1.7076", \
                        "0.0210123, 0.025566, 0.0299524, 0.04114, 0.0518029, 0.106478, 0.255906, 0.656433, 1.7076", \
                        "0.0235285, 0.0281224, 0.0325147, 0.0435621, 0.0540113, 0.107714, 0.256167, 0.656467, 1.70761", \
                        "0.029964, 0.0347019, 0.0390333, 0.0497548, 0.0597556, 0.111207, 0.257419, 0.656886, 1.70768", \
                        "0.0367854, 0.0420611, 0.0466917, 0.0574442, 0.0669966, 0.11565, 0.258616, 0.657314, 1.70801", \
                        "0.0424846, 0.0484624, 0.0535774, 0.0649499, 0.0744373, 0.120662, 0.260114, 0.657546, 1.7083");
                }
                cell_fall ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.209873, 0.217343, 0.223771, 0.237756, 0.249213, 0.289222, 0.356031, 0.490611, 0.814862", \
                        "0.215299, 0.222766, 0.229196, 0.243182, 0.254639, 0.294653, 0.361468, 0.49605, 0.820302", \
                        "0.226562, 0.234025, 0.240453, 0.254434, 0.265887, 0.305898, 0.372714, 0.507297, 0.831549", \
                        "0.249922, 0.257386, 0.263812, 0.277791, 0.289243, 0.329236, 0.396048, 0.530644, 0.854896", \
                        "0.302569, 0.310022, 0.316441, 0.330399, 0.34183, 0.381793, 0.448622, 0.583265, 0.907555", \
                        "0.411144, 0.41925, 0.426209, 0.441254, 0.453485, 0.495493, 0.564004, 0.699481, 1.02395", \
                        "0.514657, 0.523538, 0.531166, 0.54764, 0.56101, 0.606294, 0.678144, 0.816492, 1.14207", \
                        "0.60588, 0.615478, 0.623721, 0.641521, 0.655947, 0.704308, 0.779256, 0.920095, 1.24677");
                }
                fall_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0352189, 0.0399614, 0.0440245, 0.0523597, 0.0583996, 0.081138, 0.135042, 0.282337, 0.694635", \
                        "0.0352111, 0.0399692, 0.0440292, 0.0523547, 0.0583945, 0.0811391, 0.135039, 0.282338, 0.694635", \
                        "0.035214, 0.0399693, 0.0440285, 0.0523585, 0.0583916, 0.081142, 0.13504, 0.282338, 0.694635", \
                        "0.0352122, 0.0399673, 0.0440285, 0.0523577, 0.0584016, 0.0811527, 0.135058, 0.282349, 0.694636", \
                        "0.0352299, 0.0399714, 0.0440441, 0.0524105, 0.0584678, 0.0812544, 0.135104, 0.282368, 0.694646", \
                        "0.0398725, 0.0448435, 0.0490738, 0.0576152, 0.0636302, 0.0856487, 0.137965, 0.283536, 0.694872", \
                        "0.0453506, 0.0507477, 0.0553109, 0.0644715, 0.0707405, 0.0927355, 0.144167, 0.287942, 0.696305", \
                        "0.0506751, 0.0564358, 0.0613106, 0.0710246, 0.0775209, 0.0994553, 0.149939, 0.291739, 0.69807");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.134509, 0.144559, 0.165593, 0.211188, 0.320246, 0.602496, 1.34052", \
                        "0.139182, 0.149232, 0.170266, 0.215862, 0.324919, 0.607169, 1.3452", \
                        "0.149514, 0.159563, 0.180598, 0.226193, 0.335249, 0.617498, 1.35553", \
                        "0.165768, 0.175817, 0.196851, 0.242449, 0.351518, 0.633802, 1.37183", \
                        "0.186001, 0.196049, 0.21708, 0.262677, 0.371755, 0.654135, 1.39237", \
                        "0.204672, 0.214722, 0.235748, 0.281353, 0.390437, 0.672763, 1.41116", \
                        "0.200935, 0.210995, 0.232025, 0.277641, 0.386736, 0.669031, 1.40726");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0208636, 0.0297894, 0.0516866, 0.106465, 0.255903, 0.65643, 1.7076", \
                        "0.0208749, 0.0297779, 0.0516924, 0.106466, 0.255902, 0.65643, 1.7076", \
                        "0.0208716, 0.0297828, 0.051697, 0.106472, 0.2559, 0.656429, 1.7076", \
                        "0.0208815, 0.0297583, 0.0516974, 0.106469, 0.255903, 0.65643, 1.7076", \
                        "0.0208718, 0.0297797, 0.0516817, 0.106468, 0.255905, 0.656435, 1.70761", \
                        "0.0208801, 0.0297966, 0.0516921, 0.10647, 0.255897, 0.656435, 1.70762", \
                        "0.0209233, 0.0298295, 0.0517181, 0.106487, 0.255895, 0.65643, 1.70762");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.20388, 0.217808, 0.24329, 0.283375, 0.3502, 0.48477, 0.809005", \
                        "0.20838, 0.222301, 0.247773, 0.28786, 0.354689, 0.489259, 0.813495", \
                        "0.217869, 0.231777, 0.257239, 0.297317, 0.364145, 0.498715, 0.822953", \
                        "0.233763, 0.247662, 0.273109, 0.313171, 0.379999, 0.514582, 0.838819", \
                        "0.254768, 0.268674, 0.294115, 0.334167, 0.400992, 0.535626, 0.859827", \
                        "0.276101, 0.290017, 0.315474, 0.355539, 0.422398, 0.557058, 0.881573", \
                        "0.283084, 0.297008, 0.322453, 0.362494, 0.429379, 0.56408, 0.888492");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0352228, 0.0440193, 0.0583615, 0.0810922, 0.135025, 0.282333, 0.694635", \
                        "0.0352249, 0.0440102, 0.0583611, 0.0810941, 0.135025, 0.282331, 0.694634", \
                        "0.0352221, 0.0440194, 0.05836, 0.0810899, 0.135024, 0.282333, 0.694634", \
                        "0.03522, 0.0440204, 0.0583589, 0.0810902, 0.135024, 0.282341, 0.694635", \
                        "0.0352961, 0.0440802, 0.0583969, 0.0811184, 0.135043, 0.282355, 0.694647", \
                        "0.0353086, 0.0441231, 0.0584663, 0.0812165, 0.135113, 0.282423, 0.694688", \
                        "0.0353728, 0.0441768, 0.0585545, 0.0813201, 0.135203, 0.282457, 0.694679");
                }
            }
        }
    }
}
