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
            capacitance : 0.004496219;
            rise_capacitance : 0.004497911;
            fall_capacitance : 0.004494528;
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
                    values ("0.0122011, 0.0151294, 0.0234049, 0.0470338, 0.11765, 0.331841, 0.98301", \
                        "0.0180235, 0.0210716, 0.0291963, 0.0529576, 0.123734, 0.338001, 0.989199", \
                        "0.0269068, 0.0320757, 0.0429259, 0.0667073, 0.137634, 0.352031, 1.00329", \
                        "0.0409208, 0.0493929, 0.0669172, 0.0988287, 0.16981, 0.384331, 1.03568", \
                        "0.062947, 0.0766382, 0.105346, 0.157051, 0.244661, 0.458965, 1.11037", \
                        "0.0999357, 0.120906, 0.166386, 0.250722, 0.391626, 0.631833, 1.28278", \
                        "0.167283, 0.198, 0.266704, 0.399962, 0.629608, 1.00127, 1.6814");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.00643798, 0.0099305, 0.0207591, 0.053763, 0.154111, 0.459285, 1.38736", \
                        "0.00823392, 0.010864, 0.0207914, 0.0537672, 0.154111, 0.459286, 1.38736", \
                        "0.0138825, 0.0171692, 0.0245248, 0.0538474, 0.154111, 0.459285, 1.38736", \
                        "0.0232162, 0.0281358, 0.0387759, 0.0623507, 0.154109, 0.459285, 1.38736", \
                        "0.0398061, 0.0480011, 0.0647502, 0.0957998, 0.169061, 0.459285, 1.38736", \
                        "0.0683245, 0.0815906, 0.10968, 0.159131, 0.24454, 0.479761, 1.38736", \
                        "0.121547, 0.140893, 0.185159, 0.268009, 0.402243, 0.633872, 1.40628");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.0128568, 0.0161325, 0.0251133, 0.0501063, 0.124072, 0.348119, 1.02916", \
                        "0.0168301, 0.0203017, 0.0292755, 0.054631, 0.128902, 0.353079, 1.03417", \
                        "0.0222964, 0.0276606, 0.0395418, 0.0653332, 0.139968, 0.364378, 1.04556", \
                        "0.0282815, 0.0366297, 0.0549704, 0.0903206, 0.165755, 0.390431, 1.07177", \
                        "0.0316505, 0.044721, 0.0733953, 0.128347, 0.22626, 0.450826, 1.13225", \
                        "0.0247009, 0.0447966, 0.0891744, 0.174896, 0.327017, 0.591698, 1.27217", \
                        "-0.0101535, 0.0197394, 0.0866309, 0.218307, 0.455253, 0.862298, 1.59714");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518");
                    values ("0.00581659, 0.0091534, 0.0196016, 0.0514837, 0.148554, 0.443818, 1.34177", \
                        "0.00722133, 0.00993408, 0.0196043, 0.0514752, 0.148553, 0.443818, 1.34177", \
                        "0.0120135, 0.0155946, 0.02367, 0.0517197, 0.148553, 0.443819, 1.34177", \
                        "0.0203385, 0.0259532, 0.0379118, 0.0621765, 0.148805, 0.443819, 1.34177", \
                        "0.0350398, 0.0440286, 0.0626423, 0.0974759, 0.169473, 0.443818, 1.34177", \
                        "0.0615904, 0.0754839, 0.104815, 0.158783, 0.254333, 0.476672, 1.34177", \
                        "0.112621, 0.132835, 0.177465, 0.262246, 0.409153, 0.666325, 1.38086");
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
            capacitance : 0.001057639;
            rise_capacitance : 0.001065556;
            fall_capacitance : 0.001049722;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001090167;
            rise_capacitance : 0.00109035;
            fall_capacitance : 0.001089983;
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
                    values ("0.0605255, 0.0689235, 0.0874946, 0.131478, 0.243475, 0.537134, 1.31162", \
                        "0.0643694, 0.0727679, 0.0913287, 0.135309, 0.247337, 0.540993, 1.31547", \
                        "0.0719086, 0.08028, 0.0987779, 0.142724, 0.25482, 0.548539, 1.32304", \
                        "0.0876678, 0.0962692, 0.114961, 0.158888, 0.271074, 0.564943, 1.33952", \
                        "0.111705, 0.120986, 0.140372, 0.184748, 0.297246, 0.59126, 1.36597", \
                        "0.136451, 0.147719, 0.169092, 0.214341, 0.32679, 0.621291, 1.39608", \
                        "0.137628, 0.15307, 0.180326, 0.229354, 0.341925, 0.636077, 1.41139");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0165594, 0.0248231, 0.0463106, 0.104867, 0.262643, 0.680632, 1.78432", \
                        "0.0166128, 0.024801, 0.0463176, 0.104861, 0.262644, 0.680632, 1.78432", \
                        "0.0166169, 0.0248249, 0.0463389, 0.104871, 0.262643, 0.680632, 1.78432", \
                        "0.0176031, 0.0257671, 0.0469322, 0.105014, 0.262649, 0.680632, 1.78432", \
                        "0.0202131, 0.0282261, 0.0488689, 0.106189, 0.263047, 0.680633, 1.78432", \
                        "0.0270673, 0.0347087, 0.0536677, 0.108249, 0.263809, 0.681199, 1.78432", \
                        "0.0395148, 0.0487507, 0.066908, 0.115366, 0.265379, 0.681864, 1.785");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0871043, 0.0938618, 0.106482, 0.130505, 0.182219, 0.310962, 0.648948", \
                        "0.0925737, 0.0993245, 0.111948, 0.135977, 0.187696, 0.316443, 0.654434", \
                        "0.10602, 0.112762, 0.125359, 0.149379, 0.201108, 0.329867, 0.667872", \
                        "0.138406, 0.145119, 0.157649, 0.18166, 0.233435, 0.362242, 0.70029", \
                        "0.209447, 0.216796, 0.230038, 0.254623, 0.306689, 0.435588, 0.773717", \
                        "0.329233, 0.339042, 0.355824, 0.383903, 0.438489, 0.568339, 0.906402", \
                        "0.525325, 0.538667, 0.561421, 0.597194, 0.657449, 0.788624, 1.12719");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0156848, 0.0196775, 0.0288327, 0.051275, 0.111273, 0.277139, 0.721308", \
                        "0.015641, 0.019691, 0.0288398, 0.0512689, 0.11127, 0.277137, 0.721308", \
                        "0.0156299, 0.0197161, 0.0288444, 0.0512768, 0.111269, 0.277138, 0.721308", \
                        "0.0156765, 0.0197395, 0.0289093, 0.0513159, 0.111282, 0.27714, 0.721307", \
                        "0.0186415, 0.0225237, 0.0310852, 0.0525987, 0.111721, 0.277204, 0.721316", \
                        "0.0277201, 0.0322422, 0.0406604, 0.0603438, 0.11644, 0.278895, 0.721506", \
                        "0.0420422, 0.0481543, 0.0582878, 0.0770462, 0.127115, 0.282813, 0.723556");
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
                    values ("0.097961, 0.106349, 0.124869, 0.168837, 0.280921, 0.574627, 1.34913", \
                        "0.103068, 0.111456, 0.129974, 0.173941, 0.286025, 0.579732, 1.35424", \
                        "0.116658, 0.125045, 0.143563, 0.187523, 0.299611, 0.593322, 1.36783", \
                        "0.147961, 0.156346, 0.174845, 0.218782, 0.330891, 0.624633, 1.39914", \
                        "0.203752, 0.212168, 0.230688, 0.274664, 0.386836, 0.680658, 1.45521", \
                        "0.296491, 0.304972, 0.323551, 0.367587, 0.479852, 0.773811, 1.54844", \
                        "0.456027, 0.464754, 0.483548, 0.5278, 0.640271, 0.93432, 1.70905");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0167005, 0.024902, 0.0463875, 0.104887, 0.262645, 0.680632, 1.78432", \
                        "0.016686, 0.0249084, 0.0463865, 0.104889, 0.262644, 0.680632, 1.78432", \
                        "0.0166646, 0.0249141, 0.0463759, 0.104889, 0.262646, 0.680632, 1.78432", \
                        "0.016708, 0.0249348, 0.0464065, 0.104896, 0.262644, 0.680632, 1.78432", \
                        "0.0169817, 0.0251677, 0.0466102, 0.105043, 0.262671, 0.680631, 1.78432", \
                        "0.0175417, 0.0256581, 0.047044, 0.105302, 0.262766, 0.680657, 1.78432", \
                        "0.0189828, 0.0268901, 0.0479443, 0.105963, 0.263022, 0.680657, 1.78433");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.08969, 0.0962466, 0.108637, 0.132327, 0.183694, 0.312219, 0.65022", \
                        "0.0940295, 0.100568, 0.112946, 0.13664, 0.188013, 0.31654, 0.654541", \
                        "0.102118, 0.108633, 0.120985, 0.144669, 0.196044, 0.324574, 0.662576", \
                        "0.113017, 0.119531, 0.131858, 0.155537, 0.206915, 0.335446, 0.673448", \
                        "0.12447, 0.130973, 0.143293, 0.16699, 0.2184, 0.346949, 0.684949", \
                        "0.129413, 0.13591, 0.148216, 0.171934, 0.223395, 0.351952, 0.689964", \
                        "0.105089, 0.111665, 0.124052, 0.147899, 0.199501, 0.328109, 0.666128");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132014, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0144757, 0.0185851, 0.0278985, 0.0505308, 0.110753, 0.276792, 0.721042", \
                        "0.0144641, 0.0186005, 0.0278724, 0.0505355, 0.110752, 0.276791, 0.721042", \
                        "0.0144553, 0.0185684, 0.0279037, 0.0505367, 0.110754, 0.276793, 0.721041", \
                        "0.0145439, 0.0186693, 0.0279283, 0.0505585, 0.110758, 0.276791, 0.721042", \
                        "0.0145588, 0.018675, 0.0280235, 0.050634, 0.110812, 0.276814, 0.721042", \
                        "0.0146435, 0.0187738, 0.0281289, 0.0507255, 0.110857, 0.276816, 0.72105", \
                        "0.0151884, 0.0193145, 0.0285691, 0.0510525, 0.111025, 0.276848, 0.721048");
                }
            }
        }
    }
}
