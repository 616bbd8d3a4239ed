library ("evf16__tt_025C_1v80") {
    comment : "written by evf characterise from ngspice runs at tt" ;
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
    nom_temperature : 25 ;
    nom_voltage : 1.8 ;
    operating_conditions ("tt_025C_1v80") {
        process : 1 ;
        temperature : 25 ;
        voltage : 1.8 ;
    }
    default_operating_conditions : "tt_025C_1v80" ;
    voltage_map ("VPWR", 1.8) ;
    voltage_map ("VPB", 1.8) ;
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
        area : 52.5504 ;
        cell_footprint : "evf16__ebuf" ;
        cell_leakage_power : 1.26863 ;
        leakage_power () {
            when : "!A&!TE_B" ;
            value : 2.66791 ;
        }
        leakage_power () {
            when : "!A&TE_B" ;
            value : 0.550485 ;
        }
        leakage_power () {
            when : "A&!TE_B" ;
            value : 0.65563 ;
        }
        leakage_power () {
            when : "A&TE_B" ;
            value : 1.20048 ;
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
            capacitance : 0.00454452 ;
            rise_capacitance : 0.00454451 ;
            fall_capacitance : 0.00454454 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE_B") {
            direction : input ;
            capacitance : 0.0145885 ;
            rise_capacitance : 0.0140386 ;
            fall_capacitance : 0.0151384 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "TE_B" ;
            capacitance : 0.0225086 ;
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
                    values ("0.0764025, 0.0908565, 0.135974, 0.222937, 0.50714", \
                            "0.0910889, 0.105485, 0.150435, 0.237415, 0.521828", \
                            "0.139405, 0.153772, 0.197675, 0.284121, 0.569012", \
                            "0.200116, 0.217805, 0.26271, 0.34782, 0.631955", \
                            "0.251347, 0.274569, 0.327908, 0.412869, 0.694883") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0313014, 0.0487309, 0.108546, 0.229194, 0.630673", \
                            "0.0313092, 0.0487446, 0.10855, 0.229194, 0.630671", \
                            "0.0346967, 0.0508911, 0.108973, 0.229204, 0.63067", \
                            "0.0465336, 0.0618294, 0.113479, 0.230348, 0.630952", \
                            "0.0632518, 0.0819004, 0.129797, 0.236046, 0.632235") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.101544, 0.112794, 0.139764, 0.181434, 0.305445", \
                            "0.116467, 0.127698, 0.154665, 0.196368, 0.320491", \
                            "0.176419, 0.18762, 0.214601, 0.256475, 0.380841", \
                            "0.282666, 0.297301, 0.330632, 0.376846, 0.503184", \
                            "0.417554, 0.436044, 0.479109, 0.536067, 0.669634") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0242308, 0.0323173, 0.0556642, 0.100949, 0.258383", \
                            "0.0242407, 0.0323372, 0.055684, 0.100957, 0.258375", \
                            "0.0255521, 0.0334332, 0.0563864, 0.10127, 0.258423", \
                            "0.0397671, 0.048538, 0.0706247, 0.111354, 0.261547", \
                            "0.059981, 0.0704555, 0.096625, 0.13592, 0.273124") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0548555, 0.0560728, 0.0590385, 0.0615475, 0.0635237", \
                            "0.0543206, 0.0554481, 0.0581977, 0.0607309, 0.0628523", \
                            "0.0540749, 0.0544698, 0.0559548, 0.058126, 0.0609902", \
                            "0.0572321, 0.0569878, 0.0571248, 0.0581801, 0.0607318", \
                            "0.0685715, 0.06765, 0.0665128, 0.0661536, 0.067291") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0671258, 0.0684824, 0.0714638, 0.0736596, 0.0752711", \
                            "0.0663478, 0.0676463, 0.0705942, 0.0728345, 0.0744997", \
                            "0.0659566, 0.0667245, 0.0691224, 0.0716161, 0.073981", \
                            "0.071334, 0.0705508, 0.0713675, 0.0733902, 0.0762602", \
                            "0.0875981, 0.0845405, 0.0823203, 0.0830267, 0.0854918") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0394188, 0.0528714, 0.0959126, 0.180602, 0.460656", \
                            "0.0544224, 0.0679819, 0.111069, 0.195807, 0.47603", \
                            "0.084891, 0.105502, 0.15805, 0.244252, 0.524751", \
                            "0.107271, 0.14793, 0.23753, 0.357152, 0.652993", \
                            "0.0680242, 0.1462, 0.309938, 0.508202, 0.911107") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0298871, 0.0482534, 0.108676, 0.229238, 0.630676", \
                            "0.0306847, 0.0485538, 0.1087, 0.229238, 0.630677", \
                            "0.0505759, 0.0675308, 0.119192, 0.23153, 0.63068", \
                            "0.107012, 0.126831, 0.183079, 0.283038, 0.641426", \
                            "0.225203, 0.249294, 0.319246, 0.432989, 0.760306") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0840276, 0.0936643, 0.118533, 0.159749, 0.283476", \
                            "0.0982931, 0.107939, 0.132817, 0.174048, 0.29787", \
                            "0.154077, 0.16458, 0.190381, 0.231992, 0.356039", \
                            "0.236383, 0.25108, 0.283588, 0.32968, 0.456967", \
                            "0.337282, 0.357404, 0.400606, 0.456391, 0.591694") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0210892, 0.0288726, 0.0533824, 0.100384, 0.258753", \
                            "0.0211011, 0.0288759, 0.0533792, 0.100384, 0.25876", \
                            "0.0238678, 0.0311607, 0.0546214, 0.100881, 0.258862", \
                            "0.036167, 0.0433205, 0.0651378, 0.108201, 0.261502", \
                            "0.0533182, 0.0611239, 0.084064, 0.125069, 0.269212") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.214222, 0.257128, 0.389353, 0.640557, 1.47635", \
                            "0.232177, 0.275289, 0.410734, 0.668815, 1.51472", \
                            "0.25799, 0.299412, 0.433423, 0.694565, 1.54871", \
                            "0.300989, 0.339432, 0.466061, 0.723816, 1.57861", \
                            "0.341897, 0.379151, 0.5034, 0.753364, 1.59576") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.5353, 0.638066, 0.902314, 1.41916, 3.12548", \
                            "0.48406, 0.57301, 0.848663, 1.37325, 3.08782", \
                            "0.410814, 0.495725, 0.771963, 1.30591, 3.03479", \
                            "0.374013, 0.459087, 0.715194, 1.22686, 2.9435", \
                            "0.383655, 0.455843, 0.697672, 1.19449, 2.84343") ;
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
                    values ("-0.025301, -0.0253606, -0.0252323, -0.0248347, -0.0239761", \
                            "-0.0267399, -0.027042, -0.0274831, -0.0276448, -0.0273386", \
                            "-0.027998, -0.028253, -0.0286481, -0.0288818, -0.0289145", \
                            "-0.0275409, -0.0277446, -0.0280639, -0.0282638, -0.0283446", \
                            "-0.0223948, -0.0225691, -0.0228413, -0.0230138, -0.0230958") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.100121, 0.100178, 0.100303, 0.100462, 0.100745", \
                            "0.0993299, 0.0993847, 0.0995075, 0.0996475, 0.0998877", \
                            "0.0995558, 0.0996099, 0.0997295, 0.0998637, 0.100087", \
                            "0.102192, 0.102245, 0.102357, 0.102482, 0.102692", \
                            "0.109616, 0.109667, 0.10977, 0.109881, 0.110072") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.104007, 0.104024, 0.104062, 0.10374, 0.100677", \
                            "0.103231, 0.103244, 0.103279, 0.102939, 0.0998182", \
                            "0.10345, 0.103463, 0.103497, 0.103155, 0.100022", \
                            "0.106075, 0.10608, 0.106109, 0.105765, 0.102631", \
                            "0.113573, 0.113525, 0.113504, 0.113141, 0.109997") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.02627, -0.024991, -0.0228813, -0.0214855, -0.0203999", \
                            "-0.0280766, -0.0269071, -0.0248347, -0.0233444, -0.0221847", \
                            "-0.0299756, -0.0291372, -0.0273315, -0.0255727, -0.0237898", \
                            "-0.029803, -0.0292283, -0.0279837, -0.0265584, -0.0244299", \
                            "-0.0247211, -0.024278, -0.0233693, -0.0223765, -0.0206638") ;
                }
            }
        }
    }

    cell ("evf16__einvp_8") {
        area : 47.5456 ;
        cell_footprint : "evf16__einv" ;
        cell_leakage_power : 0.942023 ;
        leakage_power () {
            when : "!A&!TE" ;
            value : 0.000573969 ;
        }
        leakage_power () {
            when : "!A&TE" ;
            value : 0.550436 ;
        }
        leakage_power () {
            when : "A&!TE" ;
            value : 0.0024726 ;
        }
        leakage_power () {
            when : "A&TE" ;
            value : 3.21461 ;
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
            capacitance : 0.0186766 ;
            rise_capacitance : 0.0186766 ;
            fall_capacitance : 0.0186766 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE") {
            direction : input ;
            capacitance : 0.0120069 ;
            rise_capacitance : 0.0126003 ;
            fall_capacitance : 0.0114135 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "!A" ;
            three_state : "!TE" ;
            capacitance : 0.0217896 ;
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
                    values ("0.0258676, 0.0402636, 0.0848621, 0.170712, 0.453848", \
                            "0.0386467, 0.0516669, 0.0955747, 0.18234, 0.466719", \
                            "0.0656629, 0.0903914, 0.147516, 0.232784, 0.516432", \
                            "0.106364, 0.143594, 0.2357, 0.364147, 0.657822", \
                            "0.175131, 0.22596, 0.353361, 0.541739, 0.963957") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.025796, 0.044522, 0.105551, 0.226282, 0.627633", \
                            "0.0295653, 0.04519, 0.105338, 0.226262, 0.627628", \
                            "0.0539327, 0.0752371, 0.124532, 0.229312, 0.627625", \
                            "0.0945713, 0.126296, 0.203579, 0.308857, 0.642915", \
                            "0.170536, 0.210443, 0.318059, 0.475798, 0.818587") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.015559, 0.0217163, 0.0406599, 0.0775171, 0.199623", \
                            "0.0254808, 0.034023, 0.0541429, 0.0913978, 0.213861", \
                            "0.0350571, 0.0523354, 0.0913593, 0.142306, 0.266413", \
                            "0.0319423, 0.0612511, 0.127769, 0.216261, 0.400579", \
                            "-0.00222681, 0.0427052, 0.145525, 0.282834, 0.573436") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00979041, 0.0171654, 0.0415129, 0.0900458, 0.251727", \
                            "0.0150632, 0.0214243, 0.0421628, 0.0900476, 0.251731", \
                            "0.0340348, 0.0453232, 0.0712068, 0.108786, 0.252558", \
                            "0.0725336, 0.0908917, 0.132554, 0.189441, 0.318635", \
                            "0.146473, 0.173441, 0.235767, 0.3202, 0.506415") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0532876, 0.0555418, 0.0581343, 0.0592915, 0.0599811", \
                            "0.0512093, 0.0520567, 0.0544179, 0.0568365, 0.0590499", \
                            "0.0554807, 0.0549299, 0.0543467, 0.0547072, 0.0567515", \
                            "0.0722665, 0.0701603, 0.0665126, 0.0630534, 0.059518", \
                            "0.115103, 0.11049, 0.102105, 0.0936446, 0.0807601") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00675745, -0.00511556, -0.0036304, -0.0030603, -0.00259721", \
                            "-0.0100136, -0.0082997, -0.00534158, -0.0035061, -0.00227352", \
                            "-0.00978759, -0.00986157, -0.00845057, -0.00617444, -0.0035189", \
                            "0.00450771, 0.000799978, -0.00411845, -0.0055998, -0.00449752", \
                            "0.0464407, 0.0389843, 0.0239985, 0.0109875, 0.00184623") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0813049, 0.0952083, 0.138509, 0.223241, 0.503417", \
                            "0.0959551, 0.109862, 0.153169, 0.237916, 0.518213", \
                            "0.1422, 0.156762, 0.200623, 0.285447, 0.565798", \
                            "0.197971, 0.215446, 0.262457, 0.348032, 0.628623", \
                            "0.244076, 0.267775, 0.323533, 0.412886, 0.694231") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0305978, 0.0476683, 0.10651, 0.2264, 0.627627", \
                            "0.0306065, 0.0476721, 0.106512, 0.2264, 0.627631", \
                            "0.032801, 0.0492777, 0.107109, 0.226487, 0.627629", \
                            "0.0418607, 0.0568068, 0.110963, 0.227609, 0.627755", \
                            "0.0596252, 0.0738639, 0.123338, 0.233047, 0.628342") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0171137, 0.0226753, 0.0409111, 0.0773474, 0.198186", \
                            "0.0279804, 0.0350271, 0.0541046, 0.0905892, 0.211585", \
                            "0.0404641, 0.0549673, 0.0880417, 0.133793, 0.257128", \
                            "0.0302587, 0.0593711, 0.122396, 0.202077, 0.368178", \
                            "-0.0531011, 0.00279887, 0.11806, 0.256345, 0.524105") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0101249, 0.0171666, 0.0412816, 0.0899222, 0.251729", \
                            "0.0145216, 0.0203774, 0.0420819, 0.0899119, 0.251732", \
                            "0.0333439, 0.0413568, 0.0631905, 0.102723, 0.252841", \
                            "0.0732046, 0.0854689, 0.117137, 0.16506, 0.297323", \
                            "0.151338, 0.168296, 0.213852, 0.281348, 0.441377") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.20411, 0.246129, 0.378556, 0.635778, 1.48491", \
                            "0.173608, 0.215505, 0.351587, 0.614211, 1.46954", \
                            "0.171208, 0.206598, 0.331717, 0.586867, 1.44017", \
                            "0.185805, 0.221321, 0.340936, 0.590879, 1.41557", \
                            "0.277443, 0.311292, 0.419995, 0.644213, 1.44431") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.526219, 0.612776, 0.884305, 1.4055, 3.11654", \
                            "0.539606, 0.62629, 0.898697, 1.42079, 3.13274", \
                            "0.573481, 0.658579, 0.931637, 1.45801, 3.17547", \
                            "0.636678, 0.718886, 0.987917, 1.51457, 3.23717", \
                            "0.740758, 0.818901, 1.07839, 1.59773, 3.31777") ;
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
                    values ("0.0636375, 0.0636428, 0.0636777, 0.0633588, 0.0602869", \
                            "0.0630916, 0.0630982, 0.0631323, 0.0628109, 0.0597283", \
                            "0.0626034, 0.0626111, 0.0626449, 0.0623226, 0.0592337", \
                            "0.0636937, 0.0637029, 0.0637371, 0.0634127, 0.0603191", \
                            "0.0692358, 0.0692629, 0.0693176, 0.0690025, 0.0659083") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0167625, 0.0178561, 0.0197658, 0.0211169, 0.0221421", \
                            "0.016064, 0.017151, 0.0190817, 0.0204557, 0.0214879", \
                            "0.0156106, 0.01657, 0.0183944, 0.0198723, 0.0211154", \
                            "0.0172484, 0.0180439, 0.019651, 0.0211574, 0.0227129", \
                            "0.023633, 0.0243111, 0.0257121, 0.0271285, 0.0288504") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0152665, 0.0151359, 0.0149754, 0.0150092, 0.0153748", \
                            "0.0143362, 0.0142828, 0.014253, 0.0143526, 0.0147676", \
                            "0.0140537, 0.0140109, 0.0139956, 0.0140944, 0.014468", \
                            "0.0160115, 0.0159646, 0.0159232, 0.0159642, 0.0162035", \
                            "0.0226458, 0.0225957, 0.0225414, 0.0225543, 0.022717") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0414498, 0.0414862, 0.0415355, 0.041572, 0.041651", \
                            "0.040924, 0.0409609, 0.0410082, 0.0410416, 0.0411083", \
                            "0.0404463, 0.0404815, 0.0405268, 0.0405588, 0.0406202", \
                            "0.0415874, 0.0416071, 0.0416326, 0.0416544, 0.0417097", \
                            "0.0473941, 0.0473681, 0.0473346, 0.0473163, 0.047339") ;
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
        area : 12.512 ;
        cell_footprint : "evf16__inv" ;
        cell_leakage_power : 0.66744 ;
        leakage_power () {
            when : "!A" ;
            value : 0.00138261 ;
        }
        leakage_power () {
            when : "A" ;
            value : 1.3335 ;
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
            capacitance : 0.00923135 ;
            rise_capacitance : 0.00923129 ;
            fall_capacitance : 0.00923141 ;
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
                    values ("0.0156783, 0.0290044, 0.0707065, 0.152634, 0.424776", \
                            "0.0287679, 0.044321, 0.0857199, 0.16798, 0.440555", \
                            "0.0506055, 0.0829757, 0.145024, 0.227962, 0.500117", \
                            "0.0837346, 0.13491, 0.24325, 0.377185, 0.662522", \
                            "0.139419, 0.21057, 0.36952, 0.582093, 1.01193") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0114757, 0.0295469, 0.0897704, 0.210201, 0.611619", \
                            "0.0198174, 0.0327174, 0.0897706, 0.210199, 0.611621", \
                            "0.0430854, 0.0668201, 0.112348, 0.214125, 0.61162", \
                            "0.0826339, 0.123487, 0.20396, 0.298184, 0.626005", \
                            "0.158766, 0.212583, 0.339506, 0.497048, 0.805466") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0112701, 0.0186333, 0.041672, 0.0871947, 0.238637", \
                            "0.019609, 0.0317321, 0.0563952, 0.102073, 0.253671", \
                            "0.0266675, 0.0517371, 0.100095, 0.158576, 0.310118", \
                            "0.0217364, 0.0647065, 0.149454, 0.253795, 0.461217", \
                            "-0.0113704, 0.0539771, 0.186401, 0.352445, 0.687647") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00560858, 0.0144713, 0.0440574, 0.103235, 0.300498", \
                            "0.0125055, 0.0203755, 0.0447923, 0.103236, 0.300506", \
                            "0.0305373, 0.0461419, 0.0763349, 0.118931, 0.300502", \
                            "0.0673496, 0.0929, 0.144358, 0.208823, 0.352767", \
                            "0.140443, 0.177021, 0.254819, 0.355142, 0.562188") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0250991, 0.0264589, 0.027536, 0.0279189, 0.0280923", \
                            "0.0246161, 0.0250175, 0.0260998, 0.0270149, 0.0277371", \
                            "0.0276528, 0.0269547, 0.0263223, 0.0263573, 0.0270463", \
                            "0.0385804, 0.0362927, 0.0331818, 0.0307025, 0.0285224", \
                            "0.0659921, 0.0612275, 0.0541291, 0.0477233, 0.0391643") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00458493, -0.00350537, -0.00290396, -0.00273245, -0.00265097", \
                            "-0.00628073, -0.0052188, -0.00383718, -0.00319289, -0.00282144", \
                            "-0.00505073, -0.00559351, -0.00503677, -0.00414051, -0.00326876", \
                            "0.00474625, 0.000752607, -0.00286209, -0.0037054, -0.00344897", \
                            "0.0316771, 0.0237193, 0.0113527, 0.00373228, -0.000594666") ;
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
