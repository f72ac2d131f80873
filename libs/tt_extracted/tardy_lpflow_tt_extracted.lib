/* tardy_lpflow_tt_extracted: written by tardy-path (tcl/liberty.tcl) from its own ngspice runs. */
library ("tardy_lpflow_tt_extracted") {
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
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.008333333, 0.01666667", \
                "0, 0.01920883, 0.03841767", \
                "0, 0.04427742, 0.08855483", \
                "0, 0.1020617, 0.2041233", \
                "0, 0.2352592, 0.4705183", \
                "0, 0.5422858, 1.084572", \
                "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        area : 5.0048;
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
            capacitance : 0.005504217;
            rise_capacitance : 0.005505106;
            fall_capacitance : 0.005503328;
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0167998, 0.0196489, 0.0278191, 0.0514479, 0.122102, 0.336312, 0.987489", \
                        "0.0226194, 0.0253734, 0.0335107, 0.0573184, 0.128157, 0.342461, 0.993673", \
                        "0.0343448, 0.0382109, 0.047243, 0.0709713, 0.142004, 0.356468, 1.00775", \
                        "0.0527263, 0.0589832, 0.0736392, 0.103167, 0.174087, 0.38872, 1.04013", \
                        "0.0816745, 0.0919172, 0.115952, 0.163588, 0.248822, 0.463271, 1.11478", \
                        "0.128315, 0.144457, 0.183111, 0.260972, 0.397558, 0.636024, 1.28712", \
                        "0.208605, 0.23283, 0.29214, 0.416074, 0.638831, 1.00652, 1.68563");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.011244, 0.0148549, 0.0256821, 0.0586655, 0.159015, 0.464189, 1.39226", \
                        "0.011754, 0.0148386, 0.0256598, 0.0586685, 0.159011, 0.464188, 1.39226", \
                        "0.01826, 0.0203208, 0.028206, 0.0586701, 0.159015, 0.464189, 1.39226", \
                        "0.0296035, 0.0333196, 0.0425668, 0.0660021, 0.159015, 0.464189, 1.39226", \
                        "0.0505865, 0.0565232, 0.0704005, 0.0993368, 0.172958, 0.464189, 1.39226", \
                        "0.0860554, 0.0960199, 0.11928, 0.164535, 0.247742, 0.483972, 1.39226", \
                        "0.147826, 0.163326, 0.201181, 0.277239, 0.40705, 0.636888, 1.4108");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0184203, 0.0214461, 0.0301125, 0.0549627, 0.128922, 0.352977, 1.03402", \
                        "0.0224512, 0.025468, 0.034256, 0.0594756, 0.133739, 0.357932, 1.03903", \
                        "0.0305386, 0.0346984, 0.0448148, 0.0701252, 0.144772, 0.369216, 1.05041", \
                        "0.0405357, 0.0469707, 0.062621, 0.0954776, 0.170492, 0.395237, 1.07661", \
                        "0.0502938, 0.0603635, 0.084808, 0.135826, 0.231027, 0.455569, 1.13707", \
                        "0.0528491, 0.0684222, 0.106421, 0.186044, 0.333879, 0.596326, 1.27693", \
                        "0.0312526, 0.0546899, 0.112373, 0.235086, 0.465428, 0.868444, 1.6018");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0105126, 0.013909, 0.0243501, 0.0562433, 0.153316, 0.448579, 1.34653", \
                        "0.0107981, 0.0139571, 0.0243711, 0.0562484, 0.153316, 0.448579, 1.34653", \
                        "0.0165707, 0.01941, 0.0271098, 0.0562765, 0.153317, 0.448579, 1.34653", \
                        "0.0274092, 0.0316237, 0.0419091, 0.0655228, 0.153432, 0.448578, 1.34653", \
                        "0.0464553, 0.05309, 0.0687709, 0.10127, 0.173009, 0.44858, 1.34653", \
                        "0.079371, 0.0898479, 0.114601, 0.164607, 0.257735, 0.48052, 1.34653", \
                        "0.138593, 0.154465, 0.192806, 0.271542, 0.414351, 0.669344, 1.38504");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072;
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
            capacitance : 0.001830017;
            rise_capacitance : 0.0018383;
            fall_capacitance : 0.001821733;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001804992;
            rise_capacitance : 0.001805083;
            fall_capacitance : 0.0018049;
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0875991, 0.0956366, 0.114349, 0.158853, 0.271164, 0.564879, 1.33936", \
                        "0.0919951, 0.100032, 0.118741, 0.163248, 0.275594, 0.569313, 1.34378", \
                        "0.100353, 0.108377, 0.127038, 0.171484, 0.283878, 0.577664, 1.35215", \
                        "0.118063, 0.126087, 0.144696, 0.189058, 0.301533, 0.595505, 1.37008", \
                        "0.148173, 0.15668, 0.175972, 0.22094, 0.333693, 0.627852, 1.4026", \
                        "0.186923, 0.196541, 0.217284, 0.26317, 0.376202, 0.671032, 1.44592", \
                        "0.212671, 0.225244, 0.250408, 0.299741, 0.413208, 0.707705, 1.48344");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0272648, 0.0353819, 0.0566766, 0.114517, 0.271529, 0.689313, 1.79299", \
                        "0.0272411, 0.0353844, 0.0566884, 0.11452, 0.271528, 0.689314, 1.79299", \
                        "0.0272506, 0.0353609, 0.0566887, 0.114519, 0.271528, 0.689314, 1.79299", \
                        "0.0277271, 0.0357003, 0.0568758, 0.114568, 0.271529, 0.689314, 1.79299", \
                        "0.0302854, 0.0382665, 0.0590964, 0.116064, 0.271962, 0.689314, 1.79299", \
                        "0.0367177, 0.0442541, 0.0638444, 0.118558, 0.27327, 0.690083, 1.79299", \
                        "0.0510142, 0.0588701, 0.0769007, 0.126284, 0.275274, 0.690996, 1.794");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.124423, 0.130983, 0.144475, 0.170874, 0.225533, 0.355477, 0.69354", \
                        "0.129403, 0.135965, 0.149464, 0.175879, 0.23055, 0.360499, 0.698566", \
                        "0.142161, 0.148706, 0.162186, 0.188597, 0.24328, 0.373238, 0.711315", \
                        "0.173883, 0.180402, 0.193832, 0.220217, 0.274931, 0.404926, 0.743039", \
                        "0.248783, 0.25533, 0.268793, 0.295252, 0.350104, 0.480218, 0.818428", \
                        "0.386715, 0.395106, 0.411597, 0.441584, 0.499395, 0.630732, 0.96891", \
                        "0.611024, 0.622359, 0.644405, 0.682552, 0.747996, 0.882928, 1.22225");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0245638, 0.0286635, 0.0381978, 0.0609788, 0.119781, 0.282646, 0.725604", \
                        "0.0245657, 0.0286681, 0.0381985, 0.0609769, 0.119778, 0.282646, 0.725604", \
                        "0.0245617, 0.0286639, 0.0382045, 0.0609804, 0.11978, 0.282645, 0.725604", \
                        "0.0245536, 0.0286787, 0.0382445, 0.0610202, 0.119789, 0.282646, 0.725604", \
                        "0.0255195, 0.0295004, 0.0388425, 0.0613823, 0.119929, 0.282675, 0.725609", \
                        "0.0359831, 0.0401827, 0.0491708, 0.0699629, 0.125543, 0.284567, 0.725751", \
                        "0.0535151, 0.0588793, 0.0693907, 0.089951, 0.14034, 0.291541, 0.728393");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.165891, 0.173948, 0.19264, 0.237123, 0.349669, 0.64368, 1.41832", \
                        "0.170131, 0.178186, 0.196879, 0.241362, 0.353907, 0.647918, 1.42256", \
                        "0.182783, 0.190839, 0.20953, 0.254012, 0.366555, 0.660569, 1.43521", \
                        "0.214769, 0.222825, 0.241515, 0.285992, 0.398532, 0.692554, 1.4672", \
                        "0.285135, 0.293201, 0.311891, 0.356342, 0.468885, 0.762969, 1.53766", \
                        "0.406304, 0.414468, 0.433286, 0.477853, 0.590505, 0.884707, 1.65949", \
                        "0.60736, 0.615794, 0.634935, 0.679783, 0.792704, 1.08701, 1.86194");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0277084, 0.035783, 0.0570126, 0.114684, 0.27156, 0.689315, 1.79299", \
                        "0.0276893, 0.0357939, 0.0570153, 0.114688, 0.27156, 0.689314, 1.79299", \
                        "0.0276733, 0.0357864, 0.0570186, 0.114688, 0.271559, 0.689314, 1.79299", \
                        "0.027681, 0.035798, 0.057023, 0.114691, 0.27156, 0.689314, 1.79299", \
                        "0.0278692, 0.0359193, 0.057139, 0.114746, 0.271572, 0.689315, 1.79299", \
                        "0.0286915, 0.036716, 0.0577838, 0.115197, 0.271774, 0.689342, 1.79299", \
                        "0.0308178, 0.0385721, 0.0592269, 0.116212, 0.272269, 0.689409, 1.79301");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.137542, 0.143918, 0.157155, 0.183212, 0.237489, 0.367174, 0.705248", \
                        "0.142183, 0.148554, 0.161784, 0.187842, 0.242121, 0.371807, 0.709881", \
                        "0.152223, 0.158585, 0.171798, 0.197847, 0.252126, 0.381814, 0.719889", \
                        "0.169949, 0.176296, 0.189485, 0.215519, 0.269801, 0.399491, 0.737566", \
                        "0.19275, 0.199113, 0.212322, 0.238397, 0.29275, 0.422456, 0.76053", \
                        "0.216001, 0.222364, 0.235566, 0.261662, 0.316055, 0.4458, 0.783895", \
                        "0.221448, 0.22786, 0.241146, 0.267366, 0.321918, 0.451745, 0.789845");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0231847, 0.02735, 0.0370253, 0.060002, 0.119021, 0.28216, 0.725273", \
                        "0.0231906, 0.0273596, 0.0370229, 0.0600022, 0.119021, 0.282161, 0.725273", \
                        "0.023176, 0.0273439, 0.037018, 0.0599912, 0.119018, 0.28216, 0.725273", \
                        "0.0231827, 0.0273525, 0.0370339, 0.0600031, 0.119021, 0.28216, 0.725273", \
                        "0.0233272, 0.0275164, 0.0371952, 0.0601631, 0.119125, 0.282179, 0.725274", \
                        "0.0234456, 0.027651, 0.0373347, 0.0602576, 0.119187, 0.282222, 0.725291", \
                        "0.0240146, 0.0281804, 0.0378175, 0.0606555, 0.119416, 0.282281, 0.725284");
                }
            }
        }
    }
}
