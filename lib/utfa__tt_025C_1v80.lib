library ("utfa__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.80;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.80);
    voltage_map ("VPWR", 1.80);
    lu_table_template ("utfa_delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
    }
    power_lut_template ("utfa_power_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
    }
    cell ("utfa_ha_1") {
        area : 15.0144;
        cell_leakage_power : 0.00721186;
        leakage_power () {
            value : 0.00585806;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0085475;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.00592695;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.00851494;
            when : "A&B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00410669;
            rise_capacitance : 0.00407647;
            fall_capacitance : 0.0041369;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00460244;
            rise_capacitance : 0.00461472;
            fall_capacitance : 0.00459016;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.156565;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0119408, 0.0120413, 0.0122378, 0.0125188, 0.0127602, 0.0130223, 0.0127547", \
                        "0.0118506, 0.0119518, 0.0121495, 0.0124277, 0.0126638, 0.0130061, 0.0126926", \
                        "0.0116522, 0.0117491, 0.0119403, 0.0122027, 0.0124593, 0.0126569, 0.0126134", \
                        "0.0112556, 0.0113432, 0.0115134, 0.0117612, 0.0120119, 0.0120998, 0.0119456", \
                        "0.0109505, 0.0110251, 0.0111769, 0.0114066, 0.0116528, 0.0118883, 0.0113669", \
                        "0.0109056, 0.0109652, 0.0110898, 0.0112863, 0.0115151, 0.0117335, 0.0125324", \
                        "0.0113969, 0.0114385, 0.0115522, 0.0117045, 0.0119016, 0.0121043, 0.0124397");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0163419, 0.0164689, 0.0166402, 0.0168453, 0.0171516, 0.016958, 0.0169631", \
                        "0.0162746, 0.0163857, 0.016579, 0.0168049, 0.0169595, 0.017057, 0.017468", \
                        "0.0161454, 0.0162503, 0.0164378, 0.0166923, 0.0168822, 0.017003, 0.0169973", \
                        "0.0159563, 0.0160497, 0.0162288, 0.0164776, 0.0166901, 0.0167501, 0.0167849", \
                        "0.0158074, 0.015887, 0.0160438, 0.0162782, 0.0165208, 0.0166241, 0.0166751", \
                        "0.0158821, 0.015936, 0.0160602, 0.0162693, 0.0165125, 0.0166979, 0.0167084", \
                        "0.0164542, 0.0164858, 0.0165678, 0.0167301, 0.0169592, 0.0171659, 0.017063");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0129243, 0.0130264, 0.0132315, 0.0135118, 0.0137461, 0.0141122, 0.0136592", \
                        "0.012865, 0.0129656, 0.0131647, 0.0134527, 0.0136469, 0.0139763, 0.0136601", \
                        "0.0126937, 0.0127919, 0.012987, 0.0132561, 0.0135183, 0.013646, 0.013616", \
                        "0.0122671, 0.0123592, 0.012537, 0.012795, 0.0130436, 0.0130466, 0.0127232", \
                        "0.0119002, 0.0119812, 0.012144, 0.0123808, 0.0126391, 0.0128531, 0.0123695", \
                        "0.0117139, 0.0117764, 0.0119137, 0.0121236, 0.0123581, 0.0125867, 0.0134234", \
                        "0.0119325, 0.0119714, 0.0120974, 0.0122635, 0.0124716, 0.0126776, 0.0130121");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0179869, 0.0181021, 0.0182622, 0.0184965, 0.0187209, 0.0186708, 0.0188154", \
                        "0.017928, 0.0180332, 0.0182136, 0.0184535, 0.018652, 0.0186195, 0.0191907", \
                        "0.0178558, 0.0179537, 0.0181337, 0.0183908, 0.0185754, 0.018705, 0.0187272", \
                        "0.0177853, 0.0178741, 0.0180458, 0.0182944, 0.0185111, 0.0187509, 0.0187452", \
                        "0.0177101, 0.0177842, 0.0179357, 0.0181723, 0.0184172, 0.0186051, 0.018648", \
                        "0.0177758, 0.0178288, 0.0179545, 0.0181676, 0.0184301, 0.0186212, 0.0186534", \
                        "0.0182633, 0.0182955, 0.018375, 0.0185459, 0.01879, 0.0189875, 0.0189288");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0828645, 0.0907049, 0.108887, 0.15177, 0.258476, 0.531483, 1.24339", \
                        "0.0870711, 0.0949118, 0.113095, 0.15603, 0.262868, 0.535509, 1.2465", \
                        "0.0972205, 0.105045, 0.123174, 0.16604, 0.273052, 0.54621, 1.25595", \
                        "0.120644, 0.128455, 0.146522, 0.189303, 0.296355, 0.569392, 1.27921", \
                        "0.156446, 0.164813, 0.183657, 0.227236, 0.334596, 0.608204, 1.31845", \
                        "0.197727, 0.207576, 0.228296, 0.272998, 0.380902, 0.655439, 1.36685", \
                        "0.223844, 0.237078, 0.263386, 0.313036, 0.421981, 0.695921, 1.40853");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0276318, 0.0356502, 0.0564504, 0.112377, 0.259897, 0.646737, 1.65878", \
                        "0.0276282, 0.0356464, 0.0564636, 0.112382, 0.259899, 0.646785, 1.65887", \
                        "0.0276285, 0.035652, 0.0564805, 0.112388, 0.259911, 0.646822, 1.65878", \
                        "0.0281634, 0.0360861, 0.0567522, 0.112466, 0.259867, 0.646803, 1.65876", \
                        "0.0316171, 0.0393323, 0.0594846, 0.114374, 0.260437, 0.64677, 1.65881", \
                        "0.0401855, 0.0472723, 0.0655587, 0.117512, 0.262375, 0.647958, 1.65884", \
                        "0.0566205, 0.0644438, 0.0821091, 0.128115, 0.265087, 0.648816, 1.66039");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0848108, 0.090217, 0.101565, 0.124575, 0.173929, 0.294086, 0.605617", \
                        "0.0900447, 0.095454, 0.106817, 0.129897, 0.17979, 0.298709, 0.611159", \
                        "0.102946, 0.108337, 0.119683, 0.142798, 0.19272, 0.312209, 0.620153", \
                        "0.13449, 0.139842, 0.151159, 0.174325, 0.224429, 0.344452, 0.653476", \
                        "0.201, 0.207124, 0.219581, 0.243989, 0.294738, 0.414878, 0.724621", \
                        "0.310162, 0.318358, 0.334494, 0.363731, 0.418858, 0.540743, 0.851343", \
                        "0.486982, 0.498076, 0.520018, 0.558822, 0.62439, 0.750247, 1.06083");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0187722, 0.0226139, 0.0317397, 0.0539669, 0.110342, 0.262494, 0.669743", \
                        "0.0187758, 0.0226162, 0.0317417, 0.0540116, 0.110379, 0.26254, 0.669889", \
                        "0.0187902, 0.0226415, 0.031795, 0.0539823, 0.110424, 0.262599, 0.669711", \
                        "0.0189165, 0.0227816, 0.0319226, 0.0540695, 0.110429, 0.262735, 0.669874", \
                        "0.023258, 0.0269633, 0.03555, 0.0566216, 0.11127, 0.262719, 0.669689", \
                        "0.0334518, 0.0378745, 0.0470338, 0.0672728, 0.118659, 0.265455, 0.670014", \
                        "0.0496183, 0.0554486, 0.0670395, 0.0895208, 0.136166, 0.271918, 0.672212");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.088275, 0.0961156, 0.114298, 0.157185, 0.263923, 0.537217, 1.24896", \
                        "0.0925456, 0.100389, 0.118587, 0.161586, 0.268707, 0.541439, 1.25308", \
                        "0.101407, 0.10924, 0.127402, 0.170342, 0.277407, 0.550763, 1.2595", \
                        "0.120886, 0.128716, 0.146829, 0.189681, 0.296749, 0.569825, 1.28077", \
                        "0.154113, 0.162467, 0.181323, 0.224836, 0.33213, 0.605683, 1.31683", \
                        "0.196132, 0.205723, 0.226287, 0.271135, 0.379061, 0.653206, 1.36415", \
                        "0.226397, 0.238955, 0.264348, 0.313616, 0.422989, 0.696942, 1.40899");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0276288, 0.0356466, 0.0564484, 0.112373, 0.259932, 0.646736, 1.65887", \
                        "0.0276324, 0.0356511, 0.0564634, 0.112357, 0.259913, 0.646778, 1.65886", \
                        "0.0276261, 0.0356531, 0.0564635, 0.112385, 0.259904, 0.646794, 1.65881", \
                        "0.0280089, 0.0359552, 0.056665, 0.11242, 0.259865, 0.646807, 1.65874", \
                        "0.030895, 0.0387535, 0.0590467, 0.113939, 0.260278, 0.6468, 1.65878", \
                        "0.0376597, 0.0451428, 0.0644055, 0.117148, 0.261829, 0.647478, 1.65882", \
                        "0.0525878, 0.0602992, 0.0785626, 0.126539, 0.264878, 0.648278, 1.65978");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0958699, 0.10132, 0.11276, 0.135881, 0.185264, 0.306018, 0.616456", \
                        "0.101268, 0.106721, 0.11818, 0.141392, 0.19155, 0.310417, 0.622868", \
                        "0.114443, 0.119887, 0.131337, 0.154584, 0.204748, 0.32443, 0.632551", \
                        "0.14619, 0.151606, 0.163022, 0.186293, 0.236609, 0.35698, 0.666496", \
                        "0.216466, 0.222382, 0.234509, 0.258464, 0.309179, 0.429594, 0.739575", \
                        "0.33506, 0.342897, 0.358409, 0.386689, 0.441207, 0.563191, 0.873885", \
                        "0.526713, 0.537556, 0.558785, 0.596116, 0.659965, 0.785356, 1.09596");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0192464, 0.0230627, 0.0321195, 0.0542474, 0.11085, 0.263126, 0.669501", \
                        "0.0192554, 0.023067, 0.0321231, 0.0542866, 0.110834, 0.263101, 0.669873", \
                        "0.0192678, 0.0230877, 0.0321589, 0.0542795, 0.110811, 0.263148, 0.670147", \
                        "0.0193442, 0.0231657, 0.0322439, 0.0543311, 0.110809, 0.263035, 0.669839", \
                        "0.0224361, 0.0260752, 0.0346333, 0.0558567, 0.111429, 0.263196, 0.669584", \
                        "0.032429, 0.0365013, 0.0452129, 0.0653625, 0.117716, 0.265454, 0.670091", \
                        "0.0487824, 0.0538914, 0.0647479, 0.0861363, 0.133405, 0.271231, 0.671918");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A^B)";
            max_capacitance : 0.156565;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00593195, 0.00603462, 0.00623062, 0.00653555, 0.00687728, 0.00725271, 0.00733492", \
                        "0.00581149, 0.00591353, 0.00611504, 0.00642503, 0.00669044, 0.00712311, 0.00724132", \
                        "0.00565199, 0.00575238, 0.00594064, 0.00622397, 0.00654428, 0.00671991, 0.00684892", \
                        "0.00541054, 0.00549101, 0.00564809, 0.00590159, 0.00621452, 0.0063077, 0.00650872", \
                        "0.00522525, 0.00528558, 0.00540859, 0.00562547, 0.00593732, 0.0062717, 0.00572752", \
                        "0.0053738, 0.00541136, 0.00549665, 0.00566561, 0.00593299, 0.0062879, 0.00723051", \
                        "0.00638757, 0.00640722, 0.00644434, 0.0065575, 0.0067689, 0.00707089, 0.00765891");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0209664, 0.0211108, 0.0212726, 0.0215624, 0.0219011, 0.0213091, 0.0217225", \
                        "0.0207792, 0.0208975, 0.0211025, 0.0213726, 0.0215381, 0.0214669, 0.0217815", \
                        "0.020524, 0.0206302, 0.0208402, 0.0211449, 0.021362, 0.0215224, 0.0211553", \
                        "0.0202955, 0.0203936, 0.0205886, 0.0208739, 0.0211035, 0.0211739, 0.0211285", \
                        "0.0201197, 0.0201974, 0.0203616, 0.0206256, 0.0208816, 0.0210254, 0.0210236", \
                        "0.0201054, 0.0201477, 0.0202642, 0.0204834, 0.0207579, 0.0209757, 0.0210365", \
                        "0.0207585, 0.0207511, 0.0208017, 0.0209408, 0.0211705, 0.0213957, 0.0215553");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0163419, 0.0164689, 0.0166402, 0.0168453, 0.0171516, 0.016958, 0.0169631", \
                        "0.0162746, 0.0163857, 0.016579, 0.0168049, 0.0169595, 0.017057, 0.017468", \
                        "0.0161454, 0.0162503, 0.0164378, 0.0166923, 0.0168822, 0.017003, 0.0169973", \
                        "0.0159563, 0.0160497, 0.0162288, 0.0164776, 0.0166901, 0.0167501, 0.0167849", \
                        "0.0158074, 0.015887, 0.0160438, 0.0162782, 0.0165208, 0.0166241, 0.0166751", \
                        "0.0158821, 0.015936, 0.0160602, 0.0162693, 0.0165125, 0.0166979, 0.0167084", \
                        "0.0164542, 0.0164858, 0.0165678, 0.0167301, 0.0169592, 0.0171659, 0.017063");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0119408, 0.0120413, 0.0122378, 0.0125188, 0.0127602, 0.0130223, 0.0127547", \
                        "0.0118506, 0.0119518, 0.0121495, 0.0124277, 0.0126638, 0.0130061, 0.0126926", \
                        "0.0116522, 0.0117491, 0.0119403, 0.0122027, 0.0124593, 0.0126569, 0.0126134", \
                        "0.0112556, 0.0113432, 0.0115134, 0.0117612, 0.0120119, 0.0120998, 0.0119456", \
                        "0.0109505, 0.0110251, 0.0111769, 0.0114066, 0.0116528, 0.0118883, 0.0113669", \
                        "0.0109056, 0.0109652, 0.0110898, 0.0112863, 0.0115151, 0.0117335, 0.0125324", \
                        "0.0113969, 0.0114385, 0.0115522, 0.0117045, 0.0119016, 0.0121043, 0.0124397");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0039324, 0.00405013, 0.00426932, 0.00455861, 0.00482347, 0.00515569, 0.00505068", \
                        "0.00384331, 0.00395876, 0.00418015, 0.00448265, 0.00466147, 0.00498829, 0.00500748", \
                        "0.00361596, 0.00371727, 0.00390959, 0.00418619, 0.00445087, 0.00449329, 0.00451248", \
                        "0.0032435, 0.00332162, 0.00347649, 0.00371657, 0.00396217, 0.00403609, 0.00386448", \
                        "0.00298815, 0.00304281, 0.00315674, 0.00335746, 0.00363133, 0.00397129, 0.00317148", \
                        "0.00316003, 0.00318933, 0.00326099, 0.00340876, 0.00364284, 0.00391008, 0.00443148", \
                        "0.00431421, 0.00430321, 0.00433361, 0.00441909, 0.00459449, 0.00484967, 0.00502906");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0188341, 0.0189776, 0.0191374, 0.019398, 0.0197143, 0.0193404, 0.0192122", \
                        "0.0185843, 0.0187024, 0.0188996, 0.0191635, 0.0192987, 0.0192576, 0.0195108", \
                        "0.0182767, 0.0183802, 0.0185789, 0.018875, 0.0190632, 0.0192331, 0.0187455", \
                        "0.0180313, 0.0181206, 0.0183015, 0.0185648, 0.0187911, 0.0189045, 0.0189015", \
                        "0.0179451, 0.0180121, 0.0181501, 0.018389, 0.0186411, 0.0187945, 0.0188702", \
                        "0.0182815, 0.0183087, 0.0183945, 0.0185859, 0.0188483, 0.0190809, 0.019218", \
                        "0.0195188, 0.0195091, 0.0195217, 0.019638, 0.0198592, 0.0201007, 0.020271");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0179869, 0.0181021, 0.0182622, 0.0184965, 0.0187209, 0.0186708, 0.0188154", \
                        "0.017928, 0.0180332, 0.0182136, 0.0184535, 0.018652, 0.0186195, 0.0191907", \
                        "0.0178558, 0.0179537, 0.0181337, 0.0183908, 0.0185754, 0.018705, 0.0187272", \
                        "0.0177853, 0.0178741, 0.0180458, 0.0182944, 0.0185111, 0.0187509, 0.0187452", \
                        "0.0177101, 0.0177842, 0.0179357, 0.0181723, 0.0184172, 0.0186051, 0.018648", \
                        "0.0177758, 0.0178288, 0.0179545, 0.0181676, 0.0184301, 0.0186212, 0.0186534", \
                        "0.0182633, 0.0182955, 0.018375, 0.0185459, 0.01879, 0.0189875, 0.0189288");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0129243, 0.0130264, 0.0132315, 0.0135118, 0.0137461, 0.0141122, 0.0136592", \
                        "0.012865, 0.0129656, 0.0131647, 0.0134527, 0.0136469, 0.0139763, 0.0136601", \
                        "0.0126937, 0.0127919, 0.012987, 0.0132561, 0.0135183, 0.013646, 0.013616", \
                        "0.0122671, 0.0123592, 0.012537, 0.012795, 0.0130436, 0.0130466, 0.0127232", \
                        "0.0119002, 0.0119812, 0.012144, 0.0123808, 0.0126391, 0.0128531, 0.0123695", \
                        "0.0117139, 0.0117764, 0.0119137, 0.0121236, 0.0123581, 0.0125867, 0.0134234", \
                        "0.0119325, 0.0119714, 0.0120974, 0.0122635, 0.0124716, 0.0126776, 0.0130121");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "B == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.078289, 0.0858544, 0.103515, 0.145634, 0.251302, 0.524482, 1.23668", \
                        "0.0827372, 0.0903074, 0.107981, 0.150167, 0.25597, 0.528697, 1.23997", \
                        "0.0932319, 0.100793, 0.118424, 0.160559, 0.266566, 0.539932, 1.24955", \
                        "0.116697, 0.124216, 0.141748, 0.183763, 0.28986, 0.562992, 1.27359", \
                        "0.151439, 0.159243, 0.177171, 0.219671, 0.326097, 0.600042, 1.31046", \
                        "0.191183, 0.199879, 0.218729, 0.261378, 0.367774, 0.642665, 1.35385", \
                        "0.214717, 0.225987, 0.24846, 0.293265, 0.399193, 0.673365, 1.38628");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0258936, 0.0338548, 0.054611, 0.110239, 0.258475, 0.646699, 1.65868", \
                        "0.0259101, 0.0338677, 0.0546318, 0.110248, 0.25851, 0.646711, 1.65885", \
                        "0.0259172, 0.0338787, 0.054648, 0.110261, 0.258525, 0.646771, 1.65867", \
                        "0.0262757, 0.0341583, 0.0548018, 0.110281, 0.258513, 0.646703, 1.65882", \
                        "0.0285164, 0.0362181, 0.0565648, 0.111735, 0.259079, 0.646824, 1.65869", \
                        "0.034889, 0.0417315, 0.0602375, 0.113106, 0.260321, 0.64803, 1.65878", \
                        "0.0485153, 0.0554034, 0.0717707, 0.118845, 0.261119, 0.648823, 1.66042");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.128163, 0.134704, 0.148339, 0.175091, 0.228609, 0.352058, 0.66283", \
                        "0.132746, 0.139278, 0.152916, 0.179718, 0.233792, 0.355469, 0.667401", \
                        "0.14385, 0.150371, 0.163991, 0.190802, 0.244932, 0.367573, 0.673869", \
                        "0.169934, 0.176439, 0.190028, 0.216838, 0.271044, 0.393865, 0.703486", \
                        "0.227497, 0.234302, 0.248344, 0.275595, 0.330159, 0.453139, 0.763569", \
                        "0.330788, 0.338624, 0.354648, 0.385053, 0.443299, 0.5689, 0.880131", \
                        "0.506336, 0.516236, 0.536293, 0.573064, 0.638731, 0.769115, 1.08147");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.024011, 0.0284118, 0.0385276, 0.0616685, 0.117701, 0.26702, 0.671508", \
                        "0.0240077, 0.0284105, 0.0385219, 0.0616679, 0.117694, 0.267036, 0.671932", \
                        "0.0240098, 0.0284194, 0.0385428, 0.0616661, 0.117763, 0.267261, 0.671947", \
                        "0.0240341, 0.0284546, 0.0385979, 0.0617507, 0.117784, 0.267122, 0.671482", \
                        "0.0260323, 0.0304202, 0.0402743, 0.0628265, 0.118317, 0.267286, 0.671997", \
                        "0.0323107, 0.037016, 0.0474028, 0.0703357, 0.1248, 0.270681, 0.672347", \
                        "0.0455723, 0.0509122, 0.062669, 0.086721, 0.139175, 0.27869, 0.675586");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                sdf_cond : "B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.153439, 0.160485, 0.177328, 0.218651, 0.323613, 0.59768, 1.31059", \
                        "0.158719, 0.165764, 0.182618, 0.223991, 0.329517, 0.602267, 1.31899", \
                        "0.171621, 0.178664, 0.195516, 0.236905, 0.342394, 0.615574, 1.32654", \
                        "0.203036, 0.210082, 0.226926, 0.268294, 0.37388, 0.647344, 1.35749", \
                        "0.272386, 0.279267, 0.295833, 0.336944, 0.442345, 0.715373, 1.42553", \
                        "0.392979, 0.399455, 0.41513, 0.455276, 0.560012, 0.833237, 1.54414", \
                        "0.590152, 0.596293, 0.610862, 0.649574, 0.753406, 1.02583, 1.73545");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0258857, 0.0338037, 0.0544351, 0.10989, 0.258086, 0.646443, 1.65856", \
                        "0.0258833, 0.0337966, 0.0544332, 0.109877, 0.258099, 0.646442, 1.65851", \
                        "0.0258863, 0.0337969, 0.0544468, 0.109889, 0.258101, 0.646409, 1.65833", \
                        "0.0258887, 0.0338047, 0.0544514, 0.109887, 0.258117, 0.646422, 1.65837", \
                        "0.0260909, 0.033983, 0.0545655, 0.10994, 0.258115, 0.646351, 1.65856", \
                        "0.0271021, 0.0347924, 0.0551415, 0.110025, 0.257962, 0.646408, 1.65843", \
                        "0.0295713, 0.0379609, 0.0571633, 0.111119, 0.258186, 0.645964, 1.65822");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.153239, 0.157765, 0.16737, 0.188203, 0.235697, 0.355657, 0.668731", \
                        "0.157447, 0.161973, 0.171586, 0.192478, 0.240089, 0.359481, 0.669544", \
                        "0.166982, 0.171501, 0.181115, 0.202025, 0.249773, 0.369446, 0.678867", \
                        "0.188638, 0.193137, 0.202756, 0.223698, 0.271477, 0.390884, 0.701048", \
                        "0.224999, 0.229331, 0.238763, 0.259635, 0.307447, 0.427328, 0.739193", \
                        "0.272011, 0.275976, 0.28491, 0.305339, 0.352785, 0.472298, 0.78603", \
                        "0.313206, 0.316567, 0.324543, 0.344267, 0.391306, 0.510655, 0.823478");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0174756, 0.0210818, 0.0296518, 0.0509171, 0.107885, 0.262558, 0.669851", \
                        "0.017478, 0.0210793, 0.0296405, 0.0509612, 0.10795, 0.26261, 0.670409", \
                        "0.0174913, 0.0210921, 0.0296558, 0.0509194, 0.107959, 0.26256, 0.670044", \
                        "0.0175309, 0.0211332, 0.0296825, 0.05093, 0.107881, 0.262437, 0.670269", \
                        "0.0175637, 0.0211611, 0.0296785, 0.0510677, 0.108054, 0.262466, 0.67", \
                        "0.0181288, 0.0218472, 0.0301646, 0.0510843, 0.107758, 0.26182, 0.670115", \
                        "0.0208981, 0.0243394, 0.0323355, 0.0525242, 0.108358, 0.262156, 0.669303");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "A == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0699554, 0.0774448, 0.0949989, 0.136914, 0.242242, 0.515296, 1.2261", \
                        "0.0744982, 0.0819863, 0.0995352, 0.14152, 0.246978, 0.51952, 1.23024", \
                        "0.0848628, 0.0923046, 0.109748, 0.151669, 0.25747, 0.53043, 1.23956", \
                        "0.106174, 0.113713, 0.131173, 0.173021, 0.278923, 0.552453, 1.26056", \
                        "0.134503, 0.142353, 0.160299, 0.202738, 0.30921, 0.582777, 1.29603", \
                        "0.16381, 0.172877, 0.192101, 0.23484, 0.341092, 0.615935, 1.32767", \
                        "0.170573, 0.182739, 0.206707, 0.252601, 0.358486, 0.632396, 1.34537");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0251711, 0.0330983, 0.0538793, 0.109624, 0.258034, 0.646432, 1.65842", \
                        "0.0251844, 0.0331228, 0.0538927, 0.109631, 0.25804, 0.646323, 1.65845", \
                        "0.0252169, 0.0331635, 0.0539306, 0.109641, 0.258064, 0.646404, 1.65843", \
                        "0.0263156, 0.0341099, 0.0544992, 0.109789, 0.258039, 0.64644, 1.65857", \
                        "0.0290144, 0.0365668, 0.0566482, 0.111736, 0.258927, 0.646431, 1.65847", \
                        "0.0369327, 0.0435658, 0.0614182, 0.113398, 0.260176, 0.647899, 1.65857", \
                        "0.0523781, 0.0600128, 0.0759223, 0.121044, 0.261409, 0.64868, 1.66025");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.117425, 0.123947, 0.13753, 0.16416, 0.217485, 0.340902, 0.651586", \
                        "0.120511, 0.127021, 0.140598, 0.167262, 0.221048, 0.342822, 0.65356", \
                        "0.130449, 0.136937, 0.150475, 0.177131, 0.230985, 0.352826, 0.660382", \
                        "0.158097, 0.164553, 0.178031, 0.204661, 0.25862, 0.381155, 0.691416", \
                        "0.222976, 0.229771, 0.243771, 0.270889, 0.325255, 0.447961, 0.757943", \
                        "0.332122, 0.340663, 0.35749, 0.387926, 0.445538, 0.57139, 0.882397", \
                        "0.508755, 0.519841, 0.54162, 0.579902, 0.6446, 0.773, 1.0857");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0240075, 0.0284114, 0.0385334, 0.0616801, 0.11779, 0.267242, 0.671877", \
                        "0.0240018, 0.028409, 0.0385313, 0.0616762, 0.117772, 0.267235, 0.672001", \
                        "0.0240069, 0.0284198, 0.0385453, 0.0616893, 0.117792, 0.267094, 0.671416", \
                        "0.0240396, 0.0284729, 0.0386329, 0.061743, 0.117764, 0.267259, 0.671605", \
                        "0.0268736, 0.0311358, 0.0407958, 0.063193, 0.118443, 0.267474, 0.672007", \
                        "0.0370701, 0.0416538, 0.051044, 0.0718959, 0.125449, 0.271714, 0.672629", \
                        "0.0528385, 0.0586883, 0.0699427, 0.0914939, 0.139133, 0.278137, 0.677456");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.169079, 0.176196, 0.193123, 0.234445, 0.339217, 0.614011, 1.32888", \
                        "0.174655, 0.181775, 0.198717, 0.240143, 0.345774, 0.618337, 1.33313", \
                        "0.188128, 0.195246, 0.212185, 0.253613, 0.359213, 0.632312, 1.34265", \
                        "0.220309, 0.227426, 0.244354, 0.285773, 0.391448, 0.665332, 1.38036", \
                        "0.292785, 0.2998, 0.316556, 0.357826, 0.463439, 0.737222, 1.44824", \
                        "0.421654, 0.428294, 0.444224, 0.484604, 0.589762, 0.863365, 1.57752", \
                        "0.633214, 0.639526, 0.654352, 0.693252, 0.797319, 1.07014, 1.77832");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0263977, 0.0343544, 0.0550341, 0.110426, 0.258519, 0.646789, 1.65873", \
                        "0.0263956, 0.0343443, 0.0550329, 0.11044, 0.258544, 0.646802, 1.65887", \
                        "0.0263904, 0.034346, 0.0550286, 0.110421, 0.258537, 0.646796, 1.65865", \
                        "0.0263864, 0.0343395, 0.0550168, 0.110426, 0.258551, 0.646796, 1.65875", \
                        "0.0264734, 0.0344044, 0.0550569, 0.110445, 0.258545, 0.646756, 1.65881", \
                        "0.0269933, 0.0349638, 0.0554319, 0.110509, 0.25867, 0.646966, 1.65883", \
                        "0.029916, 0.0370575, 0.0570435, 0.111256, 0.258657, 0.646741, 1.65913");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.15898, 0.163511, 0.173116, 0.193924, 0.241426, 0.361625, 0.676401", \
                        "0.163243, 0.167774, 0.177397, 0.198324, 0.246225, 0.365629, 0.676948", \
                        "0.171497, 0.176018, 0.185633, 0.206556, 0.254358, 0.37427, 0.681733", \
                        "0.188733, 0.193233, 0.202855, 0.223801, 0.271591, 0.391138, 0.702548", \
                        "0.222048, 0.226432, 0.235909, 0.256778, 0.3046, 0.424491, 0.737608", \
                        "0.269217, 0.273418, 0.282657, 0.303298, 0.350829, 0.470254, 0.783904", \
                        "0.312018, 0.315967, 0.324632, 0.344929, 0.392312, 0.511768, 0.824618");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0174754, 0.0210763, 0.0296542, 0.0509717, 0.107876, 0.262578, 0.669975", \
                        "0.0174755, 0.0210826, 0.0296349, 0.0509405, 0.107885, 0.262527, 0.670418", \
                        "0.0174829, 0.0210864, 0.029636, 0.05096, 0.107872, 0.262385, 0.670164", \
                        "0.0175312, 0.0211336, 0.0296794, 0.0509378, 0.107885, 0.262425, 0.670211", \
                        "0.0174558, 0.0210058, 0.0295534, 0.0509506, 0.108011, 0.26245, 0.669882", \
                        "0.0182458, 0.0216232, 0.0299469, 0.0510752, 0.107698, 0.261685, 0.669958", \
                        "0.021002, 0.0240109, 0.0321811, 0.0524768, 0.10838, 0.262019, 0.669017");
                }
            }
        }
    }
}
