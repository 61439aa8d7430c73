library ("utfa__ss_n40C_1v60") {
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
    nom_temperature : -40;
    nom_voltage : 1.60;
    operating_conditions ("ss_n40C_1v60") {
        process : 1;
        temperature : -40;
        voltage : 1.60;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.60);
    voltage_map ("VPWR", 1.60);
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
        cell_leakage_power : 0.00100488;
        leakage_power () {
            value : 0.000803442;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0011982;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.000811202;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.00120666;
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
            capacitance : 0.00379304;
            rise_capacitance : 0.00376705;
            fall_capacitance : 0.00381903;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00424663;
            rise_capacitance : 0.00425641;
            fall_capacitance : 0.00423684;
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
                    values ("0.00927296, 0.00934336, 0.00946778, 0.00963057, 0.00976987, 0.00990768, 0.0101176", \
                        "0.00925472, 0.00932448, 0.00944978, 0.00960985, 0.00974099, 0.00978608, 0.00997679", \
                        "0.00919232, 0.00926064, 0.00938258, 0.00953969, 0.00967115, 0.00973488, 0.00990079", \
                        "0.0089928, 0.00905608, 0.00916762, 0.00931481, 0.00946195, 0.00961008, 0.00957599", \
                        "0.00873616, 0.0087952, 0.00889921, 0.00903841, 0.00918227, 0.00927088, 0.00928879", \
                        "0.00852304, 0.0085792, 0.00867465, 0.00880305, 0.00893763, 0.00904368, 0.00905599", \
                        "0.00834208, 0.00840039, 0.00849769, 0.00861369, 0.00873955, 0.00886367, 0.00904319");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0124533, 0.0125181, 0.012647, 0.0127743, 0.012786, 0.0129221, 0.012824", \
                        "0.0124274, 0.0124946, 0.0126159, 0.0127477, 0.0127882, 0.0128813, 0.0129112", \
                        "0.0123638, 0.0124287, 0.0125463, 0.0126804, 0.012789, 0.0127997, 0.0127424", \
                        "0.01228, 0.0123435, 0.0124545, 0.0125893, 0.0126921, 0.0127557, 0.0126576", \
                        "0.012177, 0.0122346, 0.0123382, 0.0124739, 0.0125835, 0.0126109, 0.0126", \
                        "0.0120594, 0.0121149, 0.0122106, 0.0123449, 0.0124676, 0.0125197, 0.0125056", \
                        "0.0119357, 0.0119994, 0.0120795, 0.0122053, 0.0123444, 0.0124317, 0.0125728");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00986344, 0.00993512, 0.0100619, 0.0102379, 0.0103474, 0.0104309, 0.01074", \
                        "0.0098556, 0.00992568, 0.0100487, 0.0102044, 0.0103505, 0.0104389, 0.010592", \
                        "0.00981104, 0.00988024, 0.0100046, 0.0101641, 0.0103019, 0.0103685, 0.010432", \
                        "0.00961864, 0.00968408, 0.0098005, 0.00995489, 0.0101034, 0.0102821, 0.010048", \
                        "0.00935376, 0.00941496, 0.00952345, 0.00966881, 0.00981027, 0.00988528, 0.00983919", \
                        "0.00913624, 0.00919392, 0.00929281, 0.00942665, 0.00956739, 0.00966608, 0.00964239", \
                        "0.00896824, 0.00902519, 0.00910745, 0.00923193, 0.00936115, 0.00948447, 0.00971679");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0134529, 0.0135168, 0.0136468, 0.0137897, 0.013798, 0.0140173, 0.013984", \
                        "0.0134396, 0.0135054, 0.0136272, 0.0137692, 0.0138471, 0.0139525, 0.0141224", \
                        "0.013417, 0.0134812, 0.0136001, 0.013744, 0.0138688, 0.0138949, 0.01404", \
                        "0.013392, 0.0134552, 0.0135688, 0.0137109, 0.0138315, 0.0138909, 0.013848", \
                        "0.0133958, 0.0134538, 0.0135587, 0.0136996, 0.0138228, 0.0139061, 0.0139048", \
                        "0.0133737, 0.013427, 0.0135227, 0.0136615, 0.0138039, 0.0138637, 0.013956", \
                        "0.0133115, 0.0133489, 0.0134388, 0.0135805, 0.0137318, 0.0138469, 0.0139632");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.128356, 0.141372, 0.173264, 0.252842, 0.454233, 0.972941, 2.32243", \
                        "0.13385, 0.146869, 0.178768, 0.258429, 0.460054, 0.977506, 2.32799", \
                        "0.146747, 0.159754, 0.191606, 0.271217, 0.473054, 0.991181, 2.33845", \
                        "0.176828, 0.189754, 0.221443, 0.300884, 0.502883, 1.02189, 2.37039", \
                        "0.24201, 0.255115, 0.286855, 0.366151, 0.568124, 1.08774, 2.43704", \
                        "0.350793, 0.364424, 0.396994, 0.477307, 0.679973, 1.19957, 2.55109", \
                        "0.525419, 0.540412, 0.574568, 0.655465, 0.85845, 1.37967, 2.73096");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0445036, 0.059336, 0.0984771, 0.202305, 0.471411, 1.17426, 3.01062", \
                        "0.0445048, 0.0593349, 0.0984808, 0.202316, 0.471417, 1.17425, 3.01068", \
                        "0.044505, 0.0593375, 0.0984891, 0.202311, 0.471402, 1.17427, 3.01061", \
                        "0.0445593, 0.0593945, 0.0985227, 0.202297, 0.471369, 1.17426, 3.01067", \
                        "0.0459214, 0.060519, 0.0990982, 0.202363, 0.471316, 1.17426, 3.01067", \
                        "0.0491929, 0.0636625, 0.102027, 0.205167, 0.472548, 1.17427, 3.01064", \
                        "0.0578624, 0.071319, 0.107711, 0.207689, 0.474958, 1.17638, 3.01061");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.151783, 0.159035, 0.174142, 0.204419, 0.268669, 0.419642, 0.808258", \
                        "0.158662, 0.165924, 0.181063, 0.211446, 0.275478, 0.425317, 0.815146", \
                        "0.175158, 0.182416, 0.197562, 0.228004, 0.292245, 0.441983, 0.826571", \
                        "0.215327, 0.222561, 0.23769, 0.268164, 0.332548, 0.483165, 0.869152", \
                        "0.310942, 0.318141, 0.333255, 0.363801, 0.428335, 0.579215, 0.967784", \
                        "0.530645, 0.538314, 0.554107, 0.585233, 0.650128, 0.801096, 1.18892", \
                        "0.967792, 0.978323, 0.999373, 1.03787, 1.10917, 1.26246, 1.65135");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0267014, 0.0317562, 0.0435932, 0.0716097, 0.140545, 0.327026, 0.830583", \
                        "0.0267043, 0.0317522, 0.0435819, 0.0715929, 0.140631, 0.326972, 0.830318", \
                        "0.0267098, 0.031761, 0.0435962, 0.0715997, 0.140631, 0.327014, 0.830507", \
                        "0.0267419, 0.0318082, 0.0436382, 0.0716202, 0.140583, 0.327063, 0.830702", \
                        "0.0269147, 0.0320061, 0.04381, 0.0717202, 0.140629, 0.326975, 0.830333", \
                        "0.030033, 0.0349161, 0.0461041, 0.0730229, 0.141076, 0.327109, 0.83034", \
                        "0.0446446, 0.050525, 0.0629875, 0.0894884, 0.151858, 0.330572, 0.830829");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.135138, 0.148158, 0.180072, 0.259751, 0.461232, 0.979933, 2.33006", \
                        "0.141132, 0.154152, 0.186064, 0.265798, 0.467273, 0.985066, 2.33455", \
                        "0.153697, 0.166713, 0.198607, 0.278318, 0.480308, 0.999676, 2.34426", \
                        "0.181307, 0.194272, 0.226049, 0.305629, 0.507676, 1.02669, 2.37563", \
                        "0.241949, 0.255022, 0.286784, 0.366191, 0.568215, 1.08763, 2.43781", \
                        "0.352945, 0.366603, 0.399186, 0.479322, 0.681689, 1.20122, 2.5522", \
                        "0.541149, 0.556104, 0.590343, 0.671421, 0.874261, 1.39474, 2.74581");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0445049, 0.059335, 0.0984848, 0.202313, 0.471414, 1.17425, 3.0106", \
                        "0.0445048, 0.059335, 0.0984792, 0.202324, 0.471429, 1.17427, 3.0107", \
                        "0.0445041, 0.0593345, 0.0984867, 0.202318, 0.471406, 1.17423, 3.0106", \
                        "0.0445309, 0.0593648, 0.0985051, 0.202292, 0.471378, 1.17425, 3.01064", \
                        "0.045593, 0.0602255, 0.0989345, 0.202328, 0.471307, 1.17426, 3.01067", \
                        "0.048802, 0.0633121, 0.1017, 0.20437, 0.472034, 1.17426, 3.01065", \
                        "0.0562574, 0.0702158, 0.10686, 0.207243, 0.474045, 1.17548, 3.01067");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.171679, 0.178983, 0.194196, 0.224636, 0.288842, 0.440233, 0.829574", \
                        "0.178654, 0.185966, 0.20121, 0.231766, 0.296083, 0.446035, 0.835643", \
                        "0.19557, 0.202883, 0.218136, 0.24875, 0.313312, 0.463334, 0.848054", \
                        "0.236166, 0.243468, 0.25871, 0.28935, 0.354055, 0.505092, 0.89074", \
                        "0.332007, 0.339274, 0.354483, 0.385154, 0.45, 0.601236, 0.989809", \
                        "0.554289, 0.561692, 0.577047, 0.607911, 0.672963, 0.824344, 1.21198", \
                        "1.00862, 1.01855, 1.03843, 1.07527, 1.14536, 1.29855, 1.6884");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0272103, 0.0322409, 0.0440078, 0.0719987, 0.141163, 0.327573, 0.831055", \
                        "0.0272113, 0.0322423, 0.0440027, 0.0719926, 0.141108, 0.327519, 0.831092", \
                        "0.0272138, 0.032245, 0.0440072, 0.0719955, 0.141126, 0.327641, 0.830966", \
                        "0.0272255, 0.0322639, 0.0440225, 0.07199, 0.141188, 0.3277, 0.830675", \
                        "0.0273355, 0.0323947, 0.0441432, 0.0720417, 0.141232, 0.327591, 0.831124", \
                        "0.028661, 0.0335265, 0.0449867, 0.0724966, 0.141371, 0.327773, 0.831133", \
                        "0.0418383, 0.0472182, 0.059285, 0.0858558, 0.14993, 0.330406, 0.831267");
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
                    values ("0.00486123, 0.00493191, 0.00505934, 0.00527602, 0.00543286, 0.00561423, 0.00579999", \
                        "0.00481398, 0.00488266, 0.00501211, 0.00520194, 0.00538102, 0.00543919, 0.00566399", \
                        "0.00475315, 0.00482071, 0.00494515, 0.00512882, 0.00531686, 0.00543487, 0.00577119", \
                        "0.00464625, 0.0047045, 0.0048112, 0.00497858, 0.00518678, 0.00537295, 0.00532479", \
                        "0.00447992, 0.00453023, 0.00462307, 0.0047725, 0.00498006, 0.00517055, 0.00529279", \
                        "0.00430709, 0.0043507, 0.00443043, 0.00456066, 0.0047479, 0.00498287, 0.00496639", \
                        "0.00416923, 0.00420537, 0.0042771, 0.00438514, 0.00454966, 0.00475839, 0.00484319");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0153904, 0.0154632, 0.0156399, 0.0158348, 0.0157459, 0.0159794, 0.0156777", \
                        "0.0153005, 0.0153761, 0.0155308, 0.0157053, 0.0157506, 0.0158766, 0.0159404", \
                        "0.0151465, 0.0152182, 0.0153637, 0.0155368, 0.0156561, 0.0156313, 0.0156703", \
                        "0.0149884, 0.0150617, 0.0152002, 0.01537, 0.0154893, 0.0155327, 0.0154328", \
                        "0.0148817, 0.014952, 0.0150811, 0.0152449, 0.0153623, 0.0154268, 0.0153705", \
                        "0.0147911, 0.0148517, 0.0149641, 0.0151196, 0.0152634, 0.0153518, 0.0153473", \
                        "0.0147021, 0.0147553, 0.0148517, 0.0149946, 0.0151545, 0.0152711, 0.0153407");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0124533, 0.0125181, 0.012647, 0.0127743, 0.012786, 0.0129221, 0.012824", \
                        "0.0124274, 0.0124946, 0.0126159, 0.0127477, 0.0127882, 0.0128813, 0.0129112", \
                        "0.0123638, 0.0124287, 0.0125463, 0.0126804, 0.012789, 0.0127997, 0.0127424", \
                        "0.01228, 0.0123435, 0.0124545, 0.0125893, 0.0126921, 0.0127557, 0.0126576", \
                        "0.012177, 0.0122346, 0.0123382, 0.0124739, 0.0125835, 0.0126109, 0.0126", \
                        "0.0120594, 0.0121149, 0.0122106, 0.0123449, 0.0124676, 0.0125197, 0.0125056", \
                        "0.0119357, 0.0119994, 0.0120795, 0.0122053, 0.0123444, 0.0124317, 0.0125728");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00927296, 0.00934336, 0.00946778, 0.00963057, 0.00976987, 0.00990768, 0.0101176", \
                        "0.00925472, 0.00932448, 0.00944978, 0.00960985, 0.00974099, 0.00978608, 0.00997679", \
                        "0.00919232, 0.00926064, 0.00938258, 0.00953969, 0.00967115, 0.00973488, 0.00990079", \
                        "0.0089928, 0.00905608, 0.00916762, 0.00931481, 0.00946195, 0.00961008, 0.00957599", \
                        "0.00873616, 0.0087952, 0.00889921, 0.00903841, 0.00918227, 0.00927088, 0.00928879", \
                        "0.00852304, 0.0085792, 0.00867465, 0.00880305, 0.00893763, 0.00904368, 0.00905599", \
                        "0.00834208, 0.00840039, 0.00849769, 0.00861369, 0.00873955, 0.00886367, 0.00904319");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00348982, 0.00356462, 0.00369701, 0.00389714, 0.00398982, 0.00406079, 0.00412638", \
                        "0.00348118, 0.00355393, 0.00368918, 0.00386514, 0.00398214, 0.00398879, 0.00407518", \
                        "0.00342328, 0.00349142, 0.00361465, 0.0037853, 0.00392774, 0.00395423, 0.00408318", \
                        "0.00324649, 0.0033018, 0.00340312, 0.00355954, 0.00373046, 0.00383935, 0.00375358", \
                        "0.00299569, 0.0030414, 0.00312424, 0.00325778, 0.00343174, 0.00360303, 0.00362398", \
                        "0.00275848, 0.00279493, 0.00286356, 0.0029733, 0.00312934, 0.00328255, 0.00310558", \
                        "0.00258884, 0.00261093, 0.00267249, 0.00275906, 0.0028903, 0.00305679, 0.00308318");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.014245, 0.0143159, 0.0144829, 0.0146552, 0.0145587, 0.0147651, 0.0146559", \
                        "0.0141275, 0.0142021, 0.0143524, 0.0145162, 0.0145389, 0.0146358, 0.0146657", \
                        "0.0139414, 0.0140126, 0.014155, 0.0143208, 0.0144278, 0.0144058, 0.0143704", \
                        "0.0137525, 0.0138239, 0.0139587, 0.0141213, 0.0142301, 0.0142551, 0.0141437", \
                        "0.0136154, 0.0136816, 0.0138008, 0.0139538, 0.0140677, 0.0141252, 0.0141202", \
                        "0.0134791, 0.0135331, 0.0136332, 0.0137758, 0.013922, 0.0140166, 0.0140187", \
                        "0.013357, 0.0134079, 0.0134879, 0.013619, 0.0137753, 0.0139048, 0.0139901");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0134529, 0.0135168, 0.0136468, 0.0137897, 0.013798, 0.0140173, 0.013984", \
                        "0.0134396, 0.0135054, 0.0136272, 0.0137692, 0.0138471, 0.0139525, 0.0141224", \
                        "0.013417, 0.0134812, 0.0136001, 0.013744, 0.0138688, 0.0138949, 0.01404", \
                        "0.013392, 0.0134552, 0.0135688, 0.0137109, 0.0138315, 0.0138909, 0.013848", \
                        "0.0133958, 0.0134538, 0.0135587, 0.0136996, 0.0138228, 0.0139061, 0.0139048", \
                        "0.0133737, 0.013427, 0.0135227, 0.0136615, 0.0138039, 0.0138637, 0.013956", \
                        "0.0133115, 0.0133489, 0.0134388, 0.0135805, 0.0137318, 0.0138469, 0.0139632");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00986344, 0.00993512, 0.0100619, 0.0102379, 0.0103474, 0.0104309, 0.01074", \
                        "0.0098556, 0.00992568, 0.0100487, 0.0102044, 0.0103505, 0.0104389, 0.010592", \
                        "0.00981104, 0.00988024, 0.0100046, 0.0101641, 0.0103019, 0.0103685, 0.010432", \
                        "0.00961864, 0.00968408, 0.0098005, 0.00995489, 0.0101034, 0.0102821, 0.010048", \
                        "0.00935376, 0.00941496, 0.00952345, 0.00966881, 0.00981027, 0.00988528, 0.00983919", \
                        "0.00913624, 0.00919392, 0.00929281, 0.00942665, 0.00956739, 0.00966608, 0.00964239", \
                        "0.00896824, 0.00902519, 0.00910745, 0.00923193, 0.00936115, 0.00948447, 0.00971679");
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
                    values ("0.118294, 0.131116, 0.162584, 0.241137, 0.441336, 0.960362, 2.31062", \
                        "0.124064, 0.13689, 0.168375, 0.247037, 0.447461, 0.965062, 2.31641", \
                        "0.13743, 0.150251, 0.181695, 0.260321, 0.461, 0.97949, 2.3269", \
                        "0.167787, 0.180513, 0.211779, 0.290237, 0.491145, 1.01052, 2.3593", \
                        "0.23057, 0.243555, 0.274912, 0.353222, 0.554163, 1.07395, 2.42398", \
                        "0.333944, 0.347086, 0.378784, 0.457726, 0.65945, 1.17944, 2.53031", \
                        "0.499276, 0.513235, 0.545601, 0.624176, 0.825443, 1.34711, 2.69873");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0425246, 0.0573131, 0.0962441, 0.199299, 0.469543, 1.17421, 3.01063", \
                        "0.0425415, 0.0573253, 0.0962503, 0.199293, 0.469532, 1.17424, 3.01055", \
                        "0.0425576, 0.0573417, 0.0962643, 0.199302, 0.469542, 1.1742, 3.01064", \
                        "0.0425684, 0.0573505, 0.0962733, 0.199295, 0.469539, 1.17419, 3.01067", \
                        "0.0438152, 0.0584398, 0.0969109, 0.199376, 0.469532, 1.17419, 3.01067", \
                        "0.0458589, 0.0603412, 0.0987132, 0.201715, 0.47084, 1.17428, 3.01066", \
                        "0.052539, 0.0660668, 0.102222, 0.202465, 0.472465, 1.17658, 3.01076");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.251088, 0.260292, 0.278984, 0.314781, 0.385389, 0.541526, 0.931714", \
                        "0.256829, 0.266035, 0.28475, 0.320637, 0.391185, 0.545914, 0.936886", \
                        "0.27162, 0.2808, 0.299484, 0.335391, 0.406092, 0.561496, 0.945835", \
                        "0.309299, 0.318472, 0.337142, 0.373057, 0.443902, 0.599713, 0.986749", \
                        "0.397219, 0.40638, 0.425032, 0.460963, 0.531921, 0.688176, 1.07839", \
                        "0.598862, 0.607999, 0.626627, 0.662569, 0.733624, 0.890077, 1.28103", \
                        "1.02962, 1.04009, 1.06099, 1.10021, 1.17497, 1.33371, 1.72474");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0369383, 0.0424564, 0.0550848, 0.0839479, 0.152891, 0.33552, 0.834444", \
                        "0.0369376, 0.0424581, 0.0550843, 0.0839593, 0.152925, 0.335487, 0.83459", \
                        "0.0369348, 0.0424545, 0.0550878, 0.0839642, 0.152873, 0.335482, 0.834458", \
                        "0.0369369, 0.0424629, 0.0550958, 0.0839507, 0.152889, 0.335438, 0.834362", \
                        "0.0369631, 0.0425013, 0.0551571, 0.0840121, 0.152888, 0.335555, 0.83454", \
                        "0.0373533, 0.0429022, 0.0554799, 0.0842147, 0.152992, 0.335559, 0.834401", \
                        "0.0456087, 0.0512426, 0.0641306, 0.0925275, 0.159751, 0.338699, 0.834653");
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
                    values ("0.265508, 0.277389, 0.307245, 0.384082, 0.583833, 1.10281, 2.45475", \
                        "0.272518, 0.284403, 0.314278, 0.391212, 0.590742, 1.10857, 2.46251", \
                        "0.289178, 0.301056, 0.330928, 0.407891, 0.607616, 1.12512, 2.47445", \
                        "0.329481, 0.341353, 0.371213, 0.448159, 0.647952, 1.16645, 2.51505", \
                        "0.425147, 0.43702, 0.466864, 0.54377, 0.743546, 1.26229, 2.61604", \
                        "0.646835, 0.658589, 0.688227, 0.764918, 0.964566, 1.48295, 2.83187", \
                        "1.10288, 1.11386, 1.14171, 1.21648, 1.41512, 1.93363, 3.28405");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0425429, 0.0572161, 0.0959308, 0.198731, 0.468875, 1.17358, 3.01003", \
                        "0.0425427, 0.0572141, 0.0959292, 0.198732, 0.468877, 1.17358, 3.00995", \
                        "0.0425398, 0.0572121, 0.0959228, 0.198732, 0.468876, 1.17358, 3.01004", \
                        "0.0425393, 0.0572065, 0.0959242, 0.198732, 0.468869, 1.17358, 3.00995", \
                        "0.0425583, 0.0572147, 0.0959273, 0.198728, 0.468858, 1.17358, 3.00995", \
                        "0.04266, 0.057316, 0.0959584, 0.198744, 0.468881, 1.17358, 3.01003", \
                        "0.0435787, 0.0581706, 0.0963791, 0.198726, 0.468818, 1.17356, 3.00997");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.24884, 0.254883, 0.266979, 0.29329, 0.353084, 0.503612, 0.893222", \
                        "0.254474, 0.260519, 0.272632, 0.299011, 0.358982, 0.507798, 0.899404", \
                        "0.266961, 0.272993, 0.285101, 0.311507, 0.371623, 0.520954, 0.90839", \
                        "0.294704, 0.300702, 0.312795, 0.339229, 0.399433, 0.549463, 0.93768", \
                        "0.357508, 0.363475, 0.37558, 0.40207, 0.462342, 0.612651, 1.00229", \
                        "0.467147, 0.472895, 0.484668, 0.510871, 0.570876, 0.721119, 1.11302", \
                        "0.647684, 0.652864, 0.663836, 0.689519, 0.749205, 0.898785, 1.28654");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0241982, 0.0289044, 0.0398414, 0.0662232, 0.136141, 0.326871, 0.83171", \
                        "0.0241937, 0.0288977, 0.0398318, 0.0662484, 0.136119, 0.326888, 0.831735", \
                        "0.0242017, 0.0289071, 0.039832, 0.0662222, 0.136115, 0.326765, 0.83177", \
                        "0.0242186, 0.0289267, 0.0398442, 0.0662489, 0.136151, 0.326887, 0.831363", \
                        "0.0242796, 0.0289827, 0.0398445, 0.0662531, 0.136149, 0.326897, 0.831409", \
                        "0.0244938, 0.0291622, 0.0398643, 0.0660319, 0.136034, 0.326822, 0.831813", \
                        "0.0252972, 0.0302051, 0.0407207, 0.0666288, 0.136018, 0.326278, 0.830441");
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
                    values ("0.110058, 0.122816, 0.154196, 0.232525, 0.432191, 0.950628, 2.30092", \
                        "0.115989, 0.128749, 0.160137, 0.238581, 0.438505, 0.955459, 2.30591", \
                        "0.129373, 0.142096, 0.173375, 0.251777, 0.452051, 0.969962, 2.31681", \
                        "0.159513, 0.172114, 0.203183, 0.281424, 0.482062, 1.00094, 2.34894", \
                        "0.218759, 0.231704, 0.263179, 0.341263, 0.541941, 1.06168, 2.41257", \
                        "0.314899, 0.328048, 0.359691, 0.438509, 0.640269, 1.15987, 2.51097", \
                        "0.467907, 0.482057, 0.514546, 0.592971, 0.793995, 1.31568, 2.66692");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0418469, 0.0565759, 0.0954615, 0.198518, 0.46882, 1.17356, 3.01002", \
                        "0.0418636, 0.0565907, 0.0954735, 0.198531, 0.468799, 1.17353, 3.01001", \
                        "0.0418829, 0.0566132, 0.095493, 0.198537, 0.46882, 1.17357, 3.01006", \
                        "0.0419555, 0.0566785, 0.0955344, 0.198544, 0.468812, 1.17356, 3.01005", \
                        "0.0437919, 0.0584389, 0.0967261, 0.198765, 0.468817, 1.17356, 3.01004", \
                        "0.0462452, 0.0604853, 0.0986334, 0.201531, 0.470508, 1.17356, 3.01004", \
                        "0.0543333, 0.0673086, 0.102854, 0.20245, 0.472197, 1.17629, 3.01007");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.23765, 0.246802, 0.265365, 0.300929, 0.371049, 0.526624, 0.916125", \
                        "0.241412, 0.250564, 0.269151, 0.304758, 0.374881, 0.528726, 0.919305", \
                        "0.253474, 0.262596, 0.281145, 0.316757, 0.386953, 0.541554, 0.924456", \
                        "0.288257, 0.297362, 0.315868, 0.351456, 0.42174, 0.576847, 0.962915", \
                        "0.376106, 0.385183, 0.403641, 0.439215, 0.509601, 0.664953, 1.05342", \
                        "0.58435, 0.593398, 0.611835, 0.64746, 0.717999, 0.873649, 1.26291", \
                        "1.02128, 1.03284, 1.0553, 1.09554, 1.17, 1.32847, 1.71843");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.036934, 0.0424566, 0.0550824, 0.0839418, 0.152906, 0.335598, 0.834594", \
                        "0.0369355, 0.0424548, 0.0550855, 0.0839384, 0.152933, 0.335576, 0.834398", \
                        "0.0369356, 0.0424524, 0.0550878, 0.0839647, 0.15291, 0.33549, 0.834432", \
                        "0.0369369, 0.0424599, 0.0551, 0.0839564, 0.152895, 0.335444, 0.834184", \
                        "0.0369838, 0.0425263, 0.055199, 0.0840562, 0.152969, 0.335558, 0.834386", \
                        "0.0375142, 0.0430034, 0.0556802, 0.0843355, 0.153066, 0.335464, 0.834585", \
                        "0.052631, 0.0584151, 0.070539, 0.0966268, 0.161705, 0.339872, 0.834596");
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
                    values ("0.287815, 0.29976, 0.329692, 0.40651, 0.605869, 1.1254, 2.4782", \
                        "0.29512, 0.307072, 0.337031, 0.413968, 0.613491, 1.1314, 2.48497", \
                        "0.312502, 0.32445, 0.354415, 0.431394, 0.631168, 1.14933, 2.49657", \
                        "0.353686, 0.365628, 0.395583, 0.472552, 0.672412, 1.19145, 2.54112", \
                        "0.450486, 0.462425, 0.492369, 0.569307, 0.769177, 1.28826, 2.63918", \
                        "0.674356, 0.686265, 0.716145, 0.792993, 0.992852, 1.51188, 2.86133", \
                        "1.14477, 1.15603, 1.1844, 1.25975, 1.45906, 1.97802, 3.33012");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0430388, 0.0577712, 0.0965785, 0.199428, 0.469561, 1.17425, 3.01064", \
                        "0.0430288, 0.0577683, 0.0965764, 0.199428, 0.469577, 1.17425, 3.01066", \
                        "0.0430281, 0.0577615, 0.0965728, 0.199429, 0.469583, 1.17424, 3.01062", \
                        "0.0430204, 0.0577569, 0.0965657, 0.199435, 0.469572, 1.17421, 3.01067", \
                        "0.0430163, 0.0577584, 0.0965608, 0.199425, 0.469575, 1.17424, 3.01065", \
                        "0.0430912, 0.0578109, 0.0965935, 0.199434, 0.469564, 1.1742, 3.01066", \
                        "0.0439793, 0.0585803, 0.0969579, 0.199704, 0.469832, 1.1743, 3.0106");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.256257, 0.262319, 0.274451, 0.300839, 0.360684, 0.510986, 0.901118", \
                        "0.262452, 0.268511, 0.280645, 0.307064, 0.366818, 0.516082, 0.906879", \
                        "0.274727, 0.280774, 0.292895, 0.319322, 0.379571, 0.530503, 0.914776", \
                        "0.299705, 0.30571, 0.317806, 0.344242, 0.404479, 0.554663, 0.943641", \
                        "0.357212, 0.363169, 0.375266, 0.40175, 0.462012, 0.612262, 1.00275", \
                        "0.468776, 0.474519, 0.486349, 0.512538, 0.572475, 0.722674, 1.11399", \
                        "0.662606, 0.668082, 0.679492, 0.705471, 0.765223, 0.914646, 1.3025");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0241943, 0.0288983, 0.0398383, 0.0662152, 0.136128, 0.326797, 0.83176", \
                        "0.0241882, 0.0288961, 0.0398219, 0.0662392, 0.136128, 0.32676, 0.831613", \
                        "0.0241926, 0.0288925, 0.0398348, 0.0662233, 0.136106, 0.32688, 0.831791", \
                        "0.0242143, 0.0289199, 0.0398382, 0.0662331, 0.136102, 0.326855, 0.831575", \
                        "0.0242764, 0.0289836, 0.039848, 0.0662436, 0.136144, 0.326898, 0.831423", \
                        "0.0243026, 0.0290216, 0.0397834, 0.0658725, 0.135862, 0.326847, 0.831816", \
                        "0.0248779, 0.0299522, 0.040817, 0.0667194, 0.135812, 0.326002, 0.830683");
                }
            }
        }
    }
}
