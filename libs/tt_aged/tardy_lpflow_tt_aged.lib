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
            capacitance : 0.005490289;
            rise_capacitance : 0.005491028;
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0168685, 0.0197115, 0.027849, 0.051437, 0.122068, 0.336267, 0.98744", \
                        "0.0227001, 0.0254543, 0.0335791, 0.057343, 0.12814, 0.342422, 0.993627", \
                        "0.0344402, 0.0383051, 0.0473217, 0.0710328, 0.142016, 0.356443, 1.00771", \
                        "0.0527107, 0.0590032, 0.0736981, 0.103228, 0.174132, 0.388719, 1.0401", \
                        "0.080815, 0.0912897, 0.11565, 0.163529, 0.248845, 0.463288, 1.11476", \
                        "0.123398, 0.140436, 0.180613, 0.259934, 0.397284, 0.635976, 1.2871", \
                        "0.190083, 0.216421, 0.28005, 0.409711, 0.636533, 1.00591, 1.68545");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0112529, 0.0148536, 0.0256817, 0.0586657, 0.159015, 0.464189, 1.39226", \
                        "0.0117083, 0.0148242, 0.0256632, 0.0586689, 0.159011, 0.464188, 1.39226", \
                        "0.0181727, 0.0202287, 0.0281549, 0.0586697, 0.159015, 0.464189, 1.39226", \
                        "0.0295818, 0.0332728, 0.0424995, 0.0659528, 0.159015, 0.464189, 1.39226", \
                        "0.0513017, 0.0570853, 0.0706902, 0.0993854, 0.172942, 0.464189, 1.39226", \
                        "0.0889683, 0.0988526, 0.12156, 0.165657, 0.248025, 0.483992, 1.39226", \
                        "0.153766, 0.169983, 0.208526, 0.28319, 0.409649, 0.637514, 1.41084");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0193259, 0.0225319, 0.0316612, 0.0578337, 0.135709, 0.371623, 1.08871", \
                        "0.0235614, 0.0267498, 0.0360274, 0.062596, 0.140795, 0.376855, 1.094", \
                        "0.0328515, 0.0370221, 0.0471194, 0.0738199, 0.152441, 0.38877, 1.10602", \
                        "0.0456992, 0.0521752, 0.0679085, 0.100835, 0.17956, 0.416238, 1.13369", \
                        "0.0616833, 0.0719318, 0.0966653, 0.147963, 0.243366, 0.479874, 1.19751", \
                        "0.0769593, 0.0931914, 0.132365, 0.213249, 0.361855, 0.628131, 1.34507", \
                        "0.0807178, 0.105853, 0.167003, 0.294407, 0.528371, 0.93306, 1.68745");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0109549, 0.0146012, 0.0255577, 0.0590965, 0.161163, 0.471595, 1.41568", \
                        "0.0111419, 0.0145811, 0.0255798, 0.0590966, 0.161164, 0.471596, 1.41568", \
                        "0.0165213, 0.0192003, 0.0276563, 0.0590979, 0.161165, 0.471597, 1.41568", \
                        "0.0273908, 0.0316278, 0.0418771, 0.0666219, 0.161164, 0.471597, 1.41568", \
                        "0.0468606, 0.0534271, 0.0689687, 0.101328, 0.177002, 0.471596, 1.41568", \
                        "0.0810575, 0.0915545, 0.116073, 0.165425, 0.257991, 0.495936, 1.41568", \
                        "0.142162, 0.15865, 0.197646, 0.275708, 0.416379, 0.669929, 1.44125");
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
            capacitance : 0.001828067;
            rise_capacitance : 0.001836278;
            fall_capacitance : 0.001819856;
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
                    values ("0.0880982, 0.096152, 0.114875, 0.159348, 0.271586, 0.565246, 1.33971", \
                        "0.0925884, 0.100641, 0.119361, 0.163839, 0.276111, 0.569775, 1.34422", \
                        "0.101163, 0.109201, 0.127873, 0.172295, 0.28462, 0.578351, 1.35281", \
                        "0.1194, 0.127432, 0.146048, 0.190396, 0.302813, 0.596726, 1.37127", \
                        "0.15095, 0.159471, 0.178775, 0.223735, 0.336429, 0.63053, 1.40524", \
                        "0.193065, 0.202708, 0.223482, 0.26939, 0.382409, 0.67717, 1.45201", \
                        "0.22614, 0.238791, 0.264049, 0.313462, 0.42696, 0.721433, 1.4971");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0272388, 0.035359, 0.0566895, 0.114532, 0.271541, 0.689322, 1.793", \
                        "0.0272429, 0.0353693, 0.056686, 0.114537, 0.271541, 0.689321, 1.793", \
                        "0.02721, 0.0353679, 0.0567034, 0.114544, 0.271539, 0.689322, 1.793", \
                        "0.0276339, 0.0356766, 0.0568658, 0.114589, 0.271541, 0.689321, 1.793", \
                        "0.0302149, 0.0382096, 0.0590737, 0.116041, 0.27195, 0.689323, 1.793", \
                        "0.0366225, 0.0441657, 0.0637896, 0.118549, 0.273274, 0.690069, 1.793", \
                        "0.0511472, 0.0589141, 0.0769012, 0.126288, 0.27528, 0.690997, 1.79398");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.127637, 0.134254, 0.147982, 0.175095, 0.231815, 0.367735, 0.721955", \
                        "0.132642, 0.139261, 0.152997, 0.180128, 0.236859, 0.372784, 0.727008", \
                        "0.145421, 0.152024, 0.165739, 0.192866, 0.24961, 0.385544, 0.739779", \
                        "0.177134, 0.183711, 0.197376, 0.224475, 0.281251, 0.417225, 0.771497", \
                        "0.252136, 0.25872, 0.272388, 0.299542, 0.356453, 0.49255, 0.846926", \
                        "0.391735, 0.400027, 0.416427, 0.446765, 0.506412, 0.643609, 0.997976", \
                        "0.618186, 0.629389, 0.651141, 0.689052, 0.755604, 0.896041, 1.25166");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0245788, 0.0288351, 0.0388179, 0.0627296, 0.124552, 0.295599, 0.759576", \
                        "0.0245762, 0.0288391, 0.0388207, 0.0627276, 0.12455, 0.295599, 0.759576", \
                        "0.0245843, 0.0288342, 0.0388262, 0.0627285, 0.124548, 0.295599, 0.759576", \
                        "0.0245829, 0.0288466, 0.0388717, 0.0627664, 0.124556, 0.295599, 0.759576", \
                        "0.025283, 0.0294556, 0.0393501, 0.0630616, 0.124669, 0.295623, 0.759581", \
                        "0.0351775, 0.0394171, 0.0487745, 0.0709048, 0.12984, 0.297312, 0.759706", \
                        "0.0524266, 0.0575927, 0.0680768, 0.0895007, 0.143417, 0.303809, 0.762288");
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
                    values ("0.166474, 0.174545, 0.193248, 0.237718, 0.350205, 0.644157, 1.41877", \
                        "0.170714, 0.178785, 0.197489, 0.241957, 0.354443, 0.648395, 1.423", \
                        "0.183365, 0.191436, 0.21014, 0.254607, 0.36709, 0.661045, 1.43566", \
                        "0.215349, 0.22342, 0.242123, 0.286584, 0.399064, 0.693028, 1.46764", \
                        "0.28576, 0.29384, 0.312543, 0.356983, 0.469471, 0.763496, 1.53815", \
                        "0.407059, 0.41524, 0.434074, 0.478634, 0.591241, 0.885384, 1.66013", \
                        "0.608381, 0.616838, 0.636005, 0.680857, 0.793743, 1.08799, 1.86287");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0276583, 0.0357533, 0.0570252, 0.114703, 0.27157, 0.689323, 1.793", \
                        "0.0276785, 0.0357699, 0.0570203, 0.114703, 0.271571, 0.689323, 1.793", \
                        "0.0276704, 0.0357807, 0.0570209, 0.114706, 0.271571, 0.689322, 1.793", \
                        "0.0276834, 0.0357835, 0.0570209, 0.114708, 0.271572, 0.689322, 1.793", \
                        "0.0278009, 0.0359224, 0.0571433, 0.114767, 0.271581, 0.689323, 1.793", \
                        "0.0286707, 0.0366871, 0.0577927, 0.115208, 0.271784, 0.689351, 1.793", \
                        "0.0307643, 0.0385395, 0.0592158, 0.116207, 0.272269, 0.689418, 1.79302");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.140513, 0.147, 0.160519, 0.187333, 0.243691, 0.379357, 0.733589", \
                        "0.145153, 0.151634, 0.165151, 0.191965, 0.248323, 0.383991, 0.738223", \
                        "0.155209, 0.161674, 0.175173, 0.201975, 0.258335, 0.394005, 0.748237", \
                        "0.17294, 0.179394, 0.192868, 0.219656, 0.276018, 0.411691, 0.765924", \
                        "0.195781, 0.202244, 0.215737, 0.242564, 0.298994, 0.43468, 0.788913", \
                        "0.219067, 0.225528, 0.239014, 0.265858, 0.322328, 0.458054, 0.812308", \
                        "0.224654, 0.231162, 0.244707, 0.271665, 0.328289, 0.464093, 0.818353");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0234043, 0.0277366, 0.0378083, 0.0618338, 0.123828, 0.295119, 0.759234", \
                        "0.0234003, 0.0277299, 0.0378096, 0.0618267, 0.12383, 0.295119, 0.759234", \
                        "0.0234239, 0.0277295, 0.037789, 0.0618445, 0.123835, 0.295119, 0.759234", \
                        "0.0234257, 0.0277399, 0.0378056, 0.0618527, 0.123836, 0.29512, 0.759234", \
                        "0.0235708, 0.0278824, 0.0379502, 0.0620035, 0.123932, 0.295137, 0.759234", \
                        "0.0236646, 0.0279798, 0.0380857, 0.0620963, 0.123992, 0.295179, 0.759252", \
                        "0.0241496, 0.0284968, 0.0385415, 0.0624625, 0.124207, 0.295226, 0.759244");
                }
            }
        }
    }
}
