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
            capacitance : 0.005489419;
            rise_capacitance : 0.005490156;
            fall_capacitance : 0.005488683;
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
                    values ("0.0168728, 0.0197154, 0.0278508, 0.0514362, 0.122065, 0.336264, 0.987437", \
                        "0.0227053, 0.0254595, 0.0335833, 0.0573444, 0.128139, 0.34242, 0.993624", \
                        "0.0344468, 0.0383115, 0.047327, 0.0710366, 0.142017, 0.356441, 1.00771", \
                        "0.0527124, 0.0590066, 0.073703, 0.103233, 0.174135, 0.388719, 1.0401", \
                        "0.0807735, 0.0912601, 0.115637, 0.163528, 0.248847, 0.463289, 1.11476", \
                        "0.123131, 0.140221, 0.180484, 0.259883, 0.397272, 0.635975, 1.2871", \
                        "0.189006, 0.215481, 0.279382, 0.409376, 0.636416, 1.00588, 1.68544");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0112534, 0.0148535, 0.0256817, 0.0586657, 0.159015, 0.464189, 1.39226", \
                        "0.0117053, 0.0148233, 0.0256634, 0.0586689, 0.159011, 0.464188, 1.39226", \
                        "0.0181667, 0.0202225, 0.0281516, 0.0586696, 0.159015, 0.464189, 1.39226", \
                        "0.0295777, 0.0332679, 0.0424942, 0.0659493, 0.159015, 0.464189, 1.39226", \
                        "0.0513382, 0.0571131, 0.0707019, 0.0993857, 0.172941, 0.464189, 1.39226", \
                        "0.0891487, 0.0990185, 0.121687, 0.165714, 0.248037, 0.483993, 1.39226", \
                        "0.154183, 0.170436, 0.208992, 0.28353, 0.409783, 0.637544, 1.41084");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0193875, 0.0226036, 0.0317652, 0.0580263, 0.136165, 0.372877, 1.09239", \
                        "0.0236339, 0.0268348, 0.0361441, 0.0628045, 0.141268, 0.378126, 1.0977", \
                        "0.0329966, 0.0371691, 0.0472699, 0.0740648, 0.152953, 0.390082, 1.10976", \
                        "0.0460349, 0.0525107, 0.0682471, 0.101177, 0.18016, 0.417641, 1.13752", \
                        "0.0624136, 0.072673, 0.0974271, 0.148737, 0.244168, 0.481488, 1.20156", \
                        "0.0785321, 0.0948037, 0.134041, 0.214994, 0.363641, 0.630222, 1.34961", \
                        "0.0839639, 0.109207, 0.170569, 0.298245, 0.532405, 0.93718, 1.6931");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0109799, 0.0146457, 0.0256474, 0.0592959, 0.161695, 0.473151, 1.42035", \
                        "0.0111611, 0.0146335, 0.025657, 0.0592941, 0.161695, 0.473152, 1.42035", \
                        "0.0165043, 0.0191998, 0.0276931, 0.0592976, 0.161691, 0.473152, 1.42035", \
                        "0.0273994, 0.0316132, 0.0418682, 0.0666999, 0.161695, 0.473152, 1.42035", \
                        "0.0468812, 0.0534506, 0.0689784, 0.101326, 0.177292, 0.473152, 1.42035", \
                        "0.0811583, 0.0916529, 0.116157, 0.165465, 0.258004, 0.497031, 1.42035", \
                        "0.142415, 0.158934, 0.197953, 0.275943, 0.416484, 0.669957, 1.44517");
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
            capacitance : 0.001827944;
            rise_capacitance : 0.00183615;
            fall_capacitance : 0.001819739;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001804989;
            rise_capacitance : 0.001805083;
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0881304, 0.0961851, 0.114909, 0.15938, 0.271612, 0.56527, 1.33973", \
                        "0.0926265, 0.10068, 0.119401, 0.163876, 0.276144, 0.569805, 1.34425", \
                        "0.101215, 0.109254, 0.127927, 0.172347, 0.284668, 0.578394, 1.35285", \
                        "0.119485, 0.127518, 0.146135, 0.190481, 0.302895, 0.596804, 1.37134", \
                        "0.151128, 0.159649, 0.178953, 0.223914, 0.336603, 0.6307, 1.4054", \
                        "0.193456, 0.203101, 0.223877, 0.269786, 0.382804, 0.67756, 1.4524", \
                        "0.227, 0.239656, 0.264922, 0.314338, 0.427838, 0.722309, 1.49797");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0272364, 0.0353578, 0.0566905, 0.114533, 0.271541, 0.689322, 1.793", \
                        "0.0272418, 0.0353676, 0.0566878, 0.114538, 0.271542, 0.689322, 1.793", \
                        "0.0272119, 0.0353678, 0.0567036, 0.114546, 0.27154, 0.689323, 1.793", \
                        "0.0276342, 0.0356719, 0.0568635, 0.11459, 0.271541, 0.689322, 1.793", \
                        "0.0302181, 0.0382002, 0.0590724, 0.116039, 0.271949, 0.689324, 1.793", \
                        "0.03662, 0.0441406, 0.063778, 0.118545, 0.273273, 0.690069, 1.793", \
                        "0.0511562, 0.0589128, 0.0769023, 0.126288, 0.275281, 0.690996, 1.79398");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.12784, 0.134463, 0.148208, 0.175371, 0.232229, 0.36855, 0.723851", \
                        "0.132848, 0.139473, 0.153225, 0.180405, 0.237275, 0.3736, 0.728905", \
                        "0.145627, 0.152236, 0.165968, 0.193145, 0.250027, 0.386362, 0.741678", \
                        "0.177339, 0.183922, 0.197604, 0.224752, 0.281668, 0.418043, 0.773395", \
                        "0.252349, 0.258934, 0.272618, 0.299821, 0.356871, 0.493369, 0.848827", \
                        "0.392051, 0.400338, 0.416735, 0.447098, 0.506872, 0.644463, 0.999913", \
                        "0.61864, 0.62983, 0.651564, 0.689466, 0.756102, 0.896911, 1.25363");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0245756, 0.0288538, 0.0388665, 0.0628521, 0.124876, 0.296469, 0.761856", \
                        "0.0245716, 0.0288549, 0.0388675, 0.0628482, 0.124875, 0.296469, 0.761856", \
                        "0.0245829, 0.0288567, 0.0388727, 0.0628531, 0.124873, 0.296467, 0.761856", \
                        "0.0245825, 0.0288699, 0.0389156, 0.0628909, 0.124883, 0.296468, 0.761856", \
                        "0.0252748, 0.0294695, 0.0393907, 0.063181, 0.124994, 0.296492, 0.761862", \
                        "0.0351224, 0.0393689, 0.0487555, 0.0709779, 0.130137, 0.29817, 0.761986", \
                        "0.0523569, 0.0575131, 0.0679943, 0.0894884, 0.143637, 0.304639, 0.764564");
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
                    values ("0.166511, 0.174584, 0.193287, 0.237757, 0.35024, 0.644188, 1.41879", \
                        "0.170752, 0.178824, 0.197528, 0.241995, 0.354477, 0.648426, 1.42303", \
                        "0.183402, 0.191474, 0.210179, 0.254644, 0.367125, 0.661075, 1.43568", \
                        "0.215386, 0.223458, 0.242161, 0.286621, 0.399098, 0.693058, 1.46767", \
                        "0.2858, 0.293881, 0.312585, 0.357024, 0.469508, 0.763529, 1.53818", \
                        "0.407107, 0.41529, 0.434124, 0.478684, 0.591288, 0.885427, 1.66017", \
                        "0.608447, 0.616905, 0.636074, 0.680926, 0.793809, 1.08806, 1.86293");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.027654, 0.0357548, 0.0570256, 0.114705, 0.27157, 0.689324, 1.793", \
                        "0.0276767, 0.0357676, 0.0570217, 0.114704, 0.271572, 0.689323, 1.793", \
                        "0.0276702, 0.0357795, 0.0570207, 0.114707, 0.271572, 0.689323, 1.793", \
                        "0.0276824, 0.0357818, 0.0570223, 0.114709, 0.271573, 0.689323, 1.793", \
                        "0.0277972, 0.0359228, 0.0571438, 0.114768, 0.271582, 0.689323, 1.793", \
                        "0.0286688, 0.0366839, 0.0577936, 0.115209, 0.271785, 0.689351, 1.793", \
                        "0.0307633, 0.0385347, 0.0592153, 0.116208, 0.272268, 0.689418, 1.79302");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.140706, 0.147201, 0.160738, 0.187603, 0.2441, 0.380168, 0.73548", \
                        "0.145345, 0.151835, 0.165369, 0.192235, 0.248733, 0.384802, 0.740115", \
                        "0.155401, 0.161872, 0.175392, 0.202245, 0.258744, 0.394815, 0.750129", \
                        "0.173134, 0.179593, 0.193089, 0.219927, 0.276429, 0.412503, 0.767817", \
                        "0.195974, 0.202445, 0.215958, 0.242836, 0.299406, 0.435494, 0.790807", \
                        "0.219263, 0.225732, 0.239237, 0.266132, 0.322742, 0.458868, 0.814204", \
                        "0.224858, 0.231373, 0.244939, 0.271946, 0.328709, 0.464914, 0.820255");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0234326, 0.0277651, 0.0378579, 0.061965, 0.124158, 0.295988, 0.761513", \
                        "0.0234185, 0.0277628, 0.0378626, 0.0619605, 0.124156, 0.295989, 0.761513", \
                        "0.0234362, 0.0277472, 0.0378422, 0.0619679, 0.12416, 0.29599, 0.761514", \
                        "0.0234461, 0.0277583, 0.0378527, 0.0619772, 0.124162, 0.29599, 0.761513", \
                        "0.0235807, 0.0278982, 0.0380107, 0.0621293, 0.124259, 0.296006, 0.761513", \
                        "0.0236697, 0.0280046, 0.0381467, 0.0622143, 0.124311, 0.29605, 0.761532", \
                        "0.0241577, 0.0285148, 0.0385895, 0.0625835, 0.124528, 0.296097, 0.761525");
                }
            }
        }
    }
}
