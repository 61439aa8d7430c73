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
                    values ("0.0119408, 0.0119872, 0.0120826, 0.0122347, 0.0124108, 0.0124814, 0.0122705", \
                        "0.0118506, 0.0118976, 0.0119952, 0.0121481, 0.0122981, 0.0125453, 0.0123407", \
                        "0.0116522, 0.0116966, 0.0117874, 0.0119236, 0.0120998, 0.0124319, 0.0121013", \
                        "0.0112556, 0.0112916, 0.0113647, 0.0114869, 0.0116429, 0.011558, 0.0113336", \
                        "0.0109505, 0.0109759, 0.0110297, 0.0111323, 0.0113175, 0.0114122, 0.0110438", \
                        "0.0109056, 0.0109207, 0.0109548, 0.0110268, 0.0111393, 0.0111818, 0.0117764", \
                        "0.0113969, 0.0114049, 0.0114353, 0.0114871, 0.0115759, 0.01181, 0.0117521");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0163419, 0.0164208, 0.0164981, 0.0165665, 0.0167543, 0.0164413, 0.0164332", \
                        "0.0162746, 0.0163375, 0.016437, 0.016525, 0.0165617, 0.016539, 0.0163413", \
                        "0.0161454, 0.0162022, 0.016296, 0.0164142, 0.0164814, 0.0165814, 0.0167161", \
                        "0.0159563, 0.0160017, 0.0160873, 0.0162013, 0.0162852, 0.0163249, 0.0159601", \
                        "0.0158074, 0.0158413, 0.0159089, 0.0160125, 0.0161299, 0.0161534, 0.0163506", \
                        "0.0158821, 0.0158973, 0.0159414, 0.0160274, 0.016145, 0.0162462, 0.0165639", \
                        "0.0164542, 0.0164607, 0.0164712, 0.0165249, 0.0166113, 0.0167437, 0.0170978");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0129243, 0.0129726, 0.0130749, 0.013233, 0.0133605, 0.0136118, 0.0131903", \
                        "0.012865, 0.0129128, 0.0130093, 0.01317, 0.0132952, 0.0134471, 0.0132875", \
                        "0.0126937, 0.0127386, 0.0128348, 0.0129791, 0.0131317, 0.0133742, 0.0131147", \
                        "0.0122671, 0.0123071, 0.0123881, 0.0125204, 0.012676, 0.012503, 0.0121229", \
                        "0.0119002, 0.0119301, 0.0119934, 0.0121079, 0.0122936, 0.0123788, 0.0120977", \
                        "0.0117139, 0.0117312, 0.0117723, 0.0118554, 0.0119938, 0.0120296, 0.0127196", \
                        "0.0119325, 0.0119427, 0.0119768, 0.0120369, 0.0121385, 0.0124004, 0.0122885");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0179869, 0.018061, 0.0181421, 0.0182623, 0.0183927, 0.0183174, 0.0192054", \
                        "0.017928, 0.017992, 0.0180933, 0.0182177, 0.0183098, 0.0182182, 0.0187025", \
                        "0.0178558, 0.0179125, 0.0180131, 0.0181549, 0.018242, 0.0183102, 0.0189498", \
                        "0.0177853, 0.0178328, 0.017925, 0.0180573, 0.0181678, 0.0183382, 0.0181626", \
                        "0.0177101, 0.0177435, 0.0178161, 0.0179358, 0.0180633, 0.018137, 0.017876", \
                        "0.0177758, 0.0177906, 0.0178388, 0.0179367, 0.0180777, 0.0182115, 0.0174998", \
                        "0.0182633, 0.018259, 0.0182794, 0.0183353, 0.0184513, 0.0185366, 0.018612");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0828645, 0.090706, 0.10889, 0.151761, 0.25849, 0.531503, 1.24339", \
                        "0.0870711, 0.0949128, 0.113098, 0.15602, 0.262882, 0.535526, 1.24651", \
                        "0.0972205, 0.105046, 0.123177, 0.166029, 0.273066, 0.546228, 1.25596", \
                        "0.120644, 0.128456, 0.146526, 0.189288, 0.296371, 0.56941, 1.27922", \
                        "0.156446, 0.164814, 0.183661, 0.227216, 0.334613, 0.608222, 1.31846", \
                        "0.197727, 0.207577, 0.228301, 0.272979, 0.380911, 0.655448, 1.36684", \
                        "0.223844, 0.237079, 0.263393, 0.313006, 0.421965, 0.695912, 1.4085");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0276318, 0.0356506, 0.0564528, 0.11232, 0.259918, 0.646764, 1.65879", \
                        "0.0276282, 0.0356468, 0.056466, 0.112325, 0.259921, 0.646812, 1.65888", \
                        "0.0276285, 0.0356524, 0.0564829, 0.112332, 0.259934, 0.646848, 1.65878", \
                        "0.0281634, 0.0360866, 0.0567548, 0.112416, 0.259892, 0.646826, 1.65876", \
                        "0.0316171, 0.0393329, 0.0594878, 0.11433, 0.260461, 0.646789, 1.65881", \
                        "0.0401855, 0.0472732, 0.0655629, 0.117451, 0.262392, 0.647984, 1.65884", \
                        "0.0566205, 0.0644453, 0.0821137, 0.128019, 0.265088, 0.648862, 1.6604");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0848108, 0.0902172, 0.101565, 0.12458, 0.173871, 0.294073, 0.605605", \
                        "0.0900447, 0.0954542, 0.106818, 0.129902, 0.179733, 0.298697, 0.611148", \
                        "0.102946, 0.108337, 0.119684, 0.142803, 0.192663, 0.312198, 0.620143", \
                        "0.13449, 0.139842, 0.15116, 0.17433, 0.224371, 0.344439, 0.653465", \
                        "0.201, 0.207124, 0.219582, 0.243994, 0.294678, 0.414865, 0.724609", \
                        "0.310162, 0.318358, 0.334495, 0.363738, 0.418773, 0.540707, 0.851307", \
                        "0.486982, 0.498077, 0.520017, 0.558824, 0.62421, 0.750136, 1.06073");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0187722, 0.0226139, 0.0317407, 0.0539497, 0.110301, 0.262535, 0.669746", \
                        "0.0187758, 0.0226163, 0.0317427, 0.053994, 0.110333, 0.262582, 0.669895", \
                        "0.0187902, 0.0226416, 0.0317961, 0.0539652, 0.110381, 0.262639, 0.669719", \
                        "0.0189165, 0.0227817, 0.0319237, 0.0540521, 0.110386, 0.262775, 0.66993", \
                        "0.023258, 0.0269634, 0.0355515, 0.0566006, 0.111227, 0.262763, 0.669735", \
                        "0.0334518, 0.0378748, 0.0470361, 0.0672344, 0.118597, 0.265501, 0.670017", \
                        "0.0496183, 0.0554488, 0.0670419, 0.089405, 0.136027, 0.271985, 0.672223");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.088275, 0.0961168, 0.114302, 0.157177, 0.263938, 0.537235, 1.24897", \
                        "0.0925456, 0.10039, 0.11859, 0.161577, 0.268722, 0.541457, 1.25308", \
                        "0.101407, 0.109241, 0.127405, 0.170331, 0.277421, 0.55078, 1.25951", \
                        "0.120886, 0.128717, 0.146833, 0.189665, 0.296765, 0.569843, 1.28077", \
                        "0.154113, 0.162468, 0.181327, 0.224815, 0.332148, 0.6057, 1.31684", \
                        "0.196132, 0.205724, 0.226291, 0.271115, 0.379069, 0.653214, 1.36414", \
                        "0.226397, 0.238956, 0.264353, 0.313589, 0.422979, 0.696946, 1.40897");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0276288, 0.0356469, 0.0564504, 0.112315, 0.259952, 0.646764, 1.65887", \
                        "0.0276324, 0.0356515, 0.0564656, 0.1123, 0.259933, 0.646805, 1.65886", \
                        "0.0276261, 0.0356536, 0.0564658, 0.112329, 0.259926, 0.64682, 1.65881", \
                        "0.0280089, 0.0359556, 0.0566674, 0.112372, 0.259891, 0.64683, 1.65874", \
                        "0.030895, 0.0387541, 0.0590497, 0.113898, 0.260303, 0.646819, 1.65878", \
                        "0.0376597, 0.0451434, 0.0644094, 0.11709, 0.261844, 0.647505, 1.65882", \
                        "0.0525878, 0.0603005, 0.0785663, 0.126454, 0.264891, 0.648326, 1.65978");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0958699, 0.10132, 0.11276, 0.135882, 0.185212, 0.306003, 0.616445", \
                        "0.101268, 0.106721, 0.118181, 0.141395, 0.191498, 0.310403, 0.622857", \
                        "0.114443, 0.119887, 0.131337, 0.154587, 0.204697, 0.324417, 0.63254", \
                        "0.14619, 0.151606, 0.163023, 0.186296, 0.236558, 0.356966, 0.666489", \
                        "0.216466, 0.222382, 0.234509, 0.258468, 0.309126, 0.42958, 0.739578", \
                        "0.33506, 0.342897, 0.35841, 0.386694, 0.441134, 0.563162, 0.873862", \
                        "0.526713, 0.537556, 0.558786, 0.596122, 0.659816, 0.78527, 1.09586");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0192464, 0.0230627, 0.0321202, 0.0542354, 0.110804, 0.26316, 0.66951", \
                        "0.0192554, 0.0230671, 0.0321238, 0.0542759, 0.110789, 0.263135, 0.669879", \
                        "0.0192678, 0.0230878, 0.0321596, 0.0542685, 0.110763, 0.263181, 0.670155", \
                        "0.0193442, 0.0231658, 0.0322445, 0.0543207, 0.110765, 0.263068, 0.669898", \
                        "0.0224361, 0.0260753, 0.0346339, 0.0558457, 0.111384, 0.263231, 0.669593", \
                        "0.032429, 0.0365014, 0.0452141, 0.0653414, 0.117656, 0.265492, 0.670095", \
                        "0.0487824, 0.0538915, 0.06475, 0.0860714, 0.13328, 0.271285, 0.671925");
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
                    values ("0.0163419, 0.0164056, 0.0164678, 0.0165592, 0.0167786, 0.0163928, 0.0168326", \
                        "0.0162746, 0.016325, 0.016407, 0.016516, 0.0166158, 0.0168356, 0.0169559", \
                        "0.0161454, 0.0161916, 0.0162766, 0.0164104, 0.0165286, 0.0168761, 0.0157481", \
                        "0.0159563, 0.016001, 0.0160868, 0.016217, 0.0163244, 0.0162704, 0.0163367", \
                        "0.0158074, 0.0158517, 0.0159334, 0.0160525, 0.016189, 0.0162533, 0.0162278", \
                        "0.0158821, 0.0159172, 0.0159899, 0.0161003, 0.0162185, 0.0162443, 0.0159344", \
                        "0.0164542, 0.0164842, 0.0165572, 0.016648, 0.0167823, 0.0169121, 0.0165761");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0119408, 0.0119978, 0.0121049, 0.0122511, 0.012383, 0.0126042, 0.0122376", \
                        "0.0118506, 0.0119083, 0.0120182, 0.0121637, 0.0122916, 0.0125885, 0.0119509", \
                        "0.0116522, 0.0117082, 0.0118188, 0.0119591, 0.0120927, 0.0121952, 0.0117489", \
                        "0.0112556, 0.0113112, 0.0114168, 0.0115597, 0.0116891, 0.0116325, 0.0115213", \
                        "0.0109505, 0.0110028, 0.011108, 0.0112521, 0.0113737, 0.011494, 0.0110114", \
                        "0.0109056, 0.0109536, 0.0110481, 0.0111858, 0.0113175, 0.0113885, 0.0122223", \
                        "0.0113969, 0.0114476, 0.0115429, 0.0116682, 0.0118016, 0.0119157, 0.0120632");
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
                    values ("0.0179869, 0.0180463, 0.0181005, 0.0182117, 0.0183811, 0.0181794, 0.0183375", \
                        "0.017928, 0.0179771, 0.0180516, 0.0181646, 0.0182726, 0.0182397, 0.0185346", \
                        "0.0178558, 0.0178994, 0.0179779, 0.0181109, 0.0182324, 0.0183621, 0.0172917", \
                        "0.0177853, 0.0178289, 0.01791, 0.0180389, 0.0181834, 0.0183765, 0.0183042", \
                        "0.0177101, 0.0177526, 0.0178324, 0.0179541, 0.0180873, 0.0181875, 0.0183051", \
                        "0.0177758, 0.0178148, 0.0178922, 0.0180108, 0.0181441, 0.0182864, 0.0185778", \
                        "0.0182633, 0.0183054, 0.018358, 0.0184788, 0.0186246, 0.0187013, 0.0188577");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0129243, 0.0129823, 0.013098, 0.0132465, 0.0133616, 0.0136467, 0.0132373", \
                        "0.012865, 0.0129226, 0.0130325, 0.0131855, 0.0132615, 0.0134997, 0.0129784", \
                        "0.0126937, 0.0127496, 0.0128603, 0.0129998, 0.0131429, 0.0131854, 0.0127075", \
                        "0.0122671, 0.0123229, 0.0124285, 0.0125719, 0.0126974, 0.0125705, 0.0122524", \
                        "0.0119002, 0.0119538, 0.0120598, 0.0122026, 0.0123323, 0.0124365, 0.0119846", \
                        "0.0117139, 0.0117609, 0.0118588, 0.0119958, 0.0121224, 0.0122063, 0.0130331", \
                        "0.0119325, 0.0119739, 0.0120773, 0.0122033, 0.0123329, 0.0124427, 0.0126251");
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
                    values ("0.153439, 0.160994, 0.17859, 0.220586, 0.325919, 0.600159, 1.31331", \
                        "0.158719, 0.166276, 0.183882, 0.225933, 0.331821, 0.604575, 1.32048", \
                        "0.171621, 0.179178, 0.196785, 0.238853, 0.344727, 0.618104, 1.32837", \
                        "0.203036, 0.210591, 0.228192, 0.270255, 0.376207, 0.649791, 1.36024", \
                        "0.272386, 0.279946, 0.297534, 0.339567, 0.445513, 0.718917, 1.42932", \
                        "0.392979, 0.400617, 0.418282, 0.460248, 0.566022, 0.83977, 1.55047", \
                        "0.590152, 0.598145, 0.616269, 0.658457, 0.764364, 1.03772, 1.74919");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0258857, 0.0337668, 0.0543885, 0.109848, 0.258097, 0.64643, 1.65856", \
                        "0.0258833, 0.0337696, 0.0543871, 0.109856, 0.258101, 0.646426, 1.65852", \
                        "0.0258863, 0.03377, 0.054383, 0.109842, 0.258054, 0.646408, 1.65834", \
                        "0.0258887, 0.0337776, 0.0543886, 0.109852, 0.258078, 0.64639, 1.65832", \
                        "0.0260909, 0.0339272, 0.0544987, 0.109895, 0.258059, 0.646412, 1.65859", \
                        "0.0271021, 0.0347321, 0.0550702, 0.109978, 0.25794, 0.64644, 1.65852", \
                        "0.0295713, 0.0374668, 0.0571468, 0.111055, 0.258153, 0.646018, 1.65825");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.153239, 0.158183, 0.168649, 0.190211, 0.238121, 0.358272, 0.670069", \
                        "0.157447, 0.162392, 0.172868, 0.194487, 0.242505, 0.362062, 0.673895", \
                        "0.166982, 0.171923, 0.182393, 0.204028, 0.252178, 0.371994, 0.681262", \
                        "0.188638, 0.193578, 0.20405, 0.225703, 0.273903, 0.3935, 0.704081", \
                        "0.224999, 0.229931, 0.2404, 0.262114, 0.310397, 0.430488, 0.741843", \
                        "0.272011, 0.276992, 0.287533, 0.309237, 0.357411, 0.477245, 0.789998", \
                        "0.313206, 0.318456, 0.329373, 0.351521, 0.399958, 0.519879, 0.83181");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0174756, 0.0210098, 0.0295695, 0.0509856, 0.107964, 0.262588, 0.669985", \
                        "0.017478, 0.0210086, 0.0295917, 0.0509703, 0.107957, 0.262602, 0.670389", \
                        "0.0174913, 0.0210263, 0.0296019, 0.0510036, 0.107928, 0.262486, 0.670155", \
                        "0.0175309, 0.0210607, 0.0296264, 0.0510218, 0.10798, 0.26239, 0.670157", \
                        "0.0175637, 0.0210715, 0.0296728, 0.0510802, 0.107995, 0.262595, 0.670153", \
                        "0.0181288, 0.0217213, 0.0300577, 0.0511829, 0.107837, 0.262025, 0.670172", \
                        "0.0208981, 0.0243405, 0.0319263, 0.0525331, 0.108421, 0.262228, 0.669682");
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
                    values ("0.169079, 0.176702, 0.194394, 0.236449, 0.341621, 0.616666, 1.33236", \
                        "0.174655, 0.182281, 0.199987, 0.242136, 0.348168, 0.620981, 1.3359", \
                        "0.188128, 0.195751, 0.213458, 0.255627, 0.361639, 0.634973, 1.34547", \
                        "0.220309, 0.227928, 0.245628, 0.287801, 0.393895, 0.667777, 1.38271", \
                        "0.292785, 0.3004, 0.318086, 0.360252, 0.466373, 0.740249, 1.45168", \
                        "0.421654, 0.429335, 0.447068, 0.489205, 0.595355, 0.869283, 1.58269", \
                        "0.633214, 0.641164, 0.659216, 0.701498, 0.807562, 1.08133, 1.78949");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0263977, 0.0343172, 0.0549546, 0.110393, 0.258532, 0.6468, 1.65867", \
                        "0.0263956, 0.0343205, 0.0549604, 0.110381, 0.258538, 0.646801, 1.65886", \
                        "0.0263904, 0.0343052, 0.0549502, 0.110389, 0.258507, 0.64681, 1.65867", \
                        "0.0263864, 0.0343003, 0.0549576, 0.110386, 0.258488, 0.646772, 1.65876", \
                        "0.0264734, 0.0343628, 0.0549834, 0.110381, 0.258538, 0.646793, 1.65876", \
                        "0.0269933, 0.0348514, 0.0552894, 0.110463, 0.258661, 0.646864, 1.65876", \
                        "0.029916, 0.03676, 0.0567844, 0.111236, 0.258634, 0.646821, 1.65916");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.15898, 0.163926, 0.174395, 0.195938, 0.243865, 0.36421, 0.679497", \
                        "0.163243, 0.168192, 0.178679, 0.200339, 0.248656, 0.368222, 0.67934", \
                        "0.171497, 0.17644, 0.186916, 0.208563, 0.256783, 0.376873, 0.684506", \
                        "0.188733, 0.193674, 0.204148, 0.2258, 0.274001, 0.393739, 0.705672", \
                        "0.222048, 0.22697, 0.237394, 0.259051, 0.307311, 0.427386, 0.739974", \
                        "0.269217, 0.274209, 0.284749, 0.306428, 0.354553, 0.474239, 0.787202", \
                        "0.312018, 0.317339, 0.328182, 0.350276, 0.398712, 0.518608, 0.830802");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0174754, 0.0210104, 0.0295745, 0.0509679, 0.107916, 0.262513, 0.669935", \
                        "0.0174755, 0.0209988, 0.0295826, 0.0509924, 0.107974, 0.262434, 0.670377", \
                        "0.0174829, 0.0210126, 0.0295863, 0.0509788, 0.107968, 0.262445, 0.67026", \
                        "0.0175312, 0.0210566, 0.0296294, 0.0510205, 0.107982, 0.262403, 0.670084", \
                        "0.0174558, 0.0209506, 0.0295296, 0.0510001, 0.108052, 0.262471, 0.670039", \
                        "0.0182458, 0.0214988, 0.0300936, 0.0510752, 0.107612, 0.261663, 0.670045", \
                        "0.021002, 0.0238987, 0.0319816, 0.0523921, 0.108301, 0.262076, 0.669308");
                }
            }
        }
    }
}
