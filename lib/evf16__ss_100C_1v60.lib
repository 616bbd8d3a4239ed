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
        area : 52.5504 ;
        cell_footprint : "evf16__ebuf" ;
        cell_leakage_power : 6.15609 ;
        leakage_power () {
            when : "!A&!TE_B" ;
            value : 12.5721 ;
        }
        leakage_power () {
            when : "!A&TE_B" ;
            value : 2.92551 ;
        }
        leakage_power () {
            when : "A&!TE_B" ;
            value : 3.14899 ;
        }
        leakage_power () {
            when : "A&TE_B" ;
            value : 5.97778 ;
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
            capacitance : 0.00446523 ;
            rise_capacitance : 0.00446522 ;
            fall_capacitance : 0.00446524 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE_B") {
            direction : input ;
            capacitance : 0.0144966 ;
            rise_capacitance : 0.0139463 ;
            fall_capacitance : 0.0150469 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "TE_B" ;
            capacitance : 0.0241736 ;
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
                    values ("0.110521, 0.130037, 0.189422, 0.303063, 0.675149", \
                            "0.126985, 0.146469, 0.205817, 0.319526, 0.691783", \
                            "0.188608, 0.207654, 0.266136, 0.379773, 0.752725", \
                            "0.298999, 0.320661, 0.379753, 0.49241, 0.865073", \
                            "0.43745, 0.466095, 0.532413, 0.644436, 1.01554") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0447205, 0.0674166, 0.144742, 0.301461, 0.823612", \
                            "0.0447256, 0.0674259, 0.144745, 0.301461, 0.823612", \
                            "0.0457696, 0.0680554, 0.144878, 0.301466, 0.823611", \
                            "0.0585567, 0.0784307, 0.148972, 0.302406, 0.823639", \
                            "0.0802808, 0.101775, 0.164025, 0.30734, 0.824925") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.143031, 0.158925, 0.198641, 0.262856, 0.460714", \
                            "0.158736, 0.174629, 0.214366, 0.278621, 0.476605", \
                            "0.221133, 0.236859, 0.276464, 0.340869, 0.539154", \
                            "0.35391, 0.372329, 0.416057, 0.483051, 0.681988", \
                            "0.515922, 0.540114, 0.595204, 0.670958, 0.874482") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0350922, 0.047343, 0.0845455, 0.158527, 0.414951", \
                            "0.0350987, 0.047353, 0.084552, 0.158529, 0.414949", \
                            "0.0353301, 0.0476559, 0.08481, 0.158628, 0.414952", \
                            "0.0479333, 0.0598692, 0.0946622, 0.164515, 0.415857", \
                            "0.0727391, 0.0866527, 0.121578, 0.185644, 0.42438") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0453534, 0.0463735, 0.0485708, 0.0502333, 0.0514535", \
                            "0.0449879, 0.0459801, 0.0481468, 0.0498525, 0.0511051", \
                            "0.0442942, 0.0448831, 0.0464477, 0.0481809, 0.049974", \
                            "0.0451447, 0.0452559, 0.0459411, 0.0471877, 0.0491992", \
                            "0.0495089, 0.0491829, 0.0489777, 0.0493921, 0.0508877") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0533953, 0.0545944, 0.0570611, 0.0588476, 0.0601406", \
                            "0.0529408, 0.0541235, 0.056597, 0.0584065, 0.0597162", \
                            "0.0522166, 0.0531282, 0.0553214, 0.0573118, 0.059034", \
                            "0.0533474, 0.0535764, 0.0548896, 0.0567711, 0.0591004", \
                            "0.0593017, 0.0585183, 0.0584842, 0.0596179, 0.0619059") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0538163, 0.0717341, 0.1286, 0.239789, 0.606994", \
                            "0.0700349, 0.0879721, 0.144868, 0.256124, 0.623544", \
                            "0.107215, 0.130834, 0.193501, 0.305219, 0.672906", \
                            "0.14197, 0.185446, 0.28513, 0.426293, 0.800855", \
                            "0.113302, 0.198407, 0.379189, 0.601448, 1.07704") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0423015, 0.0663985, 0.144944, 0.301583, 0.82362", \
                            "0.0424493, 0.0664266, 0.14493, 0.301578, 0.823618", \
                            "0.059851, 0.081221, 0.151074, 0.301942, 0.823619", \
                            "0.117216, 0.141756, 0.213099, 0.342121, 0.827083", \
                            "0.246724, 0.275119, 0.35817, 0.498675, 0.923198") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.120409, 0.134131, 0.171532, 0.235472, 0.432347", \
                            "0.135173, 0.148903, 0.186314, 0.250272, 0.447251", \
                            "0.196525, 0.210379, 0.247911, 0.311926, 0.508959", \
                            "0.302635, 0.31998, 0.362317, 0.429672, 0.628828", \
                            "0.417863, 0.441913, 0.495454, 0.571047, 0.776722") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0309891, 0.0437041, 0.0832292, 0.159034, 0.415483", \
                            "0.0309987, 0.043704, 0.0832234, 0.159033, 0.415483", \
                            "0.0315625, 0.044066, 0.0833838, 0.159102, 0.415494", \
                            "0.0422927, 0.0539079, 0.0908999, 0.164151, 0.416944", \
                            "0.062325, 0.0740137, 0.109345, 0.178224, 0.422901") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.241298, 0.283092, 0.412622, 0.662241, 1.49883", \
                            "0.262234, 0.305065, 0.438976, 0.694731, 1.53992", \
                            "0.308307, 0.349725, 0.483616, 0.74389, 1.59722", \
                            "0.389234, 0.427486, 0.556011, 0.814487, 1.66988", \
                            "0.505293, 0.543039, 0.666409, 0.915788, 1.76098") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.538318, 0.671966, 0.937047, 1.45587, 3.16903", \
                            "0.523448, 0.611569, 0.885741, 1.41028, 3.12917", \
                            "0.447203, 0.533617, 0.811945, 1.34635, 3.07742", \
                            "0.41716, 0.502667, 0.755026, 1.26928, 2.99055", \
                            "0.444698, 0.516712, 0.758909, 1.25305, 2.89776") ;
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
                    values ("-0.0193749, -0.0193956, -0.0192084, -0.0187542, -0.017736", \
                            "-0.0205129, -0.0206954, -0.020915, -0.0208593, -0.0203014", \
                            "-0.021584, -0.0217843, -0.0220785, -0.0221955, -0.0220002", \
                            "-0.02184, -0.0220036, -0.0222541, -0.022378, -0.022298", \
                            "-0.0202042, -0.020344, -0.0205593, -0.0206729, -0.02063") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0788169, 0.0788725, 0.0790016, 0.079164, 0.0794562", \
                            "0.0782959, 0.0783477, 0.0784728, 0.0786231, 0.0788747", \
                            "0.0780644, 0.0781134, 0.0782341, 0.0783776, 0.0786145", \
                            "0.0789438, 0.0789897, 0.0791, 0.0792317, 0.079454", \
                            "0.0818856, 0.0819254, 0.0820188, 0.0821299, 0.0823273") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0836312, 0.0836462, 0.0836885, 0.0834362, 0.0810118", \
                            "0.0831154, 0.0831272, 0.0831664, 0.0829007, 0.0804324", \
                            "0.0828679, 0.0828793, 0.0829178, 0.08265, 0.0801722", \
                            "0.0837098, 0.0837199, 0.0837572, 0.0834895, 0.0810108", \
                            "0.0866061, 0.0865998, 0.0866232, 0.0863504, 0.0838726") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.020221, -0.0192193, -0.0175092, -0.0163368, -0.015432", \
                            "-0.0215118, -0.0205813, -0.0189327, -0.0177417, -0.0168089", \
                            "-0.0231431, -0.0224286, -0.0208984, -0.0194731, -0.0181081", \
                            "-0.0236998, -0.0232132, -0.0221142, -0.0208428, -0.0190861", \
                            "-0.0221844, -0.0218245, -0.0210372, -0.0201256, -0.0185596") ;
                }
            }
        }
    }

    cell ("evf16__einvp_8") {
        area : 47.5456 ;
        cell_footprint : "evf16__einv" ;
        cell_leakage_power : 4.60071 ;
        leakage_power () {
            when : "!A&!TE" ;
            value : 0.0349478 ;
        }
        leakage_power () {
            when : "!A&TE" ;
            value : 2.89437 ;
        }
        leakage_power () {
            when : "A&!TE" ;
            value : 0.0693693 ;
        }
        leakage_power () {
            when : "A&TE" ;
            value : 15.4041 ;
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
            capacitance : 0.0183625 ;
            rise_capacitance : 0.0183625 ;
            fall_capacitance : 0.0183626 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE") {
            direction : input ;
            capacitance : 0.0116554 ;
            rise_capacitance : 0.012217 ;
            fall_capacitance : 0.0110938 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "!A" ;
            three_state : "!TE" ;
            capacitance : 0.0234316 ;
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
                    values ("0.0360012, 0.0543691, 0.111723, 0.223703, 0.594531", \
                            "0.0478435, 0.0652056, 0.123228, 0.236496, 0.608451", \
                            "0.081527, 0.110191, 0.175557, 0.287442, 0.66018", \
                            "0.118649, 0.166554, 0.27946, 0.430086, 0.802793", \
                            "0.161425, 0.230217, 0.398587, 0.633879, 1.13222") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0362571, 0.0604994, 0.139942, 0.29712, 0.819126", \
                            "0.0369146, 0.0597144, 0.139779, 0.297097, 0.819125", \
                            "0.0659624, 0.0900023, 0.150668, 0.296693, 0.819123", \
                            "0.115249, 0.152864, 0.239161, 0.359627, 0.821849", \
                            "0.194176, 0.248721, 0.380955, 0.557931, 0.96162") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0241412, 0.0338818, 0.0640896, 0.12316, 0.319052", \
                            "0.037804, 0.0479102, 0.0789824, 0.138713, 0.335158", \
                            "0.0653537, 0.0861363, 0.133049, 0.196544, 0.3936", \
                            "0.0968468, 0.133351, 0.216208, 0.324695, 0.551105", \
                            "0.126771, 0.184401, 0.315876, 0.489457, 0.847961") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0169183, 0.02878, 0.067967, 0.146094, 0.406343", \
                            "0.0193941, 0.0294421, 0.0679449, 0.146094, 0.406348", \
                            "0.0414882, 0.0550932, 0.0878766, 0.151537, 0.406344", \
                            "0.0848259, 0.107688, 0.159193, 0.229973, 0.431837", \
                            "0.161257, 0.197208, 0.277239, 0.383098, 0.61511") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0444738, 0.0458788, 0.0471798, 0.0477043, 0.0480038", \
                            "0.042137, 0.0431671, 0.0452327, 0.0467469, 0.0478612", \
                            "0.0429755, 0.0429609, 0.0434268, 0.0445864, 0.0465118", \
                            "0.0495429, 0.0486537, 0.0471709, 0.0461165, 0.0459902", \
                            "0.0674235, 0.0652511, 0.0612955, 0.0573289, 0.0521588") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00373295, -0.00261893, -0.00167967, -0.00132078, -0.00110882", \
                            "-0.0064547, -0.00495499, -0.00266411, -0.00139577, -0.000580739", \
                            "-0.00773333, -0.00719898, -0.00542385, -0.00338999, -0.00137722", \
                            "-0.00301618, -0.00404742, -0.00492893, -0.00449349, -0.00262505", \
                            "0.0137692, 0.0105799, 0.00515183, 0.00136137, -0.000859562") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.118556, 0.137229, 0.194696, 0.306019, 0.67343", \
                            "0.134796, 0.153475, 0.210953, 0.322295, 0.689837", \
                            "0.196231, 0.215129, 0.272778, 0.384168, 0.751765", \
                            "0.301658, 0.32329, 0.384079, 0.496323, 0.864232", \
                            "0.43451, 0.462431, 0.531894, 0.647734, 1.01641") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0440508, 0.0661697, 0.142145, 0.297519, 0.819126", \
                            "0.0440677, 0.0661769, 0.142147, 0.297519, 0.819127", \
                            "0.0449064, 0.0667134, 0.142321, 0.297548, 0.819127", \
                            "0.0538694, 0.0741311, 0.146254, 0.298756, 0.819196", \
                            "0.0735859, 0.092185, 0.15857, 0.303978, 0.81976") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0259286, 0.0348204, 0.0641265, 0.122652, 0.316674", \
                            "0.0414591, 0.0507092, 0.0800746, 0.138645, 0.332823", \
                            "0.0727406, 0.0889741, 0.128493, 0.190398, 0.384825", \
                            "0.104293, 0.136792, 0.20872, 0.302334, 0.520303", \
                            "0.100139, 0.163375, 0.29577, 0.455997, 0.773164") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0172533, 0.0287192, 0.0676584, 0.145928, 0.406342", \
                            "0.0191078, 0.0296241, 0.0676905, 0.145926, 0.406338", \
                            "0.0370684, 0.0480507, 0.0811458, 0.150356, 0.406335", \
                            "0.0802385, 0.0957345, 0.13637, 0.203856, 0.425249", \
                            "0.167379, 0.189053, 0.24502, 0.328932, 0.55184") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.222929, 0.263453, 0.394098, 0.650825, 1.50193", \
                            "0.192021, 0.234027, 0.368958, 0.629465, 1.48374", \
                            "0.173217, 0.208994, 0.334705, 0.591884, 1.44689", \
                            "0.152314, 0.188254, 0.309283, 0.558783, 1.38862", \
                            "0.173134, 0.207857, 0.318533, 0.539707, 1.33738") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.573049, 0.656891, 0.927284, 1.44855, 3.16331", \
                            "0.605999, 0.672776, 0.944226, 1.46622, 3.18206", \
                            "0.631175, 0.716245, 0.988536, 1.51374, 3.23291", \
                            "0.709217, 0.791256, 1.05969, 1.58564, 3.3097", \
                            "0.823271, 0.900509, 1.15747, 1.67536, 3.39543") ;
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
                    values ("0.0520046, 0.0520136, 0.0520593, 0.0518168, 0.0493912", \
                            "0.0516184, 0.0516284, 0.0516736, 0.0514296, 0.048997", \
                            "0.051125, 0.0511358, 0.0511806, 0.0509353, 0.048498", \
                            "0.0513732, 0.0513851, 0.0514287, 0.0511813, 0.0487406", \
                            "0.0533899, 0.0534054, 0.0534494, 0.0531978, 0.0507515") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0137781, 0.0146257, 0.0161282, 0.0172075, 0.0180309", \
                            "0.0133775, 0.0142285, 0.0157561, 0.0168479, 0.0176648", \
                            "0.0128399, 0.0136258, 0.0151121, 0.0162752, 0.0171984", \
                            "0.0129725, 0.0136245, 0.0149515, 0.0161722, 0.0173655", \
                            "0.0151543, 0.0157017, 0.0168549, 0.0180221, 0.0193986") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0124869, 0.0123995, 0.0123398, 0.0124831, 0.013012", \
                            "0.0119108, 0.011886, 0.0119182, 0.0121024, 0.0126485", \
                            "0.0114123, 0.0114067, 0.0114775, 0.0116856, 0.01223", \
                            "0.0118145, 0.0117982, 0.0118267, 0.0119636, 0.0123832", \
                            "0.014242, 0.0142203, 0.0142244, 0.0143136, 0.0146322") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.033923, 0.0339656, 0.0340351, 0.0341044, 0.034238", \
                            "0.0335595, 0.033602, 0.0336687, 0.0337336, 0.0338552", \
                            "0.0330948, 0.0331355, 0.0331977, 0.0332575, 0.033369", \
                            "0.0333945, 0.0334293, 0.0334794, 0.033528, 0.0336257", \
                            "0.0355775, 0.0355831, 0.0355973, 0.0356155, 0.0356772") ;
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
        cell_leakage_power : 3.14901 ;
        leakage_power () {
            when : "!A" ;
            value : 0.0212256 ;
        }
        leakage_power () {
            when : "A" ;
            value : 6.27679 ;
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
            capacitance : 0.00906853 ;
            rise_capacitance : 0.00906846 ;
            fall_capacitance : 0.0090686 ;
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
                    values ("0.0206726, 0.0375657, 0.0905734, 0.195269, 0.543474", \
                            "0.0358045, 0.053116, 0.106429, 0.211558, 0.560177", \
                            "0.0627988, 0.100247, 0.169295, 0.273919, 0.62272", \
                            "0.0917141, 0.158304, 0.288255, 0.439897, 0.791363", \
                            "0.121824, 0.221157, 0.429551, 0.685842, 1.17347") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0158887, 0.0388402, 0.115353, 0.268365, 0.778393", \
                            "0.0216366, 0.0398851, 0.115353, 0.268364, 0.778393", \
                            "0.0508866, 0.075224, 0.129897, 0.26873, 0.778392", \
                            "0.0979144, 0.145356, 0.229314, 0.334872, 0.78095", \
                            "0.173208, 0.248387, 0.395656, 0.560149, 0.919022") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.015993, 0.0267643, 0.0606629, 0.127783, 0.351134", \
                            "0.0294812, 0.042867, 0.0771931, 0.144573, 0.36816", \
                            "0.0530288, 0.0822664, 0.137637, 0.208103, 0.431799", \
                            "0.0805216, 0.133769, 0.235623, 0.356794, 0.60267", \
                            "0.107118, 0.192565, 0.359555, 0.560536, 0.95074") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00895246, 0.0221736, 0.0663104, 0.154596, 0.44888", \
                            "0.014544, 0.0244457, 0.0663102, 0.154594, 0.448884", \
                            "0.0355513, 0.0530736, 0.0874932, 0.159105, 0.448884", \
                            "0.0757416, 0.106924, 0.166076, 0.239141, 0.466451", \
                            "0.147699, 0.197996, 0.293532, 0.409078, 0.644195") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0210184, 0.0219135, 0.0224497, 0.0226202, 0.0226764", \
                            "0.0201062, 0.0206861, 0.0216338, 0.0221804, 0.0225326", \
                            "0.0209315, 0.0207959, 0.020956, 0.0214324, 0.0220987", \
                            "0.0250126, 0.024071, 0.0228731, 0.0221799, 0.0220094", \
                            "0.0358653, 0.0336748, 0.0304866, 0.0277488, 0.0247513") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00274295, -0.00199889, -0.00161748, -0.00151103, -0.00144554", \
                            "-0.00426216, -0.00329334, -0.00224388, -0.0018094, -0.00157147", \
                            "-0.0043655, -0.0041689, -0.00332545, -0.00253218, -0.00188563", \
                            "-0.00112097, -0.00226781, -0.0029955, -0.00285972, -0.00222971", \
                            "0.00915573, 0.0059236, 0.00191256, -0.000232671, -0.00137822") ;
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
