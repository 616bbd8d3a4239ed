library ("evf16__ss_100C_1v60") {
    comment : "written by evf characterise from ngspice runs at ss" ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    output_threshold_pct_rise : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_fall : 80 ;
    slew_derate_from_library : 1 ;
    default_max_transition : 1.5 ;
    default_cell_leakage_power : 0 ;
    default_input_pin_cap : 0 ;
    default_output_pin_cap : 0 ;
    default_inout_pin_cap : 0 ;
    default_fanout_load : 1 ;
    nom_process : 1 ;
    nom_temperature : 100 ;
    nom_voltage : 1.6 ;
    operating_conditions ("ss_100C_1v60") {
        process : 1 ;
        temperature : 100 ;
        voltage : 1.6 ;
    }
    default_operating_conditions : "ss_100C_1v60" ;
    voltage_map ("VPWR", 1.6) ;
    voltage_map ("VPB", 1.6) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VNB", 0) ;
    lu_table_template ("delay_template_5x5") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3, 4, 5") ;
        index_2 ("1, 2, 3, 4, 5") ;
    }
    power_lut_template ("energy_template_5x5") {
        variable_1 : input_transition_time ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3, 4, 5") ;
        index_2 ("1, 2, 3, 4, 5") ;
    }

    cell ("evf16__ebufn_8") {
        area : 32.5312 ;
        cell_footprint : "evf16__ebuf" ;
        cell_leakage_power : 6.14274 ;
        leakage_power () {
            when : "!A&!TE_B" ;
            value : 12.5664 ;
        }
        leakage_power () {
            when : "!A&TE_B" ;
            value : 2.90068 ;
        }
        leakage_power () {
            when : "A&!TE_B" ;
            value : 3.13959 ;
        }
        leakage_power () {
            when : "A&TE_B" ;
            value : 5.96428 ;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            capacitance : 0.00447318 ;
            rise_capacitance : 0.00447317 ;
            fall_capacitance : 0.00447319 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE_B") {
            direction : input ;
            capacitance : 0.0141036 ;
            rise_capacitance : 0.0137671 ;
            fall_capacitance : 0.01444 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "TE_B" ;
            capacitance : 0.0185837 ;
            max_capacitance : 0.3 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0974598, 0.117934, 0.177872, 0.29161, 0.663632", \
                            "0.113912, 0.134353, 0.194228, 0.30804, 0.680248", \
                            "0.175153, 0.195193, 0.254029, 0.367736, 0.740681", \
                            "0.279596, 0.303814, 0.36388, 0.476569, 0.849241", \
                            "0.409306, 0.441828, 0.510826, 0.622991, 0.994117") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0347063, 0.0573409, 0.134424, 0.291125, 0.813258", \
                            "0.0347082, 0.0573501, 0.134427, 0.291126, 0.81326", \
                            "0.0363517, 0.0582623, 0.134598, 0.291133, 0.813259", \
                            "0.0491456, 0.0694792, 0.138941, 0.292126, 0.813315", \
                            "0.0684853, 0.0923044, 0.154297, 0.29695, 0.814607") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.129083, 0.146428, 0.187019, 0.251155, 0.44884", \
                            "0.144772, 0.162109, 0.202718, 0.266897, 0.46471", \
                            "0.207261, 0.224377, 0.264798, 0.329144, 0.527279", \
                            "0.334569, 0.355232, 0.400538, 0.467739, 0.66661", \
                            "0.487446, 0.514605, 0.572218, 0.648383, 0.851517") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0283589, 0.0411614, 0.0784555, 0.152478, 0.409312", \
                            "0.0283626, 0.0411722, 0.078465, 0.15248, 0.409309", \
                            "0.0285896, 0.0415015, 0.0787556, 0.152585, 0.409318", \
                            "0.0413357, 0.0541792, 0.0890872, 0.158795, 0.410305", \
                            "0.0642193, 0.0796661, 0.115456, 0.17921, 0.418299") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0374562, 0.0385814, 0.0410232, 0.0427496, 0.0439291", \
                            "0.0370852, 0.0381793, 0.0405692, 0.0423451, 0.0435639", \
                            "0.0365915, 0.0371943, 0.0388401, 0.0406331, 0.0424256", \
                            "0.0377239, 0.0377743, 0.038439, 0.0397047, 0.0417152", \
                            "0.0424016, 0.0419204, 0.0416272, 0.0420271, 0.0435202") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0469434, 0.0482588, 0.0510106, 0.052873, 0.0541391", \
                            "0.0464853, 0.0477767, 0.0505287, 0.0524182, 0.0537049", \
                            "0.0458927, 0.0468339, 0.049202, 0.0512909, 0.0530253", \
                            "0.0474923, 0.0475452, 0.0488572, 0.050798, 0.0531431", \
                            "0.0540571, 0.0528096, 0.0525773, 0.0537226, 0.0560259") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0423203, 0.0606836, 0.11755, 0.228637, 0.595906", \
                            "0.0581596, 0.0765472, 0.133451, 0.244609, 0.612089", \
                            "0.0891271, 0.115516, 0.180994, 0.292758, 0.660492", \
                            "0.108386, 0.159939, 0.267484, 0.412307, 0.788311", \
                            "0.0500009, 0.152783, 0.35095, 0.581958, 1.06338") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0317957, 0.0560448, 0.134363, 0.291055, 0.813255", \
                            "0.0321978, 0.0560982, 0.134347, 0.291055, 0.813256", \
                            "0.0511609, 0.0733658, 0.141995, 0.291617, 0.813255", \
                            "0.108533, 0.133763, 0.206081, 0.334642, 0.817249", \
                            "0.238049, 0.266019, 0.351077, 0.492564, 0.915945") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.112647, 0.127427, 0.165765, 0.22997, 0.426766", \
                            "0.127071, 0.141855, 0.1802, 0.244424, 0.441328", \
                            "0.188102, 0.203081, 0.241583, 0.305886, 0.502864", \
                            "0.290132, 0.309772, 0.354031, 0.422177, 0.621663", \
                            "0.399265, 0.427044, 0.483976, 0.560957, 0.767301") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0240159, 0.0377703, 0.077953, 0.153662, 0.409957", \
                            "0.0240214, 0.0377675, 0.0779473, 0.153658, 0.409958", \
                            "0.0246755, 0.0381584, 0.0781073, 0.15373, 0.409972", \
                            "0.0353475, 0.0481366, 0.0858999, 0.159206, 0.411637", \
                            "0.0540638, 0.0674489, 0.104163, 0.17325, 0.4178") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.198263, 0.241492, 0.375028, 0.628855, 1.47072", \
                            "0.221024, 0.265726, 0.403889, 0.664359, 1.5153", \
                            "0.271987, 0.31442, 0.450099, 0.712531, 1.57033", \
                            "0.355454, 0.394725, 0.524656, 0.783594, 1.64071", \
                            "0.466536, 0.507063, 0.63167, 0.882749, 1.73072") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.473204, 0.556666, 0.821849, 1.33991, 3.0515", \
                            "0.407533, 0.49762, 0.773222, 1.29753, 3.01547", \
                            "0.342932, 0.428921, 0.706018, 1.2388, 2.96765", \
                            "0.316141, 0.400067, 0.659012, 1.16937, 2.88565", \
                            "0.37737, 0.440305, 0.674707, 1.15858, 2.7997") ;
                }
                fall_transition ("scalar") {
                    values ("0") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "!A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.019159, -0.0191986, -0.0190297, -0.018669, -0.0178538", \
                            "-0.0205629, -0.0208134, -0.0210874, -0.0210785, -0.0206829", \
                            "-0.0216739, -0.021967, -0.0223494, -0.0225047, -0.0223893", \
                            "-0.0219254, -0.0221876, -0.0225374, -0.0227018, -0.0226734", \
                            "-0.0202421, -0.0204795, -0.0207932, -0.0209397, -0.0209151") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0744641, 0.0745046, 0.0746262, 0.0747972, 0.0750854", \
                            "0.0738406, 0.0738775, 0.0739966, 0.0741525, 0.0744096", \
                            "0.073538, 0.0735732, 0.0736906, 0.0738435, 0.0740909", \
                            "0.0743822, 0.0744162, 0.0745264, 0.0746724, 0.0749133", \
                            "0.0773113, 0.0773403, 0.077436, 0.0775649, 0.0777885") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0763291, 0.0763509, 0.0764246, 0.0762672, 0.0740157", \
                            "0.0757244, 0.0757424, 0.0758123, 0.0756413, 0.0733478", \
                            "0.0754412, 0.0754585, 0.0755281, 0.0753561, 0.0730538", \
                            "0.0763294, 0.0763451, 0.0764155, 0.0762464, 0.0739487", \
                            "0.0793226, 0.0793074, 0.079359, 0.0791873, 0.0768965") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.0191188, -0.0182264, -0.0168695, -0.0160432, -0.0154243", \
                            "-0.0205783, -0.0197329, -0.0183526, -0.0174484, -0.0167873", \
                            "-0.0222533, -0.0216404, -0.0203424, -0.0191565, -0.018053", \
                            "-0.0227612, -0.0223714, -0.0214866, -0.0204333, -0.0189456", \
                            "-0.0211398, -0.0208687, -0.0202815, -0.0195695, -0.0182618") ;
                }
            }
        }
    }

    cell ("evf16__einvp_8") {
        area : 30.0288 ;
        cell_footprint : "evf16__einv" ;
        cell_leakage_power : 4.58842 ;
        leakage_power () {
            when : "!A&!TE" ;
            value : 0.0215215 ;
        }
        leakage_power () {
            when : "!A&TE" ;
            value : 2.88611 ;
        }
        leakage_power () {
            when : "A&!TE" ;
            value : 0.0455215 ;
        }
        leakage_power () {
            when : "A&TE" ;
            value : 15.4005 ;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            capacitance : 0.0182615 ;
            rise_capacitance : 0.0182615 ;
            fall_capacitance : 0.0182615 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE") {
            direction : input ;
            capacitance : 0.0116318 ;
            rise_capacitance : 0.0121758 ;
            fall_capacitance : 0.0110877 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "!A" ;
            three_state : "!TE" ;
            capacitance : 0.018516 ;
            max_capacitance : 0.3 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0306655, 0.0498379, 0.107679, 0.219737, 0.590569", \
                            "0.0431565, 0.0605023, 0.118785, 0.232228, 0.604251", \
                            "0.0706353, 0.102507, 0.171178, 0.283022, 0.655835", \
                            "0.100533, 0.152895, 0.271018, 0.424804, 0.798397", \
                            "0.13545, 0.210172, 0.385165, 0.624858, 1.12733") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0284359, 0.052626, 0.131968, 0.289072, 0.811041", \
                            "0.0306668, 0.0520925, 0.131812, 0.28905, 0.811042", \
                            "0.0573447, 0.0834717, 0.144296, 0.288869, 0.811039", \
                            "0.101361, 0.142571, 0.232654, 0.35394, 0.814122", \
                            "0.174754, 0.233372, 0.370877, 0.551155, 0.955644") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0214234, 0.0315559, 0.0619733, 0.121083, 0.31698", \
                            "0.0342688, 0.0453633, 0.076686, 0.136507, 0.332984", \
                            "0.0573988, 0.0804673, 0.129801, 0.194244, 0.391349", \
                            "0.0826413, 0.123083, 0.209989, 0.320769, 0.548834", \
                            "0.104377, 0.168049, 0.305739, 0.482817, 0.844315") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0129256, 0.02478, 0.0639359, 0.142047, 0.402286", \
                            "0.0166344, 0.0259502, 0.0639284, 0.142048, 0.402293", \
                            "0.0361859, 0.0511989, 0.0851823, 0.147971, 0.40229", \
                            "0.0757267, 0.10125, 0.155129, 0.226977, 0.428387", \
                            "0.147046, 0.187099, 0.271027, 0.378845, 0.612234") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0398801, 0.0419288, 0.0435965, 0.0441833, 0.0445019", \
                            "0.0379289, 0.0390707, 0.0414018, 0.0430649, 0.0442401", \
                            "0.0392356, 0.0391657, 0.0396021, 0.0408079, 0.0428218", \
                            "0.0461796, 0.0451191, 0.0434934, 0.0423798, 0.0422572", \
                            "0.064611, 0.062076, 0.0578034, 0.0536989, 0.0484428") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00788788, -0.00624005, -0.0050286, -0.00462048, -0.00440018", \
                            "-0.0107119, -0.00892901, -0.00625278, -0.00485366, -0.00399615", \
                            "-0.0115023, -0.0110151, -0.00915761, -0.00699265, -0.00488567", \
                            "-0.00607742, -0.00741583, -0.00852532, -0.00811805, -0.00618685", \
                            "0.0115481, 0.00786002, 0.00188218, -0.00214428, -0.00443424") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.107607, 0.126752, 0.184446, 0.29578, 0.663204", \
                            "0.123734, 0.142885, 0.200588, 0.311939, 0.679493", \
                            "0.18452, 0.204037, 0.261985, 0.37339, 0.740996", \
                            "0.285776, 0.308922, 0.370787, 0.483248, 0.851207", \
                            "0.411947, 0.443022, 0.51497, 0.631492, 1.00037") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0362924, 0.0583846, 0.134172, 0.289448, 0.811044", \
                            "0.0363074, 0.0583907, 0.134173, 0.289449, 0.811041", \
                            "0.0374606, 0.0591047, 0.134395, 0.289482, 0.811044", \
                            "0.047149, 0.0672171, 0.138762, 0.290847, 0.811137", \
                            "0.067032, 0.0857352, 0.151604, 0.296243, 0.811801") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0215753, 0.0304581, 0.059782, 0.118386, 0.312429", \
                            "0.0361006, 0.0459056, 0.0753303, 0.133975, 0.328168", \
                            "0.0628902, 0.0810605, 0.122566, 0.185375, 0.379859", \
                            "0.0853829, 0.122576, 0.199438, 0.295665, 0.515215", \
                            "0.064454, 0.13793, 0.280478, 0.445917, 0.76667") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0132458, 0.0247604, 0.0637695, 0.141994, 0.402289", \
                            "0.0159217, 0.0261186, 0.0638092, 0.141993, 0.402293", \
                            "0.0330255, 0.0448396, 0.0785106, 0.14697, 0.402288", \
                            "0.0736288, 0.0909391, 0.133339, 0.201328, 0.421888", \
                            "0.156478, 0.181279, 0.240564, 0.325898, 0.549228") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.190761, 0.232295, 0.363196, 0.61903, 1.4677", \
                            "0.161187, 0.204057, 0.339482, 0.599327, 1.4515", \
                            "0.140657, 0.182671, 0.308215, 0.563628, 1.41575", \
                            "0.124735, 0.160707, 0.282343, 0.533795, 1.36005", \
                            "0.145566, 0.181609, 0.293788, 0.516054, 1.3115") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.503419, 0.59132, 0.864274, 1.38592, 3.09823", \
                            "0.519649, 0.608122, 0.882906, 1.40667, 3.12338", \
                            "0.565736, 0.652116, 0.926639, 1.45355, 3.17428", \
                            "0.646194, 0.728577, 0.997688, 1.52437, 3.2496", \
                            "0.760366, 0.837679, 1.09488, 1.61241, 3.33282") ;
                }
                fall_transition ("scalar") {
                    values ("0") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "!A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.047994, 0.0480175, 0.0480967, 0.0479349, 0.0456406", \
                            "0.0475602, 0.0475846, 0.0476629, 0.0474993, 0.0451978", \
                            "0.0470348, 0.0470597, 0.0471369, 0.046971, 0.0446644", \
                            "0.047303, 0.0473271, 0.0474026, 0.0472327, 0.0449207", \
                            "0.0493784, 0.0494059, 0.0494781, 0.049301, 0.04698") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0134243, 0.0143498, 0.0158807, 0.0168901, 0.017607", \
                            "0.0129521, 0.013877, 0.0154331, 0.0164615, 0.0171856", \
                            "0.0123658, 0.0132084, 0.0147092, 0.0158197, 0.0166717", \
                            "0.0124713, 0.0131693, 0.0145126, 0.0156978, 0.0168386", \
                            "0.014657, 0.0152455, 0.0164179, 0.01756, 0.0188893") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0118142, 0.0117605, 0.0118019, 0.0120361, 0.0125757", \
                            "0.0112324, 0.0112392, 0.0113617, 0.0116265, 0.01218", \
                            "0.010746, 0.0107655, 0.0109123, 0.0111927, 0.011748", \
                            "0.0111395, 0.0111377, 0.0112215, 0.0114253, 0.0118908", \
                            "0.013591, 0.0135782, 0.0136205, 0.0137614, 0.0141324") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0297094, 0.0297514, 0.0298431, 0.0299531, 0.0301415", \
                            "0.0293065, 0.0293473, 0.0294335, 0.0295372, 0.0297105", \
                            "0.028817, 0.0288548, 0.0289321, 0.0290258, 0.0291873", \
                            "0.0291542, 0.0291774, 0.0292354, 0.0293102, 0.0294517", \
                            "0.0314189, 0.0314096, 0.0314168, 0.0314494, 0.0315445") ;
                }
            }
        }
    }

    cell ("evf16__fill_1") {
        area : 2.5024 ;
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
    }

    cell ("evf16__inv_4") {
        area : 10.0096 ;
        cell_footprint : "evf16__inv" ;
        cell_leakage_power : 3.14634 ;
        leakage_power () {
            when : "!A" ;
            value : 0.0173986 ;
        }
        leakage_power () {
            when : "A" ;
            value : 6.27528 ;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            capacitance : 0.0091851 ;
            rise_capacitance : 0.00918505 ;
            fall_capacitance : 0.00918516 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : output ;
            function : "!A" ;
            max_capacitance : 0.3 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0182422, 0.0354407, 0.0885563, 0.193268, 0.541477", \
                            "0.0326781, 0.0509965, 0.104376, 0.209542, 0.558177", \
                            "0.0557473, 0.0962171, 0.16725, 0.27188, 0.620707", \
                            "0.079831, 0.150857, 0.284267, 0.437493, 0.789333", \
                            "0.104655, 0.209789, 0.422887, 0.681703, 1.17127") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0128882, 0.0358565, 0.112374, 0.265387, 0.775416", \
                            "0.0200823, 0.0372386, 0.112375, 0.265387, 0.775416", \
                            "0.0464581, 0.0727987, 0.127581, 0.265818, 0.775416", \
                            "0.0895595, 0.140603, 0.226961, 0.332809, 0.778066", \
                            "0.161094, 0.240391, 0.391495, 0.557719, 0.916818") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0145161, 0.0254685, 0.0594168, 0.126543, 0.349891", \
                            "0.0270688, 0.0415265, 0.075928, 0.143326, 0.366919", \
                            "0.0477184, 0.079171, 0.136006, 0.206845, 0.430554", \
                            "0.070883, 0.128055, 0.232558, 0.354911, 0.601418", \
                            "0.0919355, 0.183291, 0.354449, 0.557359, 0.949012") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00719709, 0.0204284, 0.064571, 0.152856, 0.447147", \
                            "0.0129689, 0.023038, 0.0645713, 0.152858, 0.447144", \
                            "0.0323151, 0.0512038, 0.0863324, 0.157531, 0.447146", \
                            "0.0699988, 0.103633, 0.164258, 0.23793, 0.464898", \
                            "0.138659, 0.192665, 0.290632, 0.407209, 0.64307") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.019263, 0.0204105, 0.0210304, 0.0212133, 0.021283", \
                            "0.0185388, 0.0191613, 0.0201825, 0.0207607, 0.0211263", \
                            "0.0195194, 0.0193438, 0.0194963, 0.0199906, 0.0206812", \
                            "0.0237755, 0.0227089, 0.0214467, 0.0207374, 0.0205761", \
                            "0.0348798, 0.0324475, 0.0291198, 0.026333, 0.0233138") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00462372, -0.00365044, -0.00320681, -0.0030924, -0.00302701", \
                            "-0.00609564, -0.00501137, -0.0038577, -0.00339763, -0.0031511", \
                            "-0.0059967, -0.00583944, -0.00496618, -0.0041393, -0.00347168", \
                            "-0.00246142, -0.00381188, -0.00461773, -0.0044803, -0.00382818", \
                            "0.00818482, 0.00460622, 0.000366033, -0.00183817, -0.00298792") ;
                }
            }
        }
    }

    cell ("evf16__tap_2") {
        area : 5.0048 ;
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
    }
}
