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
            capacitance : 0.0145822 ;
            rise_capacitance : 0.0140333 ;
            fall_capacitance : 0.0151312 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "TE_B" ;
            capacitance : 0.0225333 ;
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
                    values ("0.0763595, 0.090819, 0.135942, 0.222909, 0.507113", \
                            "0.0910459, 0.105447, 0.150403, 0.237386, 0.521801", \
                            "0.13936, 0.153733, 0.197641, 0.28409, 0.568984", \
                            "0.20006, 0.217762, 0.262675, 0.347787, 0.631923", \
                            "0.25128, 0.274517, 0.327872, 0.412834, 0.694849") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0312849, 0.0487163, 0.108532, 0.22918, 0.63066", \
                            "0.0312929, 0.0487299, 0.108536, 0.229181, 0.630657", \
                            "0.0346814, 0.0508771, 0.108959, 0.229191, 0.630656", \
                            "0.0465128, 0.0618182, 0.113467, 0.230335, 0.630938", \
                            "0.0632221, 0.0818844, 0.12979, 0.236034, 0.632222") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.101499, 0.112759, 0.13974, 0.181414, 0.305427", \
                            "0.116422, 0.127664, 0.154641, 0.196348, 0.320473", \
                            "0.176374, 0.187585, 0.214577, 0.256455, 0.380822", \
                            "0.282609, 0.297257, 0.330603, 0.376823, 0.503162", \
                            "0.417491, 0.435993, 0.479074, 0.536042, 0.669611") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0242013, 0.032294, 0.0556448, 0.100929, 0.258364", \
                            "0.024212, 0.0323148, 0.0556646, 0.100938, 0.258356", \
                            "0.0255248, 0.0334105, 0.0563672, 0.101252, 0.258404", \
                            "0.0397418, 0.0485183, 0.0706118, 0.111339, 0.261528", \
                            "0.0599667, 0.0704411, 0.0966164, 0.135913, 0.27311") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0548609, 0.0560785, 0.0590465, 0.0615575, 0.0635347", \
                            "0.0543261, 0.055454, 0.0582055, 0.0607406, 0.0628632", \
                            "0.0540825, 0.054477, 0.0559623, 0.0581347, 0.0610004", \
                            "0.0572419, 0.0569967, 0.0571329, 0.0581884, 0.0607413", \
                            "0.0685845, 0.0676606, 0.0665219, 0.0661622, 0.0673002") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0670297, 0.0683843, 0.0713668, 0.0735639, 0.0751763", \
                            "0.0662517, 0.0675483, 0.0704971, 0.0727388, 0.0744049", \
                            "0.0658623, 0.0666274, 0.0690254, 0.0715202, 0.073886", \
                            "0.0712543, 0.0704597, 0.0712716, 0.0732944, 0.0761651", \
                            "0.0875359, 0.0844637, 0.0822273, 0.0829314, 0.0853967") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0394254, 0.0528825, 0.0959286, 0.180621, 0.460678", \
                            "0.0544292, 0.0679923, 0.111083, 0.195824, 0.47605", \
                            "0.0849157, 0.105529, 0.158074, 0.244272, 0.524772", \
                            "0.107314, 0.147976, 0.237571, 0.357185, 0.653018", \
                            "0.0680881, 0.146266, 0.309997, 0.508252, 0.911143") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0298658, 0.0482369, 0.108663, 0.229225, 0.630662", \
                            "0.0306632, 0.0485371, 0.108688, 0.229225, 0.630663", \
                            "0.0505739, 0.0675206, 0.119177, 0.231515, 0.630666", \
                            "0.107044, 0.126843, 0.183073, 0.283021, 0.641409", \
                            "0.225284, 0.249341, 0.31926, 0.432983, 0.760285") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0839852, 0.0936284, 0.118503, 0.159722, 0.283452", \
                            "0.098252, 0.107905, 0.132789, 0.174022, 0.297846", \
                            "0.154032, 0.164544, 0.190352, 0.231966, 0.356015", \
                            "0.236321, 0.25103, 0.28355, 0.329647, 0.456937", \
                            "0.337195, 0.357336, 0.400556, 0.456348, 0.591655") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0210581, 0.0288445, 0.0533597, 0.100364, 0.258735", \
                            "0.0210701, 0.0288485, 0.053356, 0.100363, 0.258741", \
                            "0.023837, 0.0311327, 0.0545989, 0.100861, 0.258842", \
                            "0.0361301, 0.0432897, 0.0651149, 0.10818, 0.261483", \
                            "0.0532768, 0.0610877, 0.0840378, 0.125047, 0.269191") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.214102, 0.257026, 0.389296, 0.640554, 1.4764", \
                            "0.232028, 0.275147, 0.410606, 0.668704, 1.51463", \
                            "0.257845, 0.299271, 0.43329, 0.694439, 1.54859", \
                            "0.30086, 0.339306, 0.465935, 0.723688, 1.57849", \
                            "0.341758, 0.379013, 0.503266, 0.753233, 1.59562") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.535323, 0.638331, 0.902557, 1.4194, 3.12571", \
                            "0.484389, 0.573322, 0.848949, 1.37352, 3.08807", \
                            "0.411125, 0.496031, 0.772256, 1.30619, 3.03506", \
                            "0.374373, 0.459411, 0.715466, 1.22714, 2.94377", \
                            "0.384041, 0.456215, 0.69801, 1.19476, 2.84369") ;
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
                    values ("-0.0253072, -0.0253664, -0.0252372, -0.0248384, -0.0239769", \
                            "-0.0267374, -0.027039, -0.0274791, -0.0276399, -0.0273327", \
                            "-0.0279893, -0.028244, -0.0286383, -0.0288713, -0.0289034", \
                            "-0.0275289, -0.0277324, -0.0280513, -0.0282508, -0.0283312", \
                            "-0.0223813, -0.0225554, -0.0228272, -0.0229994, -0.0230812") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.100017, 0.100074, 0.100198, 0.100355, 0.100636", \
                            "0.0992262, 0.0992811, 0.0994029, 0.0995411, 0.0997782", \
                            "0.0994524, 0.0995066, 0.0996252, 0.0997577, 0.0999776", \
                            "0.102089, 0.102142, 0.102253, 0.102376, 0.102583", \
                            "0.109511, 0.109562, 0.109665, 0.109775, 0.109963") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.103986, 0.104002, 0.104039, 0.103715, 0.100651", \
                            "0.10321, 0.103223, 0.103256, 0.102914, 0.0997926", \
                            "0.103429, 0.103442, 0.103474, 0.10313, 0.0999961", \
                            "0.106054, 0.106058, 0.106085, 0.10574, 0.102605", \
                            "0.113551, 0.113503, 0.11348, 0.113115, 0.10997") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.0262641, -0.0249854, -0.0228751, -0.0214781, -0.0203909", \
                            "-0.0280679, -0.0268988, -0.0248262, -0.0233353, -0.0221748", \
                            "-0.0299651, -0.0291269, -0.0273213, -0.0255625, -0.0237794", \
                            "-0.0297919, -0.0292172, -0.0279726, -0.0265473, -0.0244189", \
                            "-0.0247101, -0.0242671, -0.0233581, -0.022365, -0.0206523") ;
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
            capacitance : 0.0186882 ;
            rise_capacitance : 0.0186882 ;
            fall_capacitance : 0.0186882 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE") {
            direction : input ;
            capacitance : 0.0119701 ;
            rise_capacitance : 0.0125642 ;
            fall_capacitance : 0.0113761 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "!A" ;
            three_state : "!TE" ;
            capacitance : 0.0217918 ;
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
                    values ("0.0258778, 0.0402759, 0.0848774, 0.170729, 0.453865", \
                            "0.0386565, 0.0516763, 0.0955871, 0.182355, 0.466736", \
                            "0.0656774, 0.0904038, 0.147527, 0.232795, 0.516446", \
                            "0.106383, 0.14361, 0.235713, 0.364158, 0.657833", \
                            "0.175155, 0.225981, 0.353377, 0.541753, 0.963968") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0258047, 0.044531, 0.10556, 0.226291, 0.627641", \
                            "0.0295709, 0.0451973, 0.105347, 0.22627, 0.627636", \
                            "0.053943, 0.0752457, 0.124538, 0.22932, 0.627633", \
                            "0.0945854, 0.126308, 0.203588, 0.308863, 0.642922", \
                            "0.170553, 0.210458, 0.31807, 0.475806, 0.818592") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0155659, 0.0217234, 0.0406673, 0.0775246, 0.19963", \
                            "0.0254881, 0.0340296, 0.0541493, 0.0914044, 0.213868", \
                            "0.0350673, 0.0523442, 0.0913666, 0.142313, 0.26642", \
                            "0.0319572, 0.0612631, 0.127778, 0.216269, 0.400586", \
                            "-0.00220542, 0.042722, 0.145537, 0.282844, 0.573444") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00979277, 0.0171676, 0.0415152, 0.090048, 0.251729", \
                            "0.0150658, 0.021426, 0.0421649, 0.0900498, 0.251733", \
                            "0.0340388, 0.0453261, 0.0712088, 0.108788, 0.25256", \
                            "0.0725405, 0.0908966, 0.132557, 0.189443, 0.318637", \
                            "0.146483, 0.173449, 0.235771, 0.320203, 0.506417") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0533057, 0.0555617, 0.0581562, 0.0593155, 0.060004", \
                            "0.0512251, 0.0520734, 0.0544367, 0.0568579, 0.0590739", \
                            "0.0554955, 0.0549451, 0.0543626, 0.0547247, 0.056772", \
                            "0.0722801, 0.0701746, 0.0665277, 0.0630691, 0.0595353", \
                            "0.115116, 0.110503, 0.10212, 0.0936595, 0.0807759") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00675859, -0.00511622, -0.00363056, -0.00306029, -0.0025971", \
                            "-0.0100155, -0.00830131, -0.00534247, -0.00350652, -0.00227363", \
                            "-0.0097909, -0.00986429, -0.00845254, -0.00617574, -0.00351947", \
                            "0.00450276, 0.00079582, -0.0041215, -0.00560209, -0.00449886", \
                            "0.0464343, 0.0389788, 0.0239942, 0.0109842, 0.00184402") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0810848, 0.0949991, 0.138304, 0.223035, 0.50321", \
                            "0.0957349, 0.109653, 0.152965, 0.237711, 0.518005", \
                            "0.141975, 0.156546, 0.200412, 0.285238, 0.565587", \
                            "0.197749, 0.215256, 0.262284, 0.347843, 0.628399", \
                            "0.243802, 0.267563, 0.323367, 0.412726, 0.694045") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0306877, 0.0477182, 0.106529, 0.226409, 0.627637", \
                            "0.0306971, 0.0477218, 0.10653, 0.226409, 0.62764", \
                            "0.0328897, 0.0493231, 0.107126, 0.226498, 0.627638", \
                            "0.0420282, 0.0569056, 0.110978, 0.227563, 0.62773", \
                            "0.0598978, 0.0740386, 0.123413, 0.233057, 0.628284") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0171211, 0.0226813, 0.0409169, 0.0773525, 0.198191", \
                            "0.0279711, 0.0350181, 0.0540955, 0.0905796, 0.211576", \
                            "0.0404379, 0.0549445, 0.0880235, 0.133779, 0.257118", \
                            "0.0302054, 0.0593283, 0.122366, 0.202054, 0.368162", \
                            "-0.0532136, 0.00271441, 0.118007, 0.256308, 0.52408") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0101126, 0.0171635, 0.0412824, 0.0899233, 0.251731", \
                            "0.0145131, 0.0203778, 0.042083, 0.0899128, 0.251734", \
                            "0.0333514, 0.041367, 0.0631997, 0.102732, 0.252846", \
                            "0.0732482, 0.0855035, 0.117158, 0.165073, 0.297336", \
                            "0.151463, 0.168386, 0.213904, 0.281377, 0.441392") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.20328, 0.245319, 0.377776, 0.635015, 1.48415", \
                            "0.172821, 0.214714, 0.350822, 0.613486, 1.46886", \
                            "0.170469, 0.205824, 0.330917, 0.586081, 1.43943", \
                            "0.185554, 0.221002, 0.340384, 0.590071, 1.41478", \
                            "0.277324, 0.311149, 0.419778, 0.643818, 1.4435") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.525951, 0.612065, 0.882265, 1.40205, 3.11183", \
                            "0.539356, 0.625699, 0.896974, 1.41765, 3.12805", \
                            "0.572607, 0.657536, 0.930067, 1.45555, 3.17146", \
                            "0.634968, 0.717119, 0.985966, 1.51227, 3.2339", \
                            "0.739798, 0.817718, 1.07647, 1.59524, 3.31487") ;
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
                    values ("0.063404, 0.0634092, 0.0634435, 0.0631241, 0.0600506", \
                            "0.0628578, 0.0628646, 0.0628983, 0.0625765, 0.0594924", \
                            "0.0623696, 0.0623779, 0.0624116, 0.0620889, 0.0589989", \
                            "0.0634601, 0.0634701, 0.0635046, 0.0631796, 0.0600848", \
                            "0.0690022, 0.0690302, 0.0690855, 0.06877, 0.0656742") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0169835, 0.0180663, 0.0199306, 0.0212216, 0.0221815", \
                            "0.0162861, 0.0173651, 0.0192591, 0.0205767, 0.0215395", \
                            "0.015825, 0.0167767, 0.018578, 0.0200181, 0.0211945", \
                            "0.0174519, 0.0182381, 0.0198264, 0.0213113, 0.0228218", \
                            "0.0238299, 0.0244971, 0.0258793, 0.0272795, 0.0289757") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.015246, 0.0151183, 0.014962, 0.0149983, 0.0153649", \
                            "0.0143175, 0.0142663, 0.0142401, 0.0143419, 0.0147586", \
                            "0.0140364, 0.0139955, 0.013983, 0.0140838, 0.0144589", \
                            "0.0159954, 0.0159502, 0.0159114, 0.015954, 0.0161945", \
                            "0.0226306, 0.0225821, 0.0225301, 0.0225445, 0.0227084") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.041428, 0.0414642, 0.0415131, 0.041549, 0.0416269", \
                            "0.0409017, 0.0409388, 0.0409859, 0.0410189, 0.0410845", \
                            "0.0404236, 0.0404593, 0.0405047, 0.0405363, 0.0405967", \
                            "0.0415649, 0.041585, 0.0416103, 0.0416316, 0.0416859", \
                            "0.0473734, 0.0473471, 0.0473127, 0.0472934, 0.0473147") ;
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
