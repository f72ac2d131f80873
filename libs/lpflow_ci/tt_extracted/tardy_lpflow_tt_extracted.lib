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
            capacitance : 0.001830097;
            rise_capacitance : 0.001838211;
            fall_capacitance : 0.001821983;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001804967;
            rise_capacitance : 0.001805033;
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
                cell_rise ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0875991, 0.0917299, 0.0956366, 0.10528, 0.114349, 0.158853, 0.271164, 0.564879, 1.33936", \
                        "0.0919951, 0.0961253, 0.100032, 0.109675, 0.118741, 0.163248, 0.275592, 0.569313, 1.34378", \
                        "0.100353, 0.104478, 0.108377, 0.117997, 0.127038, 0.171484, 0.283878, 0.577664, 1.35215", \
                        "0.118062, 0.122191, 0.126087, 0.135683, 0.144696, 0.189058, 0.301539, 0.595509, 1.37008", \
                        "0.148173, 0.152568, 0.15668, 0.16669, 0.175972, 0.22094, 0.333704, 0.627906, 1.40264", \
                        "0.171283, 0.17597, 0.180313, 0.190745, 0.20029, 0.245658, 0.358763, 0.653238, 1.42811", \
                        "0.186923, 0.191939, 0.196541, 0.207444, 0.217284, 0.26317, 0.376213, 0.671085, 1.44604", \
                        "0.206523, 0.212378, 0.21766, 0.22984, 0.240486, 0.287884, 0.401021, 0.695839, 1.47133", \
                        "0.212672, 0.219295, 0.225244, 0.238806, 0.250408, 0.299741, 0.413217, 0.707748, 1.48363");
                }
                rise_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0272648, 0.0313459, 0.0353819, 0.046005, 0.0566766, 0.114517, 0.271529, 0.689313, 1.79299", \
                        "0.0272411, 0.0313418, 0.0353844, 0.0459949, 0.0566884, 0.11452, 0.271528, 0.689314, 1.79299", \
                        "0.0272506, 0.0313236, 0.0353609, 0.0460045, 0.0566886, 0.114519, 0.271528, 0.689314, 1.79299", \
                        "0.0277208, 0.0317134, 0.0357059, 0.0462547, 0.0568758, 0.114568, 0.271531, 0.689315, 1.79299", \
                        "0.0302854, 0.0342919, 0.0382665, 0.0486482, 0.0590964, 0.116064, 0.27197, 0.689336, 1.79299", \
                        "0.033389, 0.0372929, 0.0411446, 0.0512241, 0.0613689, 0.117256, 0.272799, 0.689642, 1.79301", \
                        "0.0367177, 0.040529, 0.0442541, 0.0539883, 0.0638444, 0.118558, 0.273274, 0.690112, 1.79303", \
                        "0.0442609, 0.0480758, 0.0517293, 0.0609583, 0.0701529, 0.122084, 0.274102, 0.690781, 1.79358", \
                        "0.0510215, 0.0550994, 0.0588699, 0.0680567, 0.0769007, 0.126284, 0.275287, 0.691024, 1.79408");
                }
                cell_fall ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.124423, 0.127863, 0.130983, 0.138201, 0.144475, 0.170874, 0.225535, 0.355516, 0.693786", \
                        "0.129403, 0.132843, 0.135965, 0.143186, 0.149464, 0.175879, 0.230551, 0.360534, 0.698803", \
                        "0.142161, 0.145595, 0.148706, 0.155916, 0.162186, 0.188597, 0.243281, 0.373268, 0.711536", \
                        "0.173883, 0.177305, 0.180402, 0.187584, 0.193832, 0.220217, 0.274931, 0.404936, 0.743213", \
                        "0.248783, 0.252225, 0.25533, 0.262533, 0.268793, 0.295252, 0.350104, 0.480225, 0.818535", \
                        "0.32358, 0.327545, 0.331098, 0.339177, 0.34606, 0.374167, 0.430215, 0.560581, 0.898927", \
                        "0.386715, 0.391144, 0.395106, 0.404055, 0.411597, 0.441584, 0.499395, 0.63075, 0.969041", \
                        "0.508282, 0.513591, 0.518329, 0.528988, 0.537892, 0.572175, 0.633771, 0.766954, 1.1059", \
                        "0.611024, 0.617014, 0.622359, 0.634381, 0.644405, 0.682552, 0.747997, 0.882945, 1.22233");
                }
                fall_transition ("delay_template_9x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0245638, 0.0266752, 0.0286635, 0.0335696, 0.0381978, 0.0609788, 0.119781, 0.282644, 0.725603", \
                        "0.0245657, 0.0266804, 0.0286681, 0.0335739, 0.0381985, 0.0609769, 0.119777, 0.282644, 0.725603", \
                        "0.0245617, 0.0266774, 0.0286639, 0.0335691, 0.0382045, 0.0609804, 0.11978, 0.282643, 0.725603", \
                        "0.0245536, 0.0266823, 0.0286787, 0.0335957, 0.0382445, 0.0610202, 0.119789, 0.282647, 0.725606", \
                        "0.0255195, 0.0275649, 0.0295004, 0.0342765, 0.0388425, 0.0613823, 0.119929, 0.282694, 0.725626", \
                        "0.0310393, 0.0331082, 0.0350225, 0.0396413, 0.0439398, 0.065361, 0.121995, 0.283132, 0.725702", \
                        "0.0359831, 0.0382015, 0.0401827, 0.0448964, 0.0491708, 0.0699629, 0.125545, 0.284591, 0.725797", \
                        "0.045612, 0.0481544, 0.050427, 0.0555977, 0.0600953, 0.0803257, 0.132888, 0.28845, 0.727077", \
                        "0.0535151, 0.0563616, 0.0588793, 0.0645646, 0.0693907, 0.089951, 0.140344, 0.291573, 0.728455");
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
                    values ("0.165892, 0.170035, 0.173948, 0.183587, 0.19264, 0.237123, 0.349669, 0.64368, 1.41832", \
                        "0.170131, 0.174274, 0.178186, 0.187827, 0.196879, 0.241362, 0.353907, 0.647918, 1.42256", \
                        "0.182783, 0.186926, 0.190839, 0.200479, 0.20953, 0.254012, 0.366555, 0.660569, 1.43521", \
                        "0.214769, 0.218912, 0.222825, 0.232465, 0.241515, 0.285992, 0.398549, 0.692568, 1.46722", \
                        "0.285135, 0.289285, 0.293201, 0.302843, 0.311891, 0.356342, 0.46892, 0.763191, 1.53788", \
                        "0.406304, 0.410509, 0.414468, 0.424188, 0.433286, 0.477853, 0.59053, 0.88487, 1.65996", \
                        "0.514713, 0.51899, 0.523003, 0.532819, 0.541976, 0.586687, 0.69948, 0.993869, 1.76916", \
                        "0.60736, 0.611718, 0.615794, 0.625717, 0.634935, 0.679783, 0.792722, 1.08712, 1.86251");
                }
                rise_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0277084, 0.0317638, 0.035783, 0.0463776, 0.0570126, 0.114684, 0.27156, 0.689315, 1.79299", \
                        "0.0276893, 0.0317685, 0.0357939, 0.0463679, 0.0570153, 0.114688, 0.27156, 0.689314, 1.79299", \
                        "0.0276732, 0.031754, 0.0357864, 0.04636, 0.0570186, 0.114688, 0.271559, 0.689314, 1.79299", \
                        "0.027681, 0.0317696, 0.035798, 0.0463694, 0.057023, 0.114691, 0.271563, 0.689316, 1.79299", \
                        "0.0278692, 0.0319083, 0.0359193, 0.0465106, 0.057139, 0.114746, 0.271579, 0.689327, 1.793", \
                        "0.0286915, 0.0327223, 0.036716, 0.0472191, 0.0577838, 0.115197, 0.271778, 0.689374, 1.79303", \
                        "0.0297423, 0.0336923, 0.0376158, 0.0480227, 0.0585083, 0.115717, 0.272, 0.689406, 1.79308", \
                        "0.0308178, 0.0347021, 0.0385721, 0.0488301, 0.0592269, 0.116212, 0.272274, 0.689434, 1.7931");
                }
                cell_fall ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.137542, 0.140878, 0.143918, 0.150988, 0.157155, 0.183212, 0.237489, 0.367174, 0.705248", \
                        "0.142183, 0.145513, 0.148554, 0.155619, 0.161784, 0.187842, 0.242121, 0.371807, 0.709881", \
                        "0.152223, 0.155555, 0.158585, 0.165642, 0.171798, 0.197847, 0.252126, 0.381814, 0.719889", \
                        "0.169948, 0.173273, 0.176296, 0.183338, 0.189485, 0.215519, 0.269801, 0.399512, 0.737586", \
                        "0.19275, 0.196082, 0.199113, 0.206166, 0.212322, 0.238397, 0.29275, 0.422514, 0.76068", \
                        "0.216001, 0.219331, 0.222364, 0.229411, 0.235566, 0.261662, 0.316055, 0.445854, 0.784226", \
                        "0.223684, 0.227027, 0.230061, 0.237125, 0.24329, 0.269434, 0.323901, 0.453737, 0.79209", \
                        "0.221449, 0.22481, 0.22786, 0.234958, 0.241146, 0.267366, 0.321918, 0.451791, 0.790131");
                }
                fall_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091007, 0.00132014, 0.00240284, 0.00348554, 0.00920279, 0.0242979, 0.0641533, 0.169383");
                    values ("0.0231847, 0.0253243, 0.02735, 0.032346, 0.0370253, 0.060002, 0.119021, 0.28216, 0.725273", \
                        "0.0231906, 0.0253351, 0.0273596, 0.0323391, 0.0370229, 0.0600022, 0.119021, 0.282161, 0.725273", \
                        "0.023176, 0.0253201, 0.0273439, 0.0323456, 0.037018, 0.0599912, 0.119018, 0.28216, 0.725273", \
                        "0.0231817, 0.0253258, 0.0273525, 0.0323597, 0.0370339, 0.0600031, 0.119021, 0.282163, 0.725276", \
                        "0.0233272, 0.0254884, 0.0275164, 0.0325158, 0.0371952, 0.0601631, 0.119125, 0.282203, 0.7253", \
                        "0.0234456, 0.0256193, 0.027651, 0.0326335, 0.0373347, 0.0602576, 0.119187, 0.28224, 0.725355", \
                        "0.0236529, 0.0258174, 0.0278492, 0.0328604, 0.0375308, 0.0604275, 0.119288, 0.282265, 0.725346", \
                        "0.0240066, 0.0261492, 0.028177, 0.0331667, 0.0378175, 0.0606555, 0.119416, 0.282294, 0.725342");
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
            capacitance : 0.005503994;
            rise_capacitance : 0.005504661;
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
                cell_rise ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0167998, 0.0182481, 0.0196489, 0.0237987, 0.0278191, 0.0338098, 0.0397241, 0.0514479, 0.0868321, 0.122102, 0.22923, 0.336312, 0.987489", \
                        "0.0226194, 0.0239918, 0.0253734, 0.0294779, 0.0335107, 0.0395484, 0.0455127, 0.0573184, 0.0928299, 0.128157, 0.235355, 0.342461, 0.993673", \
                        "0.0343448, 0.0363574, 0.0382109, 0.0431676, 0.047243, 0.0532058, 0.0591492, 0.0709713, 0.106596, 0.142004, 0.249314, 0.356468, 1.00775", \
                        "0.0527263, 0.055984, 0.0589832, 0.0669125, 0.0736392, 0.0824328, 0.0900746, 0.103167, 0.138662, 0.174085, 0.281488, 0.388706, 1.04011", \
                        "0.0685443, 0.0729391, 0.0769771, 0.0876603, 0.0967062, 0.108469, 0.11863, 0.135933, 0.176026, 0.211351, 0.318693, 0.425924, 1.0774", \
                        "0.0816745, 0.0870073, 0.0919172, 0.104926, 0.115952, 0.130275, 0.142627, 0.163588, 0.211689, 0.24882, 0.356042, 0.463224, 1.11472", \
                        "0.106862, 0.113908, 0.120416, 0.137775, 0.152565, 0.171839, 0.188472, 0.216648, 0.280766, 0.329277, 0.442447, 0.549496, 1.20082", \
                        "0.128315, 0.136694, 0.144457, 0.165272, 0.183111, 0.206462, 0.226674, 0.26097, 0.338914, 0.397553, 0.528818, 0.636014, 1.287", \
                        "0.150499, 0.160144, 0.169103, 0.193231, 0.214017, 0.241355, 0.265113, 0.305547, 0.397614, 0.466735, 0.620313, 0.735945, 1.38649", \
                        "0.170958, 0.181681, 0.191663, 0.218628, 0.241949, 0.272743, 0.299596, 0.345455, 0.45022, 0.528882, 0.702978, 0.832975, 1.4861", \
                        "0.190221, 0.201898, 0.21278, 0.242249, 0.267811, 0.301671, 0.331289, 0.382024, 0.498377, 0.585856, 0.779078, 0.922678, 1.5858", \
                        "0.19951, 0.211623, 0.222921, 0.253543, 0.280144, 0.315421, 0.346319, 0.399325, 0.521122, 0.612786, 0.815133, 0.96525, 1.63567", \
                        "0.208604, 0.221136, 0.23283, 0.264552, 0.292139, 0.32877, 0.36089, 0.416072, 0.543113, 0.638819, 0.850039, 1.00651, 1.68558");
                }
                rise_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.011244, 0.0130653, 0.0148549, 0.0202476, 0.0256821, 0.0339089, 0.042171, 0.0586655, 0.108841, 0.159015, 0.311601, 0.464189, 1.39226", \
                        "0.011754, 0.0132767, 0.0148386, 0.0202648, 0.0256598, 0.0339266, 0.0421703, 0.0586685, 0.108838, 0.159011, 0.311602, 0.464188, 1.39226", \
                        "0.01826, 0.0192664, 0.0203208, 0.0239389, 0.028206, 0.0352331, 0.0427104, 0.0586701, 0.108842, 0.159015, 0.3116, 0.464189, 1.39226", \
                        "0.0296035, 0.0315178, 0.0333196, 0.0382149, 0.0425668, 0.0482653, 0.0536544, 0.0660021, 0.110184, 0.159011, 0.311605, 0.464193, 1.39226", \
                        "0.0408332, 0.0433442, 0.045687, 0.0518945, 0.0572552, 0.0644616, 0.0709101, 0.0822446, 0.119421, 0.163187, 0.31162, 0.464206, 1.39226", \
                        "0.0505865, 0.0536884, 0.0565232, 0.0640127, 0.0704005, 0.0788164, 0.086249, 0.0993368, 0.133613, 0.172963, 0.31256, 0.46421, 1.39227", \
                        "0.0696859, 0.0739412, 0.0778347, 0.0880726, 0.0966814, 0.107828, 0.117449, 0.133976, 0.17365, 0.207, 0.32815, 0.467969, 1.39228", \
                        "0.0860554, 0.0912498, 0.0960199, 0.108653, 0.11928, 0.132966, 0.144694, 0.164542, 0.210798, 0.247772, 0.355621, 0.484022, 1.39232", \
                        "0.103029, 0.109105, 0.114728, 0.129713, 0.142394, 0.15877, 0.172761, 0.196275, 0.249901, 0.291668, 0.396179, 0.512886, 1.39234", \
                        "0.11873, 0.12555, 0.131888, 0.148885, 0.163382, 0.182175, 0.198268, 0.225236, 0.286006, 0.33246, 0.4426, 0.549347, 1.39266", \
                        "0.133586, 0.141036, 0.147989, 0.166751, 0.182856, 0.203837, 0.22186, 0.252088, 0.319748, 0.370793, 0.489603, 0.591253, 1.39863", \
                        "0.140768, 0.148507, 0.155742, 0.175308, 0.192142, 0.214152, 0.233079, 0.264864, 0.335879, 0.389192, 0.512276, 0.613728, 1.40404", \
                        "0.147829, 0.155835, 0.163328, 0.183649, 0.201193, 0.224167, 0.243973, 0.277265, 0.351581, 0.407119, 0.534416, 0.637027, 1.41091");
                }
                cell_fall ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0184203, 0.0199523, 0.0214461, 0.0258544, 0.0301125, 0.0364344, 0.0426581, 0.0549627, 0.0920177, 0.128922, 0.24098, 0.352977, 1.03402", \
                        "0.0224512, 0.0239666, 0.025468, 0.0299202, 0.0342555, 0.0406993, 0.0470233, 0.0594756, 0.096744, 0.133739, 0.245898, 0.357932, 1.03903", \
                        "0.0305386, 0.0326932, 0.0346984, 0.0401206, 0.0448148, 0.0512272, 0.0575772, 0.0701252, 0.107639, 0.144772, 0.257112, 0.369216, 1.05041", \
                        "0.0405363, 0.0438639, 0.0469707, 0.055348, 0.062621, 0.0722788, 0.0807768, 0.0954776, 0.133281, 0.170488, 0.283019, 0.395225, 1.0766", \
                        "0.0467388, 0.0511004, 0.0551583, 0.066119, 0.0756072, 0.0881968, 0.0992513, 0.118371, 0.16338, 0.200602, 0.313075, 0.425312, 1.10679", \
                        "0.0502938, 0.0555132, 0.0603635, 0.073467, 0.084808, 0.0998436, 0.113036, 0.135826, 0.189381, 0.231025, 0.343349, 0.455527, 1.13702", \
                        "0.0534487, 0.0602512, 0.0665783, 0.083688, 0.0985201, 0.118186, 0.135442, 0.165224, 0.235041, 0.289145, 0.413773, 0.525652, 1.20684", \
                        "0.0528491, 0.0609111, 0.0684222, 0.0887609, 0.106421, 0.129871, 0.150474, 0.186042, 0.269389, 0.333875, 0.481254, 0.59631, 1.27683", \
                        "0.0495871, 0.0588686, 0.0675258, 0.0909956, 0.111417, 0.13858, 0.162478, 0.203794, 0.300681, 0.375591, 0.54646, 0.676938, 1.3577", \
                        "0.0445783, 0.0549157, 0.06456, 0.0907446, 0.113561, 0.143961, 0.170745, 0.217113, 0.326018, 0.410238, 0.602121, 0.748358, 1.43885", \
                        "0.0383627, 0.0496348, 0.0601591, 0.0887584, 0.113712, 0.147002, 0.17637, 0.227285, 0.347074, 0.439782, 0.650882, 0.811549, 1.52019", \
                        "0.034905, 0.0466107, 0.0575412, 0.0872588, 0.113204, 0.147838, 0.17841, 0.231443, 0.356331, 0.453032, 0.673204, 0.840691, 1.56095", \
                        "0.0312534, 0.0433703, 0.05469, 0.0854802, 0.112372, 0.148293, 0.180015, 0.23508, 0.364868, 0.465419, 0.694345, 0.868422, 1.60174");
                }
                fall_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0105126, 0.0122164, 0.013909, 0.0191429, 0.0243501, 0.0323267, 0.0403022, 0.0562433, 0.104778, 0.153316, 0.300946, 0.448579, 1.34653", \
                        "0.0107981, 0.0123509, 0.0139571, 0.019107, 0.0243711, 0.0323183, 0.0402964, 0.0562484, 0.104777, 0.153316, 0.300946, 0.448579, 1.34653", \
                        "0.0165707, 0.018033, 0.01941, 0.0230471, 0.0271098, 0.0338546, 0.0410463, 0.0562765, 0.104775, 0.153317, 0.300946, 0.448579, 1.34653", \
                        "0.0273873, 0.0295864, 0.0316237, 0.0371274, 0.0419091, 0.0483408, 0.0539787, 0.0655228, 0.107105, 0.153438, 0.300951, 0.448582, 1.34653", \
                        "0.0376085, 0.0404752, 0.0431241, 0.0501931, 0.0562769, 0.0643633, 0.0715248, 0.0840855, 0.119202, 0.160084, 0.300974, 0.448599, 1.34654", \
                        "0.0464553, 0.0499083, 0.05309, 0.0615468, 0.0687709, 0.078298, 0.0866812, 0.10127, 0.136788, 0.173019, 0.303793, 0.448628, 1.34655", \
                        "0.0640226, 0.0685859, 0.0727843, 0.0839231, 0.0934114, 0.105825, 0.116651, 0.135298, 0.179619, 0.215083, 0.326477, 0.457143, 1.34657", \
                        "0.079371, 0.084823, 0.0898479, 0.103212, 0.114601, 0.129491, 0.142432, 0.164615, 0.216692, 0.257775, 0.362183, 0.480598, 1.34661", \
                        "0.0954939, 0.101798, 0.107621, 0.12316, 0.136439, 0.153828, 0.16893, 0.194747, 0.254887, 0.301818, 0.412579, 0.518896, 1.34669", \
                        "0.110543, 0.117569, 0.124073, 0.141494, 0.156434, 0.176032, 0.19307, 0.222188, 0.289697, 0.341997, 0.464193, 0.565319, 1.35116", \
                        "0.124842, 0.132506, 0.139611, 0.158701, 0.175118, 0.196707, 0.2155, 0.247637, 0.321992, 0.379316, 0.512173, 0.617172, 1.36462", \
                        "0.131778, 0.139731, 0.147114, 0.16697, 0.184071, 0.206589, 0.226209, 0.259769, 0.337381, 0.39711, 0.535088, 0.643663, 1.37416", \
                        "0.138594, 0.146822, 0.154467, 0.17506, 0.192814, 0.216221, 0.236628, 0.271564, 0.352339, 0.414398, 0.557346, 0.669462, 1.38522");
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
            capacitance : 0.001692461;
            rise_capacitance : 0.001695567;
            fall_capacitance : 0.001689356;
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
                    values ("-0.02327490362, -0.005962168529, 0.011659654, 0.04167231551, 0.06584818079, 0.08582932714, 0.1171306488, 0.1400647968, 0.170552992", \
                        "-0.04821925524, -0.03004762558, -0.01312531551, 0.01622796672, 0.03989622633, 0.05966821677, 0.09092693442, 0.1138919034, 0.1444043088", \
                        "-0.07555002785, -0.05680969193, -0.04019907917, -0.01141880721, 0.01181992958, 0.03125610764, 0.06220775135, 0.08499647035, 0.1153071017", \
                        "-0.1285268666, -0.1094049585, -0.09272010116, -0.06554076635, -0.04332009875, -0.02446260411, 0.005546488265, 0.02790218171, 0.05784627727", \
                        "-0.1724488876, -0.1534861519, -0.1370716654, -0.1112176417, -0.09038316482, -0.07211741152, -0.04297384379, -0.02118265417, 0.008227614933", \
                        "-0.2101256557, -0.1915088145, -0.1755244426, -0.1505028657, -0.130827399, -0.113330701, -0.08483936557, -0.06357390696, -0.03472350294", \
                        "-0.2755775151, -0.2577525922, -0.2426095986, -0.2188017531, -0.2007275183, -0.1850564433, -0.1576751102, -0.1372122489, -0.1094996728", \
                        "-0.3317199452, -0.3145575013, -0.3002239412, -0.2774988333, -0.2604277811, -0.2460928207, -0.2200750346, -0.2001930717, -0.1734094179", \
                        "-0.3820685545, -0.3655032775, -0.3518611077, -0.3302392969, -0.3138038575, -0.3003044411, -0.2758253622, -0.2565223355, -0.2304470764", \
                        "-0.4284663055, -0.4124149801, -0.3993753616, -0.3788339762, -0.3628742171, -0.3500273968, -0.3269923338, -0.3081771991, -0.2827027444");
                }
                fall_constraint ("constraint_template_7x4") {
                    index_1 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.5, 1.5");
                    values ("0.2214793788, 0.2452591309, 0.3875220438, 0.6515685452", \
                        "0.1747090889, 0.198521376, 0.3408737257, 0.6039661245", \
                        "0.1403309289, 0.1641202466, 0.3058372138, 0.5665631398", \
                        "0.1141346812, 0.1379446945, 0.2784394056, 0.5370309128", \
                        "0.09375000327, 0.1160253815, 0.2549427584, 0.5116759649", \
                        "0.05679885946, 0.07767268766, 0.1863047279, 0.4281159699", \
                        "0.02738909886, 0.0478757105, 0.1433758859, 0.3588448938");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                rise_constraint ("constraint_template_8x9") {
                    index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5");
                    values ("0.03868100803, 0.02004574508, 0.003542278846, -0.02375581448, -0.04482951927, -0.06179080741, -0.08786381485, -0.1061857161, -0.1286125334", \
                        "0.06384859694, 0.04448050213, 0.02831161074, 0.001504758473, -0.01925431256, -0.03598582453, -0.06188240168, -0.08021138364, -0.1027373648", \
                        "0.09151248833, 0.07194689527, 0.0556705543, 0.02919227589, 0.008634704869, -0.007895384923, -0.03349907402, -0.05169243122, -0.07405390271", \
                        "0.1445517631, 0.1253609672, 0.1089239688, 0.08353340605, 0.06356404427, 0.04743065339, 0.02251618167, 0.004746778893, -0.01724453788", \
                        "0.1888832453, 0.1702205733, 0.1541739245, 0.1295792425, 0.1103970459, 0.09471396818, 0.07040972723, 0.05309593594, 0.03155972579", \
                        "0.2272546956, 0.2090895921, 0.1934703283, 0.1693550337, 0.1508876507, 0.1356493734, 0.1118578915, 0.09491515915, 0.07384153038", \
                        "0.3526790605, 0.3357538691, 0.3214428511, 0.2987204815, 0.2818520793, 0.2681930721, 0.2463605132, 0.2305505424, 0.2110203063", \
                        "0.4534583298, 0.4370875376, 0.423555287, 0.4020679103, 0.385745815, 0.3730450837, 0.3528860665, 0.338061234, 0.3196782406");
                }
                fall_constraint ("constraint_template_6x7") {
                    index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.5");
                    index_2 ("0.01, 0.07125, 0.1325, 0.3775, 0.5, 0.75, 1.5");
                    values ("-0.1623254354, -0.1861284008, -0.2072312033, -0.2884199861, -0.326529604, -0.3960944015, -0.5701076453", \
                        "-0.117837142, -0.1416449727, -0.1628164832, -0.2440902551, -0.2822463526, -0.3515107709, -0.5242105489", \
                        "-0.08701305679, -0.1108211581, -0.1316926059, -0.2116923923, -0.2495371864, -0.3180623891, -0.4886902298", \
                        "-0.04266829697, -0.06690909397, -0.08693284426, -0.1636539616, -0.2006110304, -0.2679497048, -0.435540206", \
                        "0.0300710729, 0.003859259743, -0.0166742937, -0.08955532131, -0.1243136687, -0.1894842818, -0.353019878", \
                        "0.09519097261, 0.0680592817, 0.04614083992, -0.02680883375, -0.06026178248, -0.1234764524, -0.2839616537");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.001899236;
            rise_capacitance : 0.001900033;
            fall_capacitance : 0.001898439;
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
                    values ("0.2238663123, 0.2206946137, 0.2250890398, 0.2605971817, 0.3202838726, 0.3500513968");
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
                    values ("0.119832, 0.124702, 0.12927, 0.140307, 0.150496, 0.198271, 0.308782, 0.591179, 1.32926", \
                        "0.124073, 0.128943, 0.133511, 0.144548, 0.154737, 0.202513, 0.313029, 0.595427, 1.3335", \
                        "0.132697, 0.137568, 0.142136, 0.153172, 0.16336, 0.211125, 0.321638, 0.604046, 1.34213", \
                        "0.152105, 0.15697, 0.161532, 0.172553, 0.182724, 0.230424, 0.340921, 0.623379, 1.36151", \
                        "0.192275, 0.197349, 0.202079, 0.213412, 0.223781, 0.271793, 0.382282, 0.664873, 1.40313", \
                        "0.253415, 0.259202, 0.264522, 0.277027, 0.288232, 0.338398, 0.449805, 0.732601, 1.4711", \
                        "0.29507, 0.30177, 0.307858, 0.321879, 0.334147, 0.386937, 0.499383, 0.782224, 1.52101", \
                        "0.320601, 0.328165, 0.335016, 0.350639, 0.364091, 0.419833, 0.533515, 0.816247, 1.55518");
                }
                rise_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0325989, 0.037039, 0.0414113, 0.05266, 0.0637706, 0.119097, 0.2659, 0.664701, 1.71581", \
                        "0.0325818, 0.0370517, 0.0414076, 0.0526646, 0.0637577, 0.119095, 0.265902, 0.664701, 1.71581", \
                        "0.0325867, 0.0370483, 0.0413912, 0.0526684, 0.063762, 0.119096, 0.265904, 0.664702, 1.71581", \
                        "0.0326001, 0.0370553, 0.0414049, 0.0526756, 0.0637853, 0.119124, 0.265917, 0.664702, 1.71581", \
                        "0.0346014, 0.0390285, 0.0433337, 0.054471, 0.0653922, 0.119945, 0.266075, 0.664726, 1.71582", \
                        "0.0409845, 0.0454358, 0.0497176, 0.0606792, 0.0713788, 0.124351, 0.267896, 0.665084, 1.71588", \
                        "0.0486756, 0.0532808, 0.057617, 0.0684518, 0.078828, 0.129634, 0.26981, 0.665602, 1.71613", \
                        "0.0556757, 0.0606669, 0.0652597, 0.0763597, 0.0866429, 0.135445, 0.271995, 0.665969, 1.71642");
                }
                cell_fall ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.275529, 0.282319, 0.28852, 0.30282, 0.315217, 0.363553, 0.440179, 0.583756, 0.911852", \
                        "0.280963, 0.287756, 0.293959, 0.30826, 0.320656, 0.368994, 0.445626, 0.589204, 0.9173", \
                        "0.292901, 0.299692, 0.305892, 0.32019, 0.332586, 0.380925, 0.457558, 0.601137, 0.929233", \
                        "0.317206, 0.323995, 0.330195, 0.344492, 0.356887, 0.405215, 0.481844, 0.62543, 0.953528", \
                        "0.370395, 0.377181, 0.383379, 0.397668, 0.410053, 0.458351, 0.534979, 0.678595, 1.00672", \
                        "0.486815, 0.493889, 0.500336, 0.515139, 0.527905, 0.577179, 0.654329, 0.798228, 1.12648", \
                        "0.600291, 0.607957, 0.61494, 0.63096, 0.644743, 0.697548, 0.7783, 0.924935, 1.25401", \
                        "0.700245, 0.708456, 0.715932, 0.733086, 0.747821, 0.803959, 0.888182, 1.03788, 1.36874");
                }
                fall_transition ("delay_template_8x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.000905225, 0.00131045, 0.0023725, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0519412, 0.0564631, 0.0606033, 0.0702503, 0.0783057, 0.105381, 0.157225, 0.299197, 0.702789", \
                        "0.0519514, 0.0564664, 0.0606071, 0.0702445, 0.0783026, 0.105379, 0.157224, 0.299195, 0.70279", \
                        "0.0519506, 0.0564604, 0.0606031, 0.0702505, 0.0783041, 0.105384, 0.157227, 0.299194, 0.70279", \
                        "0.0519406, 0.0564623, 0.0606026, 0.0702509, 0.078307, 0.10539, 0.157238, 0.299209, 0.702793", \
                        "0.0519388, 0.0564621, 0.0606046, 0.0702606, 0.0783256, 0.105445, 0.157282, 0.29924, 0.702807", \
                        "0.0552897, 0.0598534, 0.0640184, 0.0736384, 0.0815942, 0.10784, 0.158409, 0.299647, 0.702922", \
                        "0.0614279, 0.066331, 0.0707859, 0.0810202, 0.0893924, 0.115984, 0.16517, 0.303723, 0.704067", \
                        "0.067314, 0.0725219, 0.0772542, 0.088069, 0.0968411, 0.123756, 0.171964, 0.308777, 0.706395");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.231922, 0.241372, 0.262571, 0.310276, 0.420778, 0.703201, 1.44133", \
                        "0.236666, 0.246116, 0.267315, 0.315019, 0.425521, 0.707945, 1.44607", \
                        "0.247471, 0.256921, 0.27812, 0.325824, 0.436326, 0.71875, 1.45688", \
                        "0.270341, 0.279792, 0.30099, 0.348694, 0.459206, 0.741662, 1.47979", \
                        "0.304417, 0.313868, 0.335069, 0.382773, 0.493287, 0.775835, 1.51413", \
                        "0.346253, 0.355706, 0.376903, 0.424603, 0.53512, 0.817658, 1.55625", \
                        "0.382548, 0.39201, 0.413215, 0.460914, 0.571431, 0.853949, 1.5924");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0327462, 0.0415306, 0.0638126, 0.119138, 0.265944, 0.6647, 1.71581", \
                        "0.0327428, 0.0415329, 0.0638113, 0.119138, 0.265943, 0.6647, 1.71581", \
                        "0.0327385, 0.0415338, 0.0638067, 0.119138, 0.265945, 0.6647, 1.71581", \
                        "0.0327395, 0.0415142, 0.063808, 0.119136, 0.265946, 0.664703, 1.71581", \
                        "0.0327486, 0.0415425, 0.0638121, 0.119141, 0.265948, 0.664704, 1.71582", \
                        "0.0327452, 0.0415317, 0.0638107, 0.119137, 0.265946, 0.664704, 1.71583", \
                        "0.0328059, 0.0415897, 0.0638513, 0.119158, 0.26595, 0.664707, 1.71583");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.276658, 0.289673, 0.316418, 0.364683, 0.441279, 0.58481, 0.912875", \
                        "0.281445, 0.29446, 0.321204, 0.369468, 0.446064, 0.589596, 0.917661", \
                        "0.292016, 0.305027, 0.331764, 0.380022, 0.456615, 0.600147, 0.928214", \
                        "0.314381, 0.327387, 0.354114, 0.40236, 0.478953, 0.622519, 0.950587", \
                        "0.348848, 0.361849, 0.388566, 0.436793, 0.513381, 0.657075, 0.984913", \
                        "0.392543, 0.405562, 0.43231, 0.480575, 0.557216, 0.700944, 1.02949", \
                        "0.435337, 0.448344, 0.475053, 0.52324, 0.599856, 0.743612, 1.07166");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0518707, 0.0605103, 0.0780662, 0.105084, 0.157101, 0.299158, 0.702783", \
                        "0.0518712, 0.0605114, 0.0780649, 0.105083, 0.1571, 0.299158, 0.702783", \
                        "0.0518682, 0.0605127, 0.0780647, 0.105083, 0.1571, 0.299158, 0.702782", \
                        "0.0518652, 0.060505, 0.078061, 0.105083, 0.157104, 0.299171, 0.702785", \
                        "0.051853, 0.0605012, 0.0780612, 0.105093, 0.157116, 0.299195, 0.702806", \
                        "0.0519784, 0.0606344, 0.0782179, 0.105259, 0.157251, 0.299277, 0.702856", \
                        "0.0520055, 0.0606593, 0.0782236, 0.105272, 0.15727, 0.299294, 0.70287");
                }
            }
        }
    }
}
