/* tardy_lpflow_tt_aged_bti: written by tardy-path (tcl/liberty.tcl) from its own ngspice runs. */
library ("tardy_lpflow_tt_aged_bti") {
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
            capacitance : 0.005457356;
            rise_capacitance : 0.005457744;
            fall_capacitance : 0.005456967;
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
                    values ("0.0173578, 0.0188671, 0.0203294, 0.0246106, 0.0287636, 0.0349592, 0.0410825, 0.053231, 0.0899197, 0.126502, 0.237628, 0.348711, 1.02424", \
                        "0.0233323, 0.0247666, 0.0261777, 0.0304453, 0.0346253, 0.0408773, 0.0470524, 0.0592796, 0.0960871, 0.132724, 0.243913, 0.355019, 1.03058", \
                        "0.0358132, 0.037825, 0.0396774, 0.0445956, 0.0486914, 0.0548809, 0.0610436, 0.0732967, 0.110227, 0.146939, 0.258237, 0.369386, 1.04501", \
                        "0.0557628, 0.0590577, 0.0620668, 0.0700316, 0.0767806, 0.0855782, 0.0932214, 0.106261, 0.143092, 0.179834, 0.291229, 0.402442, 1.07818", \
                        "0.0731058, 0.0775949, 0.0817017, 0.0925259, 0.101644, 0.113469, 0.123666, 0.141001, 0.18134, 0.218, 0.329358, 0.440585, 1.1164", \
                        "0.0874812, 0.0929998, 0.0980525, 0.111352, 0.122543, 0.137019, 0.149462, 0.170515, 0.218706, 0.256352, 0.367609, 0.478806, 1.15464", \
                        "0.114678, 0.12218, 0.129052, 0.147188, 0.162462, 0.182193, 0.199108, 0.227612, 0.292099, 0.340731, 0.45607, 0.567153, 1.24286", \
                        "0.1373, 0.146414, 0.154791, 0.176961, 0.195682, 0.219904, 0.240676, 0.27564, 0.354374, 0.413296, 0.544806, 0.655725, 1.33115", \
                        "0.160172, 0.170854, 0.180698, 0.206856, 0.229032, 0.257797, 0.2825, 0.3241, 0.417608, 0.48726, 0.641363, 0.758006, 1.43304", \
                        "0.180845, 0.192882, 0.203997, 0.233638, 0.258859, 0.291667, 0.319901, 0.367508, 0.474509, 0.554026, 0.728993, 0.859259, 1.53505", \
                        "0.199994, 0.213229, 0.225475, 0.258223, 0.286181, 0.322653, 0.354103, 0.407227, 0.526735, 0.615452, 0.809979, 0.953984, 1.63714", \
                        "0.20913, 0.222919, 0.235686, 0.269872, 0.299107, 0.33729, 0.370253, 0.425979, 0.551437, 0.644547, 0.84844, 0.999053, 1.68821", \
                        "0.21802, 0.232334, 0.2456, 0.281163, 0.311618, 0.351445, 0.385864, 0.444104, 0.575327, 0.672712, 0.885731, 1.04279, 1.73929");
                }
                rise_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0116207, 0.0134535, 0.0152452, 0.0208894, 0.0264995, 0.0350169, 0.0435549, 0.0606171, 0.112516, 0.164418, 0.322261, 0.480102, 1.44013", \
                        "0.0117998, 0.0134725, 0.0153042, 0.0208769, 0.0264844, 0.0350276, 0.0435512, 0.060618, 0.112519, 0.164421, 0.322262, 0.480103, 1.44013", \
                        "0.0179299, 0.0189108, 0.0200302, 0.0240247, 0.0285357, 0.035961, 0.0438722, 0.0606187, 0.11252, 0.164421, 0.322262, 0.480102, 1.44013", \
                        "0.0295455, 0.0314552, 0.0332282, 0.0381139, 0.0424406, 0.0480259, 0.0537554, 0.0668933, 0.113372, 0.164419, 0.322266, 0.480106, 1.44013", \
                        "0.0411864, 0.0436469, 0.0458902, 0.051988, 0.0572927, 0.0644301, 0.070858, 0.0821272, 0.121524, 0.167537, 0.322277, 0.480117, 1.44013", \
                        "0.0516004, 0.0545667, 0.0572859, 0.0645368, 0.0707637, 0.0790395, 0.0863785, 0.0993699, 0.134687, 0.176252, 0.322666, 0.48013, 1.44014", \
                        "0.0724587, 0.0765572, 0.0802828, 0.0900811, 0.0983298, 0.109062, 0.118412, 0.134588, 0.173859, 0.208063, 0.335815, 0.482408, 1.44015", \
                        "0.0905357, 0.0956378, 0.100288, 0.11245, 0.122594, 0.135666, 0.146917, 0.166112, 0.211493, 0.24815, 0.360951, 0.49604, 1.44018", \
                        "0.109213, 0.115345, 0.120948, 0.135607, 0.147815, 0.163452, 0.176793, 0.199312, 0.251418, 0.292567, 0.39906, 0.522196, 1.44018", \
                        "0.126339, 0.133383, 0.139835, 0.156777, 0.170907, 0.188969, 0.204316, 0.230029, 0.288625, 0.334091, 0.443478, 0.55611, 1.4402", \
                        "0.142385, 0.150235, 0.157449, 0.176475, 0.192395, 0.212752, 0.230019, 0.258824, 0.323695, 0.373368, 0.490637, 0.595653, 1.44338", \
                        "0.150093, 0.158317, 0.165885, 0.185887, 0.202655, 0.224106, 0.242305, 0.272614, 0.340562, 0.392291, 0.513546, 0.617062, 1.44746", \
                        "0.157633, 0.166205, 0.174111, 0.195044, 0.212627, 0.235158, 0.254257, 0.286054, 0.357042, 0.410791, 0.535979, 0.639378, 1.45294");
                }
                cell_fall ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0193085, 0.0209248, 0.022502, 0.0271267, 0.0316003, 0.0382461, 0.0447902, 0.0577345, 0.0967349, 0.135587, 0.253569, 0.371492, 1.08858", \
                        "0.0235708, 0.0251755, 0.0267558, 0.0314514, 0.0360124, 0.0427882, 0.0494375, 0.0625328, 0.101748, 0.140689, 0.258771, 0.376729, 1.09387", \
                        "0.032859, 0.0350203, 0.0370355, 0.0424794, 0.0471325, 0.0539028, 0.0605934, 0.0738033, 0.113282, 0.152366, 0.27063, 0.388658, 1.10589", \
                        "0.0456326, 0.0490088, 0.0521346, 0.0605895, 0.0679035, 0.0776033, 0.0861199, 0.100844, 0.140342, 0.179524, 0.298001, 0.416138, 1.13356", \
                        "0.0548777, 0.0593234, 0.0634498, 0.0745589, 0.0841456, 0.0968248, 0.107942, 0.127125, 0.172185, 0.211256, 0.329718, 0.4479, 1.16544", \
                        "0.0612937, 0.0666542, 0.0716287, 0.0849842, 0.0964942, 0.111695, 0.124995, 0.147914, 0.201616, 0.243353, 0.361633, 0.479775, 1.19736", \
                        "0.0704052, 0.0775292, 0.0841329, 0.101846, 0.117077, 0.137145, 0.154671, 0.184783, 0.255014, 0.309269, 0.43578, 0.553683, 1.27106", \
                        "0.0750639, 0.0836583, 0.091621, 0.112987, 0.131348, 0.155521, 0.176611, 0.212791, 0.296931, 0.361719, 0.509402, 0.628069, 1.34489", \
                        "0.0772617, 0.0873169, 0.0966351, 0.121654, 0.143162, 0.171477, 0.196169, 0.238501, 0.336744, 0.412194, 0.583632, 0.714277, 1.43015", \
                        "0.0772565, 0.0885936, 0.099107, 0.127356, 0.151663, 0.183677, 0.211596, 0.259455, 0.370395, 0.455444, 0.648228, 0.794754, 1.51569", \
                        "0.075715, 0.0882009, 0.0997883, 0.130953, 0.157798, 0.193179, 0.224046, 0.276967, 0.399566, 0.493447, 0.705846, 0.866953, 1.60139", \
                        "0.0744961, 0.0875169, 0.0996046, 0.132133, 0.160167, 0.197128, 0.229383, 0.284692, 0.41281, 0.51087, 0.732565, 0.900567, 1.64431", \
                        "0.0730307, 0.0865617, 0.0991283, 0.132963, 0.162141, 0.200623, 0.234218, 0.291829, 0.425284, 0.527397, 0.75809, 0.932772, 1.68727");
                }
                fall_transition ("delay_template_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.28768, 1.39384, 1.5");
                    index_2 ("0.0005, 0.00101028, 0.00152056, 0.00307238, 0.00462419, 0.00698381, 0.00934344, 0.0140627, 0.0284144, 0.0427662, 0.0864116, 0.130057, 0.395518");
                    values ("0.0109563, 0.0127858, 0.0146009, 0.0200797, 0.0255605, 0.0339584, 0.0423234, 0.0590958, 0.110126, 0.161162, 0.316378, 0.471595, 1.41568", \
                        "0.0111389, 0.0127634, 0.0145811, 0.0200528, 0.0255797, 0.033957, 0.0423261, 0.0590976, 0.110127, 0.161163, 0.316377, 0.471595, 1.41568", \
                        "0.0165032, 0.0179915, 0.0191824, 0.0231877, 0.0276471, 0.0349681, 0.042708, 0.059097, 0.11013, 0.161165, 0.316376, 0.471596, 1.41568", \
                        "0.0274003, 0.0295834, 0.0316122, 0.0370865, 0.0418555, 0.0482791, 0.0539905, 0.0666109, 0.111525, 0.161167, 0.316382, 0.4716, 1.41568", \
                        "0.0378254, 0.0406628, 0.0432812, 0.0502869, 0.056342, 0.0643946, 0.0715252, 0.0840581, 0.121756, 0.16593, 0.316397, 0.471608, 1.41568", \
                        "0.0470283, 0.0504353, 0.05356, 0.0618914, 0.0690331, 0.0784787, 0.0868069, 0.101336, 0.137535, 0.177015, 0.317751, 0.471628, 1.41569", \
                        "0.0656021, 0.0701126, 0.0742451, 0.0851877, 0.0944822, 0.106678, 0.117333, 0.135768, 0.179817, 0.215269, 0.336193, 0.476754, 1.41571", \
                        "0.0819568, 0.0874197, 0.0924153, 0.10559, 0.116744, 0.131304, 0.143966, 0.165754, 0.217261, 0.258113, 0.367753, 0.496021, 1.41575", \
                        "0.0991344, 0.105543, 0.111411, 0.126879, 0.139944, 0.15695, 0.171685, 0.196914, 0.25608, 0.302579, 0.413798, 0.529545, 1.41581", \
                        "0.115083, 0.122342, 0.128987, 0.146521, 0.161327, 0.18056, 0.197188, 0.225568, 0.2917, 0.34334, 0.464766, 0.571316, 1.41693", \
                        "0.130147, 0.138166, 0.145519, 0.164948, 0.181354, 0.202661, 0.221048, 0.25236, 0.324965, 0.381359, 0.513089, 0.618987, 1.42569", \
                        "0.137413, 0.145791, 0.153477, 0.173796, 0.190963, 0.213252, 0.23248, 0.265191, 0.340887, 0.399556, 0.536202, 0.644413, 1.43278", \
                        "0.144537, 0.153252, 0.161255, 0.182432, 0.200332, 0.223578, 0.243624, 0.277698, 0.356395, 0.41727, 0.558691, 0.670269, 1.44144");
                }
            }
        }
    }
}
