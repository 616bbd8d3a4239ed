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
            capacitance : 0.0145029 ;
            rise_capacitance : 0.0139515 ;
            fall_capacitance : 0.0150542 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "TE_B" ;
            capacitance : 0.0241491 ;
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
                    values ("0.11058, 0.130087, 0.189463, 0.3031, 0.675184", \
                            "0.127043, 0.146519, 0.205859, 0.319563, 0.691818", \
                            "0.188666, 0.207705, 0.266179, 0.379811, 0.752761", \
                            "0.299069, 0.320717, 0.379799, 0.492452, 0.865113", \
                            "0.437539, 0.466162, 0.532462, 0.644482, 1.01558") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0447436, 0.0674366, 0.14476, 0.301479, 0.82363", \
                            "0.0447488, 0.067446, 0.144763, 0.301479, 0.82363", \
                            "0.0457918, 0.068076, 0.144897, 0.301484, 0.823629", \
                            "0.0585801, 0.0784474, 0.148989, 0.302424, 0.823658", \
                            "0.0803126, 0.10179, 0.164037, 0.307356, 0.824943") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.143093, 0.158974, 0.198676, 0.262887, 0.460742", \
                            "0.158798, 0.174678, 0.214401, 0.278651, 0.476633", \
                            "0.221194, 0.236908, 0.276499, 0.3409, 0.539182", \
                            "0.353984, 0.372386, 0.416097, 0.483084, 0.682019", \
                            "0.516014, 0.540186, 0.595252, 0.670996, 0.874518") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0351343, 0.0473785, 0.0845774, 0.158558, 0.414983", \
                            "0.0351402, 0.0473886, 0.0845842, 0.15856, 0.41498", \
                            "0.0353715, 0.0476909, 0.0848418, 0.158659, 0.414984", \
                            "0.0479704, 0.0598995, 0.09469, 0.164544, 0.415887", \
                            "0.0727741, 0.0866775, 0.121596, 0.185665, 0.424408") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0453498, 0.0463692, 0.0485643, 0.0502253, 0.0514448", \
                            "0.0449844, 0.0459758, 0.0481403, 0.0498445, 0.0510964", \
                            "0.0442895, 0.0448782, 0.0464418, 0.0481737, 0.0499657", \
                            "0.0451384, 0.04525, 0.0459351, 0.0471811, 0.0491914", \
                            "0.0495008, 0.0491758, 0.0489712, 0.0493856, 0.0508803") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0534732, 0.0546725, 0.0571379, 0.0589232, 0.0602155", \
                            "0.0530187, 0.0542017, 0.0566738, 0.0584822, 0.0597911", \
                            "0.0522941, 0.0532061, 0.0553983, 0.0573876, 0.059109", \
                            "0.053421, 0.0536524, 0.0549662, 0.0568471, 0.0591756", \
                            "0.0593668, 0.0585899, 0.0585597, 0.0596938, 0.0619812") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0538058, 0.0717186, 0.128578, 0.239762, 0.606962", \
                            "0.0700259, 0.0879583, 0.144848, 0.2561, 0.623515", \
                            "0.107191, 0.130807, 0.193476, 0.305193, 0.672877", \
                            "0.141921, 0.185393, 0.285084, 0.426255, 0.800822", \
                            "0.113229, 0.198329, 0.379119, 0.601389, 1.07699") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0423329, 0.0664228, 0.144961, 0.3016, 0.823638", \
                            "0.0424801, 0.0664503, 0.144947, 0.301595, 0.823636", \
                            "0.0598687, 0.0812427, 0.151095, 0.301959, 0.823637", \
                            "0.117193, 0.141752, 0.213115, 0.342145, 0.827104", \
                            "0.246639, 0.275074, 0.358164, 0.498692, 0.923227") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.120469, 0.134184, 0.171576, 0.235513, 0.432386", \
                            "0.135232, 0.148954, 0.186357, 0.250312, 0.447289", \
                            "0.196584, 0.21043, 0.247954, 0.311965, 0.508996", \
                            "0.302713, 0.320045, 0.36237, 0.429719, 0.628873", \
                            "0.417975, 0.442004, 0.495523, 0.571107, 0.776778") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0310356, 0.0437467, 0.0832645, 0.159067, 0.415514", \
                            "0.031045, 0.0437457, 0.0832593, 0.159065, 0.415515", \
                            "0.0316074, 0.0441069, 0.083419, 0.159135, 0.415526", \
                            "0.0423388, 0.0539497, 0.0909356, 0.164185, 0.416976", \
                            "0.0623796, 0.0740582, 0.109383, 0.178258, 0.422934") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.241421, 0.283198, 0.412686, 0.662258, 1.4988", \
                            "0.262382, 0.305205, 0.439098, 0.694834, 1.54", \
                            "0.308455, 0.349869, 0.483752, 0.744019, 1.59735", \
                            "0.38937, 0.427621, 0.55615, 0.814623, 1.67001", \
                            "0.505441, 0.543182, 0.666551, 0.91593, 1.76112") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.538303, 0.671715, 0.936813, 1.45565, 3.16881", \
                            "0.523123, 0.611261, 0.885458, 1.41001, 3.12892", \
                            "0.446885, 0.533305, 0.811649, 1.34607, 3.07715", \
                            "0.4168, 0.50239, 0.754745, 1.269, 2.99028", \
                            "0.444351, 0.516319, 0.758562, 1.25278, 2.89749") ;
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
                    values ("-0.0193705, -0.0193917, -0.0192059, -0.0187534, -0.0177378", \
                            "-0.0205147, -0.0206977, -0.0209184, -0.0208639, -0.020308", \
                            "-0.0215908, -0.0217914, -0.0220865, -0.0222043, -0.0220102", \
                            "-0.0218495, -0.0220135, -0.0222645, -0.0223889, -0.0223098", \
                            "-0.0202152, -0.0203552, -0.0205709, -0.0206849, -0.0206424") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0789032, 0.0789589, 0.0790889, 0.0792529, 0.0795477", \
                            "0.0783821, 0.078434, 0.07856, 0.0787119, 0.0789664", \
                            "0.0781504, 0.0781995, 0.0783212, 0.0784663, 0.078706", \
                            "0.0790302, 0.079076, 0.0791871, 0.0793203, 0.0795453", \
                            "0.0819727, 0.0820124, 0.0821063, 0.0822186, 0.0824186") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0836483, 0.0836639, 0.0837076, 0.0834565, 0.0810329", \
                            "0.0831324, 0.0831449, 0.0831854, 0.0829209, 0.0804537", \
                            "0.0828849, 0.082897, 0.0829368, 0.0826703, 0.0801935", \
                            "0.0837271, 0.0837378, 0.0837766, 0.0835101, 0.0810325", \
                            "0.0866239, 0.0866182, 0.0866431, 0.0863715, 0.0838949") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.0202254, -0.0192235, -0.0175138, -0.0163423, -0.0154383", \
                            "-0.0215184, -0.0205877, -0.0189392, -0.0177487, -0.0168166", \
                            "-0.0231514, -0.0224368, -0.0209064, -0.0194811, -0.0181163", \
                            "-0.0237089, -0.0232222, -0.0221232, -0.0208517, -0.0190947", \
                            "-0.0221935, -0.0218336, -0.0210464, -0.0201349, -0.0185687") ;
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
            capacitance : 0.0183509 ;
            rise_capacitance : 0.0183509 ;
            fall_capacitance : 0.0183509 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE") {
            direction : input ;
            capacitance : 0.0116907 ;
            rise_capacitance : 0.0122502 ;
            fall_capacitance : 0.0111312 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "!A" ;
            three_state : "!TE" ;
            capacitance : 0.0234294 ;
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
                    values ("0.0359866, 0.054352, 0.111702, 0.22368, 0.594508", \
                            "0.0478318, 0.0651916, 0.123209, 0.236475, 0.608427", \
                            "0.0815085, 0.110176, 0.175543, 0.287425, 0.660159", \
                            "0.118623, 0.166532, 0.279443, 0.430072, 0.802776", \
                            "0.16139, 0.230188, 0.398564, 0.633861, 1.13221") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0362453, 0.0604869, 0.139929, 0.297108, 0.819114", \
                            "0.0369056, 0.0597016, 0.139767, 0.297085, 0.819114", \
                            "0.0659508, 0.0899922, 0.150659, 0.296681, 0.819111", \
                            "0.115231, 0.152851, 0.239152, 0.359619, 0.821838", \
                            "0.194152, 0.248701, 0.380942, 0.557921, 0.961613") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0241292, 0.0338695, 0.0640769, 0.123148, 0.319039", \
                            "0.0377938, 0.0479003, 0.078972, 0.138702, 0.335148", \
                            "0.0653398, 0.0861243, 0.133039, 0.196534, 0.39359", \
                            "0.0968269, 0.133335, 0.216195, 0.324684, 0.551095", \
                            "0.126743, 0.184378, 0.315859, 0.489443, 0.847951") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0169147, 0.0287765, 0.0679635, 0.146091, 0.406339", \
                            "0.0193913, 0.029439, 0.0679412, 0.14609, 0.406344", \
                            "0.0414835, 0.0550895, 0.0878741, 0.151533, 0.40634", \
                            "0.0848177, 0.107683, 0.159189, 0.229971, 0.431834", \
                            "0.161243, 0.197199, 0.277233, 0.383095, 0.615107") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0444589, 0.0458627, 0.0471629, 0.0476857, 0.0479857", \
                            "0.0421238, 0.043153, 0.0452169, 0.0467294, 0.0478412", \
                            "0.0429634, 0.0429485, 0.0434136, 0.0445714, 0.0464946", \
                            "0.0495315, 0.0486419, 0.0471586, 0.0461035, 0.0459753", \
                            "0.0674129, 0.0652399, 0.0612837, 0.0573167, 0.0521456") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00373218, -0.00261854, -0.00167959, -0.00132081, -0.00110894", \
                            "-0.00645315, -0.00495378, -0.00266351, -0.0013955, -0.000580672", \
                            "-0.00773102, -0.00719697, -0.00542239, -0.00338907, -0.00137685", \
                            "-0.003013, -0.00404465, -0.00492671, -0.00449179, -0.00262411", \
                            "0.0137734, 0.0105835, 0.00515469, 0.00136371, -0.000857942") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.118862, 0.137517, 0.194973, 0.306296, 0.67371", \
                            "0.135102, 0.153763, 0.211229, 0.322571, 0.690116", \
                            "0.196545, 0.215422, 0.273056, 0.384446, 0.752045", \
                            "0.301971, 0.323568, 0.384343, 0.496616, 0.864525", \
                            "0.434878, 0.462729, 0.532136, 0.647974, 1.01669") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0439229, 0.0660943, 0.142114, 0.297504, 0.819115", \
                            "0.0439393, 0.0661014, 0.142116, 0.297505, 0.819114", \
                            "0.0447579, 0.066627, 0.142288, 0.297534, 0.819115", \
                            "0.0536664, 0.0740245, 0.146251, 0.298773, 0.819183", \
                            "0.0732401, 0.0919725, 0.158487, 0.303978, 0.819822") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0259045, 0.0347979, 0.0641041, 0.12263, 0.316652", \
                            "0.0414586, 0.0507155, 0.0800814, 0.138652, 0.332828", \
                            "0.0727782, 0.0890073, 0.128517, 0.190418, 0.384843", \
                            "0.104372, 0.136855, 0.208765, 0.302368, 0.520323", \
                            "0.100304, 0.163498, 0.295847, 0.456052, 0.7732") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0172696, 0.0287233, 0.0676571, 0.145926, 0.406338", \
                            "0.0191245, 0.0296304, 0.0676897, 0.145925, 0.406334", \
                            "0.0370646, 0.0480373, 0.0811299, 0.150348, 0.406332", \
                            "0.0801883, 0.0956895, 0.136342, 0.203835, 0.425234", \
                            "0.167222, 0.188934, 0.244953, 0.328894, 0.551815") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.223879, 0.264395, 0.395031, 0.651757, 1.50286", \
                            "0.192891, 0.234894, 0.369796, 0.630271, 1.48452", \
                            "0.174057, 0.209847, 0.335581, 0.592731, 1.44768", \
                            "0.152595, 0.188602, 0.309854, 0.559675, 1.38946", \
                            "0.173273, 0.208018, 0.31877, 0.540106, 1.33827") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.570784, 0.657661, 0.929345, 1.45194, 3.16777", \
                            "0.599885, 0.673437, 0.946064, 1.46946, 3.18681", \
                            "0.631834, 0.717113, 0.99006, 1.5163, 3.23708", \
                            "0.71074, 0.79286, 1.06155, 1.58794, 3.31315", \
                            "0.824354, 0.901822, 1.15955, 1.67785, 3.39846") ;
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
                    values ("0.05219, 0.0521991, 0.0522457, 0.0520038, 0.0495799", \
                            "0.051804, 0.051814, 0.0518599, 0.0516164, 0.0491855", \
                            "0.0513108, 0.0513214, 0.0513666, 0.0511217, 0.048686", \
                            "0.0515591, 0.0515705, 0.0516141, 0.0513674, 0.0489282", \
                            "0.053576, 0.053591, 0.0536349, 0.0533838, 0.050939") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0136045, 0.0144613, 0.0159995, 0.0171258, 0.0180005", \
                            "0.0132013, 0.0140591, 0.0156166, 0.0167534, 0.017625", \
                            "0.0126671, 0.0134587, 0.0149646, 0.0161611, 0.0171393", \
                            "0.0128085, 0.0134673, 0.0148091, 0.0160492, 0.0172833", \
                            "0.0149965, 0.015552, 0.01672, 0.0179012, 0.0193021") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0125038, 0.0124142, 0.0123509, 0.012492, 0.0130188", \
                            "0.0119263, 0.0118996, 0.0119287, 0.012111, 0.0126556", \
                            "0.0114267, 0.0114196, 0.0114878, 0.0116941, 0.0122372", \
                            "0.0118279, 0.0118102, 0.0118366, 0.011972, 0.0123903", \
                            "0.0142546, 0.0142317, 0.0142338, 0.0143216, 0.0146392") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0339398, 0.0339826, 0.0340525, 0.0341224, 0.034257", \
                            "0.0335767, 0.0336191, 0.033686, 0.0337515, 0.0338741", \
                            "0.0331124, 0.0331528, 0.033215, 0.0332752, 0.0333876", \
                            "0.0334125, 0.0334469, 0.033497, 0.0335459, 0.0336444", \
                            "0.0355953, 0.0356008, 0.0356153, 0.0356339, 0.0356965") ;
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
