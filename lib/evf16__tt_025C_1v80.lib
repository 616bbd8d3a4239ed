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
            value : 0.00138263 ;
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
                            "0.0316771, 0.0237193, 0.0113527, 0.00373228, -0.000594665") ;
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
