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
        area : 32.5312 ;
        cell_footprint : "evf16__ebuf" ;
        cell_leakage_power : 1.26862 ;
        leakage_power () {
            when : "!A&!TE_B" ;
            value : 2.66791 ;
        }
        leakage_power () {
            when : "!A&TE_B" ;
            value : 0.550471 ;
        }
        leakage_power () {
            when : "A&!TE_B" ;
            value : 0.655625 ;
        }
        leakage_power () {
            when : "A&TE_B" ;
            value : 1.20046 ;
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
            capacitance : 0.00455246 ;
            rise_capacitance : 0.00455245 ;
            fall_capacitance : 0.00455248 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE_B") {
            direction : input ;
            capacitance : 0.0141872 ;
            rise_capacitance : 0.0138533 ;
            fall_capacitance : 0.0145211 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "A" ;
            three_state : "TE_B" ;
            capacitance : 0.0175711 ;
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
                    values ("0.0679319, 0.082943, 0.128366, 0.215402, 0.499552", \
                            "0.0826241, 0.0975795, 0.142794, 0.229844, 0.514227", \
                            "0.129494, 0.144798, 0.188959, 0.275421, 0.560298", \
                            "0.185384, 0.20522, 0.25105, 0.336165, 0.620318", \
                            "0.23108, 0.256694, 0.312213, 0.397392, 0.67949") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0245443, 0.041838, 0.101474, 0.222101, 0.623564", \
                            "0.024549, 0.0418515, 0.101479, 0.222101, 0.623563", \
                            "0.0285557, 0.0444354, 0.102, 0.222119, 0.623563", \
                            "0.0392144, 0.0557297, 0.106637, 0.223265, 0.623856", \
                            "0.0541475, 0.0745907, 0.123138, 0.228935, 0.625166") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0923833, 0.104648, 0.132188, 0.173745, 0.297553", \
                            "0.107328, 0.119563, 0.147091, 0.188681, 0.312604", \
                            "0.166906, 0.179248, 0.206842, 0.24863, 0.3728", \
                            "0.268362, 0.284591, 0.319258, 0.365637, 0.491751", \
                            "0.397759, 0.418125, 0.462825, 0.520153, 0.653173") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0199519, 0.028515, 0.0519765, 0.0972871, 0.255068", \
                            "0.0199589, 0.0285345, 0.0520004, 0.0972958, 0.255079", \
                            "0.0217179, 0.0299933, 0.0528594, 0.0976621, 0.255109", \
                            "0.0350547, 0.0446258, 0.0671914, 0.107737, 0.258206", \
                            "0.0539368, 0.0652031, 0.0922488, 0.131565, 0.269024") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0459229, 0.0472142, 0.0504339, 0.0530247, 0.0549446", \
                            "0.0453946, 0.0465945, 0.0495398, 0.0521563, 0.0542429", \
                            "0.0454841, 0.0458332, 0.047334, 0.0495504, 0.0524076", \
                            "0.0489887, 0.0486133, 0.048674, 0.0497282, 0.0522768", \
                            "0.0609385, 0.0596634, 0.058376, 0.0579811, 0.059118") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0596839, 0.0610917, 0.0643687, 0.0666426, 0.068222", \
                            "0.0589314, 0.0602589, 0.0634795, 0.0658042, 0.0674451", \
                            "0.0588573, 0.0594912, 0.0620002, 0.0645875, 0.0669621", \
                            "0.0651867, 0.0637393, 0.0643823, 0.0664494, 0.0693303", \
                            "0.0822329, 0.0783473, 0.0755085, 0.0761973, 0.0786796") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0315788, 0.0452931, 0.0882932, 0.172916, 0.453045", \
                            "0.0459541, 0.0599788, 0.10306, 0.187732, 0.468017", \
                            "0.070512, 0.0939411, 0.148879, 0.235768, 0.516372", \
                            "0.0796268, 0.127484, 0.224101, 0.346958, 0.644497", \
                            "0.0168015, 0.11004, 0.287878, 0.493342, 0.901241") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0227051, 0.0411354, 0.101383, 0.222002, 0.623561", \
                            "0.0244179, 0.0417446, 0.101422, 0.222004, 0.623561", \
                            "0.0448075, 0.0620593, 0.113438, 0.224787, 0.623559", \
                            "0.100943, 0.121168, 0.178271, 0.278253, 0.634967", \
                            "0.219031, 0.242059, 0.31364, 0.428541, 0.75586") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.079506, 0.0899505, 0.115502, 0.156952, 0.280663", \
                            "0.093498, 0.103948, 0.129507, 0.170974, 0.294789", \
                            "0.148474, 0.160118, 0.186827, 0.228749, 0.352833", \
                            "0.2275, 0.244165, 0.278409, 0.325219, 0.452892", \
                            "0.324681, 0.347664, 0.393413, 0.45038, 0.586306") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0167409, 0.0252774, 0.0503506, 0.097379, 0.255639", \
                            "0.0167477, 0.0252781, 0.0503456, 0.0973797, 0.255638", \
                            "0.0196769, 0.0277055, 0.051651, 0.0979109, 0.25575", \
                            "0.0311766, 0.0394025, 0.0621418, 0.105395, 0.258663", \
                            "0.0469441, 0.0560229, 0.0804879, 0.122058, 0.266291") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.176301, 0.22034, 0.3561, 0.611867, 1.45359", \
                            "0.196618, 0.241517, 0.380479, 0.642708, 1.49436", \
                            "0.228622, 0.270952, 0.406256, 0.66881, 1.52625", \
                            "0.271826, 0.311305, 0.440881, 0.699299, 1.55499", \
                            "0.310292, 0.348787, 0.473819, 0.725616, 1.57204") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.448201, 0.531703, 0.795897, 1.312, 3.01691", \
                            "0.379052, 0.469294, 0.745759, 1.26989, 2.98353", \
                            "0.317261, 0.4015, 0.67599, 1.20794, 2.93426", \
                            "0.285792, 0.367577, 0.627945, 1.13627, 2.84808", \
                            "0.314142, 0.385915, 0.622994, 1.10929, 2.75462") ;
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
                    values ("-0.0250721, -0.0251569, -0.0250301, -0.0246999, -0.0239811", \
                            "-0.0267518, -0.0271424, -0.0276428, -0.0278221, -0.0276073", \
                            "-0.0279944, -0.0283701, -0.0288758, -0.0291452, -0.029217", \
                            "-0.0275042, -0.0278368, -0.0282827, -0.0285268, -0.0286315", \
                            "-0.0222756, -0.0225805, -0.0229832, -0.0231987, -0.0232833") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0949901, 0.0950337, 0.0951533, 0.0953151, 0.095591", \
                            "0.094061, 0.0941013, 0.0942191, 0.0943682, 0.0946169", \
                            "0.0942151, 0.094255, 0.094373, 0.0945203, 0.094762", \
                            "0.0968253, 0.0968648, 0.0969762, 0.0971169, 0.0973509", \
                            "0.104252, 0.10429, 0.104393, 0.104522, 0.10474") ;
                }
            }
            internal_power () {
                related_pin : "TE_B" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0955969, 0.0956203, 0.0956898, 0.09547, 0.0926027", \
                            "0.0947058, 0.0947242, 0.0947887, 0.0945516, 0.0916287", \
                            "0.0949207, 0.0949392, 0.0950045, 0.0947674, 0.0918362", \
                            "0.0976398, 0.0976437, 0.0977025, 0.0974684, 0.0945448", \
                            "0.105273, 0.105185, 0.105173, 0.104916, 0.101984") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.024878, -0.023751, -0.0220845, -0.021097, -0.0203767", \
                            "-0.0268518, -0.0258121, -0.0240808, -0.0229296, -0.0220836", \
                            "-0.0287569, -0.0280626, -0.0265653, -0.0251032, -0.0236383", \
                            "-0.0285075, -0.0280643, -0.0270954, -0.0259371, -0.0241371", \
                            "-0.0232592, -0.0229324, -0.0222841, -0.0215412, -0.0201379") ;
                }
            }
        }
    }

    cell ("evf16__einvp_8") {
        area : 30.0288 ;
        cell_footprint : "evf16__einv" ;
        cell_leakage_power : 0.942015 ;
        leakage_power () {
            when : "!A&!TE" ;
            value : 0.000562394 ;
        }
        leakage_power () {
            when : "!A&TE" ;
            value : 0.550431 ;
        }
        leakage_power () {
            when : "A&!TE" ;
            value : 0.00245976 ;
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
            capacitance : 0.0185872 ;
            rise_capacitance : 0.0185872 ;
            fall_capacitance : 0.0185872 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("TE") {
            direction : input ;
            capacitance : 0.0119433 ;
            rise_capacitance : 0.0125177 ;
            fall_capacitance : 0.0113689 ;
            max_transition : 1.5 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Z") {
            direction : output ;
            function : "!A" ;
            three_state : "!TE" ;
            capacitance : 0.0175028 ;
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
                    values ("0.022347, 0.0371846, 0.082196, 0.168137, 0.451294", \
                            "0.0347467, 0.0487417, 0.0926809, 0.179557, 0.464014", \
                            "0.0577536, 0.0846559, 0.144165, 0.229962, 0.513628", \
                            "0.0945494, 0.134424, 0.229603, 0.360169, 0.655018", \
                            "0.158992, 0.21328, 0.344463, 0.535335, 0.960264") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0206232, 0.0393059, 0.100264, 0.22095, 0.622281", \
                            "0.0261652, 0.0407305, 0.100079, 0.220933, 0.622281", \
                            "0.0472582, 0.0703049, 0.120731, 0.224453, 0.622281", \
                            "0.0850567, 0.118602, 0.19854, 0.305388, 0.638116", \
                            "0.159176, 0.200505, 0.310578, 0.470529, 0.814916") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0140903, 0.0204475, 0.0395188, 0.0764007, 0.198479", \
                            "0.022786, 0.0321858, 0.0529037, 0.0902038, 0.212686", \
                            "0.0293429, 0.0482362, 0.0889369, 0.140816, 0.265204", \
                            "0.0221283, 0.0541913, 0.123398, 0.213402, 0.399027", \
                            "-0.0170687, 0.031797, 0.138674, 0.278231, 0.570776") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0076663, 0.0150412, 0.0393705, 0.0878984, 0.249581", \
                            "0.0129269, 0.01998, 0.0401888, 0.0878939, 0.249577", \
                            "0.0302001, 0.0425817, 0.0694018, 0.107201, 0.250486", \
                            "0.0663289, 0.0864765, 0.129717, 0.18744, 0.317098", \
                            "0.137858, 0.166855, 0.23158, 0.317254, 0.504506") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0483481, 0.0512187, 0.0543433, 0.0556184, 0.0563015", \
                            "0.0470033, 0.0478619, 0.050376, 0.0529657, 0.0552893", \
                            "0.0517587, 0.0510966, 0.0504215, 0.0507741, 0.0528971", \
                            "0.0691431, 0.066685, 0.0627823, 0.0592146, 0.0556319", \
                            "0.112819, 0.107612, 0.0986529, 0.0899619, 0.0769288") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.011449, -0.00923896, -0.00740925, -0.00677393, -0.006413", \
                            "-0.014676, -0.0127446, -0.00941614, -0.0074255, -0.00613705", \
                            "-0.0136574, -0.0140035, -0.0126278, -0.0102425, -0.00748038", \
                            "0.00189229, -0.00242766, -0.0079957, -0.00964727, -0.00851545", \
                            "0.0449524, 0.0367617, 0.0208431, 0.00724294, -0.00216016") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : positive_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0741337, 0.0883251, 0.131735, 0.216484, 0.496701", \
                            "0.0887182, 0.102914, 0.146329, 0.231092, 0.511427", \
                            "0.133701, 0.148844, 0.193006, 0.27787, 0.558262", \
                            "0.186146, 0.205049, 0.253042, 0.338801, 0.619492", \
                            "0.227259, 0.253734, 0.311656, 0.401681, 0.683248") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0255639, 0.0425356, 0.101225, 0.221061, 0.622281", \
                            "0.0255718, 0.0425391, 0.101226, 0.221061, 0.622279", \
                            "0.0282022, 0.0444296, 0.101932, 0.221167, 0.622281", \
                            "0.0377449, 0.0525275, 0.106076, 0.222357, 0.622426", \
                            "0.0554491, 0.0697111, 0.118896, 0.227984, 0.623022") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0146947, 0.020255, 0.0385053, 0.0749965, 0.195859", \
                            "0.0242775, 0.0318738, 0.0513947, 0.0879538, 0.208977", \
                            "0.0331056, 0.0492622, 0.0840956, 0.130765, 0.254434", \
                            "0.0160398, 0.0489778, 0.115835, 0.197571, 0.365087", \
                            "-0.0797989, -0.015802, 0.107182, 0.249331, 0.519808") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00797969, 0.0150552, 0.0392229, 0.0878475, 0.249575", \
                            "0.0127317, 0.0188663, 0.0402246, 0.08784, 0.249583", \
                            "0.03038, 0.0391421, 0.0616873, 0.101267, 0.250789", \
                            "0.0680523, 0.0815925, 0.114743, 0.163396, 0.295847", \
                            "0.142862, 0.161846, 0.209919, 0.278749, 0.439608") ;
                }
            }
            timing () {
                related_pin : "TE" ;
                timing_sense : negative_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.175862, 0.219215, 0.35253, 0.60935, 1.45671", \
                            "0.148637, 0.190819, 0.326958, 0.58912, 1.4426", \
                            "0.144779, 0.185169, 0.309734, 0.563578, 1.41459", \
                            "0.163094, 0.198809, 0.319652, 0.569702, 1.39211", \
                            "0.255243, 0.290243, 0.400462, 0.625006, 1.42244") ;
                }
                rise_transition ("scalar") {
                    values ("0") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.467531, 0.555788, 0.82886, 1.34973, 3.05883", \
                            "0.481234, 0.56959, 0.843937, 1.36642, 3.07804", \
                            "0.516288, 0.602248, 0.876613, 1.40364, 3.1212", \
                            "0.580779, 0.663277, 0.932784, 1.45981, 3.18255", \
                            "0.685917, 0.76397, 1.02322, 1.5421, 3.26209") ;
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
                    values ("0.059157, 0.0591782, 0.0592491, 0.0590202, 0.0561013", \
                            "0.0585527, 0.0585754, 0.0586456, 0.0584142, 0.0554834", \
                            "0.0580374, 0.0580614, 0.0581312, 0.0578982, 0.054961", \
                            "0.0591717, 0.0591978, 0.0592668, 0.0590301, 0.0560864", \
                            "0.0648261, 0.0648698, 0.0649598, 0.0647299, 0.0617842") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0166026, 0.017767, 0.0196521, 0.020864, 0.021714", \
                            "0.0158236, 0.0169768, 0.0188863, 0.0201302, 0.0209971", \
                            "0.015309, 0.0163146, 0.0181194, 0.0195026, 0.0206125", \
                            "0.0169246, 0.0177565, 0.0193533, 0.0207964, 0.0222519", \
                            "0.0233262, 0.0240357, 0.0254304, 0.0267985, 0.0284409") ;
                }
            }
            internal_power () {
                related_pin : "TE" ;
                when : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0144778, 0.0143975, 0.0143766, 0.0145579, 0.0150242", \
                            "0.0135565, 0.0135401, 0.0136258, 0.013856, 0.0143831", \
                            "0.0132735, 0.0132576, 0.0133346, 0.0135501, 0.0140505", \
                            "0.0152263, 0.0151939, 0.0152129, 0.0153431, 0.0157188", \
                            "0.0218953, 0.0218565, 0.021847, 0.0219266, 0.0222067") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0365543, 0.0365917, 0.0366667, 0.0367541, 0.0369204", \
                            "0.035981, 0.0360182, 0.0360894, 0.0361708, 0.0363208", \
                            "0.035481, 0.0355156, 0.0355816, 0.0356587, 0.0358001", \
                            "0.0366834, 0.0366955, 0.0367355, 0.0367973, 0.0369274", \
                            "0.0426378, 0.0425981, 0.042572, 0.0425873, 0.0426732") ;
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
        cell_leakage_power : 0.667438 ;
        leakage_power () {
            when : "!A" ;
            value : 0.00138071 ;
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
            capacitance : 0.00934792 ;
            rise_capacitance : 0.00934787 ;
            fall_capacitance : 0.00934797 ;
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
                    values ("0.0141336, 0.0276092, 0.0694018, 0.15135, 0.423495", \
                            "0.0263554, 0.0429883, 0.0843902, 0.166677, 0.439269", \
                            "0.0457754, 0.0800439, 0.143455, 0.226649, 0.498816", \
                            "0.0764817, 0.130056, 0.240394, 0.375394, 0.661214", \
                            "0.129697, 0.203737, 0.365135, 0.579155, 1.01029") ;
                }
                rise_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00951499, 0.027601, 0.0878279, 0.208259, 0.609681", \
                            "0.0181202, 0.0311822, 0.0878289, 0.208259, 0.609682", \
                            "0.039531, 0.0648681, 0.110992, 0.212336, 0.609682", \
                            "0.0772972, 0.119844, 0.202061, 0.296958, 0.624234", \
                            "0.152574, 0.207475, 0.336264, 0.495086, 0.804153") ;
                }
                cell_fall ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0104512, 0.0179062, 0.0409764, 0.0865035, 0.237945", \
                            "0.0178011, 0.0306998, 0.055689, 0.101377, 0.25298", \
                            "0.0229309, 0.0495198, 0.0988993, 0.157833, 0.309424", \
                            "0.0153804, 0.0608549, 0.147288, 0.252428, 0.46046", \
                            "-0.0206841, 0.0480265, 0.18297, 0.350216, 0.686391") ;
                }
                fall_transition ("delay_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.00462465, 0.0134972, 0.0430868, 0.102267, 0.299535", \
                            "0.0113166, 0.0196597, 0.0438851, 0.102268, 0.299529", \
                            "0.0281893, 0.0447547, 0.0755476, 0.118166, 0.299534", \
                            "0.0636284, 0.0906062, 0.143019, 0.207944, 0.352021", \
                            "0.135735, 0.173599, 0.252787, 0.353768, 0.561377") ;
                }
            }
            internal_power () {
                related_pin : "A" ;
                rise_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("0.0233647, 0.0249454, 0.0261436, 0.0265523, 0.0267248", \
                            "0.0231375, 0.0235379, 0.0246674, 0.0256226, 0.0263689", \
                            "0.0263646, 0.0255768, 0.0249043, 0.024942, 0.0256573", \
                            "0.0375847, 0.0350512, 0.031823, 0.0293046, 0.0271163", \
                            "0.0653474, 0.0602131, 0.0528651, 0.046375, 0.037767") ;
                }
                fall_power ("energy_template_5x5") {
                    index_1 ("0.01, 0.05, 0.2, 0.6, 1.5") ;
                    index_2 ("0.001, 0.01, 0.04, 0.1, 0.3") ;
                    values ("-0.00667161, -0.00535188, -0.00467139, -0.00448854, -0.00440067", \
                            "-0.00825741, -0.00711858, -0.00563487, -0.00495888, -0.00457531", \
                            "-0.00667009, -0.00740372, -0.00685671, -0.00592957, -0.00503198", \
                            "0.00364776, -0.000765918, -0.00463094, -0.005503, -0.00522823", \
                            "0.0310591, 0.0226022, 0.00978495, 0.00198327, -0.0023834") ;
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
