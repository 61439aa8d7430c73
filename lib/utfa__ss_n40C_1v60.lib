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
                    values ("0.00927296, 0.00930576, 0.0093673, 0.00946393, 0.00956691, 0.00970848, 0.00959359", \
                        "0.00925472, 0.00928696, 0.00934938, 0.00944201, 0.00953667, 0.00958928, 0.00945519", \
                        "0.00919232, 0.00922368, 0.00928322, 0.00937361, 0.00945507, 0.00946688, 0.00947199", \
                        "0.0089928, 0.00901992, 0.0090709, 0.00915241, 0.00926091, 0.00939728, 0.00933439", \
                        "0.00873616, 0.00875928, 0.00880249, 0.00887489, 0.00896547, 0.00910848, 0.00905919", \
                        "0.00852304, 0.0085428, 0.00857985, 0.00864129, 0.00873139, 0.00881648, 0.00931599", \
                        "0.00834208, 0.00836071, 0.00839649, 0.00844753, 0.00852315, 0.00862367, 0.00868159");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0124533, 0.012489, 0.0125639, 0.0126098, 0.0125398, 0.0126288, 0.012559", \
                        "0.0124274, 0.0124655, 0.0125328, 0.012583, 0.0125447, 0.0125944, 0.0126898", \
                        "0.0123638, 0.0123997, 0.012463, 0.0125154, 0.0125449, 0.012547, 0.0125418", \
                        "0.01228, 0.0123144, 0.0123711, 0.0124242, 0.0124484, 0.0124754, 0.0124538", \
                        "0.012177, 0.0122057, 0.012255, 0.0123098, 0.0123374, 0.0123194, 0.0124236", \
                        "0.0120594, 0.0120864, 0.0121294, 0.012185, 0.0122295, 0.0122258, 0.0120862", \
                        "0.0119357, 0.0119764, 0.0120072, 0.0120538, 0.0121125, 0.0121406, 0.012252");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00986344, 0.00989704, 0.0099601, 0.0100682, 0.010127, 0.0102597, 0.0102896", \
                        "0.0098556, 0.00988776, 0.0099469, 0.0100348, 0.0101392, 0.0102861, 0.0100424", \
                        "0.00981104, 0.00984288, 0.0099041, 0.00999673, 0.0100913, 0.0101525, 0.00999599", \
                        "0.00961864, 0.00964768, 0.00970322, 0.00979201, 0.00988827, 0.0100413, 0.00972239", \
                        "0.00935376, 0.00937888, 0.00942609, 0.00950465, 0.00959355, 0.00972368, 0.00961519", \
                        "0.00913624, 0.00915744, 0.00919705, 0.00926353, 0.00936363, 0.00944768, 0.00992479", \
                        "0.00896824, 0.00898511, 0.00900921, 0.00905857, 0.00913619, 0.00919727, 0.00937919");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0134529, 0.013491, 0.0135752, 0.0136534, 0.0136013, 0.0137969, 0.0136068", \
                        "0.0134396, 0.0134795, 0.0135552, 0.013632, 0.0136496, 0.0136814, 0.0137123", \
                        "0.013417, 0.0134554, 0.0135278, 0.0136058, 0.0136682, 0.0136351, 0.0135084", \
                        "0.013392, 0.0134293, 0.0134962, 0.0135718, 0.0136312, 0.0136408, 0.0137102", \
                        "0.0133958, 0.0134277, 0.0134856, 0.013559, 0.0136147, 0.0136258, 0.0135277", \
                        "0.0133737, 0.0134008, 0.0134493, 0.0135201, 0.0135945, 0.0136054, 0.0135998", \
                        "0.0133115, 0.0133203, 0.0133652, 0.0134414, 0.0135162, 0.0135643, 0.0137765");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.128356, 0.141374, 0.17327, 0.252789, 0.454321, 0.972949, 2.32243", \
                        "0.13385, 0.14687, 0.178775, 0.258376, 0.460141, 0.977514, 2.32799", \
                        "0.146747, 0.159755, 0.191613, 0.271163, 0.473142, 0.99119, 2.33844", \
                        "0.176828, 0.189755, 0.22145, 0.30082, 0.502971, 1.02189, 2.37039", \
                        "0.24201, 0.255117, 0.286862, 0.366074, 0.568215, 1.08775, 2.43704", \
                        "0.350793, 0.364426, 0.397002, 0.477217, 0.680053, 1.19957, 2.55108", \
                        "0.525419, 0.540414, 0.574579, 0.655374, 0.858545, 1.37966, 2.73094");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0445036, 0.0593369, 0.0984847, 0.202382, 0.471428, 1.17425, 3.01062", \
                        "0.0445048, 0.0593359, 0.0984886, 0.202391, 0.471432, 1.17424, 3.01068", \
                        "0.044505, 0.0593385, 0.0984966, 0.202387, 0.471419, 1.17426, 3.01061", \
                        "0.0445593, 0.0593957, 0.0985291, 0.202377, 0.471393, 1.17425, 3.01067", \
                        "0.0459214, 0.0605202, 0.0991026, 0.202447, 0.471348, 1.17425, 3.01067", \
                        "0.0491929, 0.0636642, 0.102033, 0.205248, 0.472575, 1.17425, 3.01064", \
                        "0.0578624, 0.071322, 0.10772, 0.207775, 0.474983, 1.17637, 3.01061");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.151783, 0.159035, 0.174143, 0.204431, 0.268623, 0.419612, 0.808241", \
                        "0.158662, 0.165924, 0.181064, 0.211458, 0.275432, 0.425288, 0.815125", \
                        "0.175158, 0.182416, 0.197564, 0.228017, 0.2922, 0.441949, 0.826554", \
                        "0.215327, 0.222562, 0.237691, 0.268176, 0.332503, 0.483137, 0.86913", \
                        "0.310942, 0.318141, 0.333256, 0.363814, 0.42829, 0.579187, 0.967767", \
                        "0.530645, 0.538314, 0.554108, 0.585246, 0.650082, 0.801069, 1.1889", \
                        "0.967792, 0.978323, 0.999374, 1.03789, 1.10911, 1.26242, 1.65132");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0267014, 0.0317564, 0.0435969, 0.0716104, 0.140463, 0.327044, 0.8306", \
                        "0.0267043, 0.0317524, 0.0435855, 0.0715937, 0.140546, 0.326991, 0.830334", \
                        "0.0267098, 0.0317612, 0.0435996, 0.0716005, 0.140546, 0.327032, 0.830526", \
                        "0.0267419, 0.0318084, 0.0436416, 0.0716212, 0.140499, 0.32708, 0.830717", \
                        "0.0269147, 0.0320063, 0.0438135, 0.0717213, 0.140545, 0.326995, 0.830351", \
                        "0.030033, 0.0349164, 0.046108, 0.0730235, 0.140991, 0.327128, 0.830355", \
                        "0.0446446, 0.0505253, 0.0629945, 0.0894846, 0.151756, 0.330594, 0.83084");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.135138, 0.14816, 0.180079, 0.259701, 0.461319, 0.979942, 2.33006", \
                        "0.141132, 0.154153, 0.186071, 0.265748, 0.46736, 0.985076, 2.33455", \
                        "0.153697, 0.166714, 0.198614, 0.278267, 0.480395, 0.999684, 2.34426", \
                        "0.181307, 0.194273, 0.226056, 0.305566, 0.507764, 1.0267, 2.37563", \
                        "0.241949, 0.255023, 0.286791, 0.366112, 0.568306, 1.08764, 2.43781", \
                        "0.352945, 0.366605, 0.399193, 0.479231, 0.681769, 1.20122, 2.55219", \
                        "0.541149, 0.556106, 0.590353, 0.671331, 0.874351, 1.39474, 2.74579");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0445049, 0.059336, 0.0984927, 0.202386, 0.471428, 1.17423, 3.0106", \
                        "0.0445048, 0.059336, 0.0984874, 0.202398, 0.471443, 1.17426, 3.0107", \
                        "0.0445041, 0.0593354, 0.0984947, 0.202393, 0.471422, 1.17422, 3.0106", \
                        "0.0445309, 0.059366, 0.0985119, 0.202371, 0.471401, 1.17423, 3.01064", \
                        "0.045593, 0.0602267, 0.0989387, 0.202412, 0.471341, 1.17425, 3.01067", \
                        "0.048802, 0.0633139, 0.101705, 0.204451, 0.472063, 1.17425, 3.01064", \
                        "0.0562574, 0.0702179, 0.106868, 0.207321, 0.474067, 1.17547, 3.01066");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.171679, 0.178983, 0.194196, 0.224647, 0.288796, 0.440197, 0.829545", \
                        "0.178654, 0.185966, 0.201211, 0.231777, 0.296039, 0.446, 0.83562", \
                        "0.19557, 0.202883, 0.218137, 0.248762, 0.31327, 0.463304, 0.848032", \
                        "0.236166, 0.243468, 0.25871, 0.289361, 0.354014, 0.505061, 0.890723", \
                        "0.332007, 0.339274, 0.354484, 0.385164, 0.44996, 0.601206, 0.989787", \
                        "0.554289, 0.561692, 0.577048, 0.60792, 0.672924, 0.824315, 1.21195", \
                        "1.00862, 1.01855, 1.03843, 1.07528, 1.14531, 1.29851, 1.68837");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0272103, 0.0322411, 0.044011, 0.0720015, 0.141078, 0.327589, 0.83107", \
                        "0.0272113, 0.0322424, 0.0440058, 0.0719957, 0.14102, 0.327536, 0.83111", \
                        "0.0272138, 0.0322451, 0.0440103, 0.0719993, 0.141038, 0.327654, 0.83098", \
                        "0.0272255, 0.0322641, 0.0440254, 0.0719942, 0.141103, 0.327714, 0.830694", \
                        "0.0273355, 0.0323949, 0.0441457, 0.0720472, 0.141147, 0.327603, 0.831139", \
                        "0.028661, 0.0335266, 0.0449891, 0.0725028, 0.141284, 0.327786, 0.831148", \
                        "0.0418383, 0.0472184, 0.0592897, 0.0858612, 0.149832, 0.330419, 0.831281");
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
                    values ("0.0124533, 0.0124771, 0.0125419, 0.0126126, 0.012591, 0.0126949, 0.0127224", \
                        "0.0124274, 0.0124531, 0.0125089, 0.0125817, 0.0125952, 0.0126541, 0.0127016", \
                        "0.0123638, 0.0123881, 0.0124403, 0.0125123, 0.0125968, 0.0125677, 0.0127688", \
                        "0.01228, 0.0123058, 0.0123552, 0.0124275, 0.0125011, 0.0125941, 0.012404", \
                        "0.012177, 0.0122031, 0.0122517, 0.0123219, 0.0123834, 0.0123821, 0.0122888", \
                        "0.0120594, 0.0120857, 0.0121326, 0.0121995, 0.0122539, 0.0122869, 0.012096", \
                        "0.0119357, 0.0119776, 0.0120168, 0.0120719, 0.0121407, 0.0122085, 0.0122144");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00927296, 0.00931464, 0.0093844, 0.00947, 0.00954368, 0.0096444, 0.00969599", \
                        "0.00925472, 0.00929584, 0.00936672, 0.00944856, 0.0095116, 0.00953088, 0.00955175", \
                        "0.00919232, 0.00923264, 0.00930288, 0.00938496, 0.00944808, 0.00947912, 0.00950247", \
                        "0.0089928, 0.00903224, 0.0091004, 0.00918184, 0.009252, 0.00932192, 0.00919335", \
                        "0.00873616, 0.0087752, 0.00884296, 0.00892552, 0.00899512, 0.00901336, 0.00894839", \
                        "0.00852304, 0.008562, 0.00862704, 0.00870824, 0.00877552, 0.0088092, 0.00877455", \
                        "0.00834208, 0.00838752, 0.00845288, 0.00853392, 0.00860336, 0.00865903, 0.00877599");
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
                    values ("0.0134529, 0.0134785, 0.0135435, 0.0136221, 0.0135944, 0.0138349, 0.0141472", \
                        "0.0134396, 0.0134666, 0.0135228, 0.0135985, 0.0136492, 0.0137093, 0.0141312", \
                        "0.013417, 0.0134429, 0.013496, 0.0135712, 0.0136577, 0.0137229, 0.0140376", \
                        "0.013392, 0.0134184, 0.0134692, 0.0135426, 0.013627, 0.0136525, 0.0137752", \
                        "0.0133958, 0.0134226, 0.0134721, 0.0135453, 0.0136127, 0.0136541, 0.0135472", \
                        "0.0133737, 0.0134012, 0.0134493, 0.0135206, 0.0136009, 0.0135813, 0.0136288", \
                        "0.0133115, 0.0133312, 0.0133743, 0.0134464, 0.0135339, 0.0135845, 0.0135688");
                }
                fall_power ("utfa_power_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.00986344, 0.00990664, 0.00997848, 0.0100749, 0.0101197, 0.0101707, 0.0103326", \
                        "0.0098556, 0.00989704, 0.00996496, 0.0100405, 0.0101186, 0.0101704, 0.0101752", \
                        "0.00981104, 0.00985176, 0.00992264, 0.0100033, 0.0100705, 0.0101167, 0.0100795", \
                        "0.00961864, 0.00965832, 0.00972696, 0.00980904, 0.00988232, 0.0099908, 0.00966863", \
                        "0.00935376, 0.00939288, 0.0094612, 0.00954368, 0.00960768, 0.00961792, 0.00948279", \
                        "0.00913624, 0.00917512, 0.00924088, 0.00932224, 0.00938968, 0.00941472, 0.00933063", \
                        "0.00896824, 0.00900696, 0.0090672, 0.0091448, 0.00921272, 0.00926223, 0.00946647");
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
                    values ("0.265508, 0.278259, 0.309519, 0.387805, 0.588428, 1.10788, 2.45912", \
                        "0.272518, 0.285272, 0.31655, 0.394931, 0.595319, 1.11358, 2.46788", \
                        "0.289178, 0.301931, 0.333212, 0.411629, 0.612212, 1.13015, 2.47878", \
                        "0.329481, 0.342229, 0.373502, 0.451917, 0.652581, 1.17154, 2.5209", \
                        "0.425147, 0.437888, 0.469144, 0.547528, 0.748184, 1.26738, 2.6201", \
                        "0.646835, 0.659561, 0.690774, 0.769089, 0.969715, 1.48875, 2.83809", \
                        "1.10288, 1.11565, 1.14679, 1.22489, 1.42547, 1.9448, 3.29598");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0425429, 0.0571899, 0.0958694, 0.198662, 0.46882, 1.17356, 3.01005", \
                        "0.0425427, 0.0571854, 0.0958684, 0.198662, 0.468815, 1.17357, 3.00999", \
                        "0.0425398, 0.0571848, 0.0958631, 0.198663, 0.468827, 1.17356, 3.01001", \
                        "0.0425393, 0.0571828, 0.0958659, 0.198663, 0.468834, 1.17353, 3.00999", \
                        "0.0425583, 0.0571947, 0.0958629, 0.198658, 0.468826, 1.17356, 3.00999", \
                        "0.04266, 0.0573004, 0.09592, 0.198674, 0.468816, 1.17354, 3.00998", \
                        "0.0435787, 0.0582307, 0.0963968, 0.198689, 0.468788, 1.17355, 3.00995");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.24884, 0.255347, 0.268971, 0.296705, 0.357334, 0.508278, 0.897906", \
                        "0.254474, 0.260983, 0.274622, 0.302426, 0.363244, 0.512429, 0.904206", \
                        "0.266961, 0.273462, 0.287096, 0.314923, 0.375872, 0.525622, 0.913065", \
                        "0.294704, 0.301199, 0.314821, 0.34265, 0.403686, 0.55408, 0.942633", \
                        "0.357508, 0.364008, 0.377638, 0.405489, 0.466574, 0.617281, 1.00687", \
                        "0.467147, 0.473643, 0.487246, 0.51502, 0.57599, 0.726709, 1.11884", \
                        "0.647684, 0.654201, 0.667847, 0.695797, 0.756766, 0.906887, 1.29495");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0241982, 0.0287496, 0.0396053, 0.066146, 0.136093, 0.326878, 0.831739", \
                        "0.0241937, 0.0287498, 0.039593, 0.0661617, 0.136102, 0.32684, 0.831666", \
                        "0.0242017, 0.0287489, 0.0396011, 0.0661306, 0.136098, 0.326797, 0.831796", \
                        "0.0242186, 0.0287709, 0.039624, 0.0661745, 0.136067, 0.326858, 0.831541", \
                        "0.0242796, 0.028808, 0.039629, 0.0661775, 0.136094, 0.326839, 0.831538", \
                        "0.0244938, 0.0290005, 0.0397192, 0.0659829, 0.13602, 0.326966, 0.831807", \
                        "0.0252972, 0.0302481, 0.0405093, 0.0667238, 0.135999, 0.326142, 0.830768");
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
                    values ("0.287815, 0.300635, 0.331984, 0.410295, 0.61053, 1.13052, 2.48418", \
                        "0.29512, 0.307944, 0.339316, 0.417745, 0.618149, 1.13645, 2.48973", \
                        "0.312502, 0.325324, 0.356701, 0.435176, 0.635829, 1.15432, 2.50192", \
                        "0.353686, 0.366504, 0.397873, 0.476354, 0.677103, 1.19661, 2.5455", \
                        "0.450486, 0.463296, 0.494649, 0.573122, 0.773906, 1.29338, 2.64413", \
                        "0.674356, 0.687155, 0.71849, 0.796936, 0.99775, 1.51736, 2.86854", \
                        "1.14477, 1.15761, 1.18893, 1.26731, 1.46836, 1.98811, 3.33968");
                }
                rise_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0430388, 0.0577436, 0.096509, 0.199347, 0.46953, 1.1742, 3.01061", \
                        "0.0430288, 0.057739, 0.0965059, 0.199349, 0.469521, 1.17421, 3.01065", \
                        "0.0430281, 0.0577374, 0.0965034, 0.199347, 0.469517, 1.17418, 3.01064", \
                        "0.0430204, 0.057728, 0.0965009, 0.199356, 0.469531, 1.1742, 3.01066", \
                        "0.0430163, 0.0577222, 0.0964962, 0.199344, 0.469522, 1.17417, 3.01064", \
                        "0.0430912, 0.0577487, 0.0965052, 0.199353, 0.469532, 1.17421, 3.01066", \
                        "0.0439793, 0.0585047, 0.0968554, 0.199561, 0.469783, 1.17427, 3.01065");
                }
                cell_fall ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.256257, 0.262776, 0.276435, 0.304255, 0.364944, 0.515657, 0.906148", \
                        "0.262452, 0.268967, 0.282625, 0.310479, 0.371089, 0.520766, 0.911418", \
                        "0.274727, 0.281233, 0.29488, 0.322738, 0.383826, 0.535155, 0.919284", \
                        "0.299705, 0.3062, 0.319827, 0.347663, 0.408722, 0.5593, 0.948659", \
                        "0.357212, 0.363711, 0.377344, 0.405195, 0.46627, 0.616913, 1.00727", \
                        "0.468776, 0.475228, 0.488799, 0.516506, 0.577368, 0.728025, 1.11954", \
                        "0.662606, 0.669121, 0.682855, 0.710763, 0.771689, 0.921648, 1.31018");
                }
                fall_transition ("utfa_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130294, 0.0033953, 0.00884774, 0.0230561, 0.0600815, 0.156565");
                    values ("0.0241943, 0.0287425, 0.0396, 0.0661308, 0.136095, 0.326759, 0.831759", \
                        "0.0241882, 0.0287412, 0.0395864, 0.066156, 0.136091, 0.326802, 0.831474", \
                        "0.0241926, 0.0287467, 0.0395992, 0.0661345, 0.136103, 0.326871, 0.831754", \
                        "0.0242143, 0.0287671, 0.0396078, 0.0661489, 0.136112, 0.326743, 0.831696", \
                        "0.0242764, 0.0288067, 0.0396352, 0.0661669, 0.136097, 0.326846, 0.831547", \
                        "0.0243026, 0.0288072, 0.039503, 0.0658535, 0.135919, 0.326955, 0.831803", \
                        "0.0248779, 0.029629, 0.0405667, 0.0665105, 0.135869, 0.326008, 0.830764");
                }
            }
        }
    }
}
