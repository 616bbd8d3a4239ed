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
                            "0.00915573, 0.0059236, 0.00191256, -0.000232672, -0.00137822") ;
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
