library ("pl_inv_4__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    pulling_resistance_unit : "1kohm";
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VNB", 0.0000000000);
    lu_table_template ("del_1_5_5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
    }
    power_lut_template ("power_outputs_1_5_5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
        index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
    }
    cell ("pl_inv_4") {
        area : 10.0096000000;
        cell_footprint : "pl_inv";
        cell_leakage_power : 0.0029421528;
        leakage_power () {
            value : 0.0013978756;
            when : "!A";
        }
        leakage_power () {
            value : 0.0044864300;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0075793889;
            rise_capacitance : 0.0079419444;
            fall_capacitance : 0.0072168333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.4811220000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0224509100, 0.0263205000, 0.0404259900, 0.0922786400, 0.2943363000",  \
                        "0.0353511100, 0.0389872500, 0.0525498500, 0.1046000000, 0.3074239000",  \
                        "0.0679415400, 0.0756152200, 0.0983376100, 0.1546814000, 0.3575261000",  \
                        "0.1328906000, 0.1472701000, 0.1911624000, 0.2956429000, 0.5206719000",  \
                        "0.2734394000, 0.2964730000, 0.3698417000, 0.5572899000, 0.9455792000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0133381700, 0.0149863500, 0.0207348600, 0.0417786700, 0.1243684000",  \
                        "0.0200178200, 0.0227038700, 0.0307040400, 0.0524534800, 0.1351537000",  \
                        "0.0252467200, 0.0307514600, 0.0473019600, 0.0868530800, 0.1760920000",  \
                        "0.0114841900, 0.0221906300, 0.0544049800, 0.1312777000, 0.2886370000",  \
                        "-0.0700907700, -0.0510586800, 0.0070244770, 0.1475231000, 0.4348444000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0138998300, 0.0184455600, 0.0368167300, 0.1103444000, 0.4042111000",  \
                        "0.0161546600, 0.0198168500, 0.0369089500, 0.1103541000, 0.4042258000",  \
                        "0.0345114100, 0.0395569200, 0.0555137700, 0.1140082000, 0.4042254000",  \
                        "0.0703500600, 0.0802542400, 0.1094256000, 0.1789740000, 0.4150899000",  \
                        "0.1377883000, 0.1541464000, 0.2066037000, 0.3335546000, 0.5930680000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055559280, 0.0072369420, 0.0141117600, 0.0417772100, 0.1522223000",  \
                        "0.0102469500, 0.0119524900, 0.0174704700, 0.0419763500, 0.1522404000",  \
                        "0.0243316500, 0.0276332400, 0.0375823500, 0.0632163000, 0.1545845000",  \
                        "0.0551521000, 0.0615953000, 0.0806649400, 0.1259444000, 0.2260377000",  \
                        "0.1213150000, 0.1327966000, 0.1673812000, 0.2489465000, 0.4173379000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0232340400, 0.0261171000, 0.0368697600, 0.0768306600, 0.2328354000",  \
                        "0.0224944200, 0.0251190000, 0.0354753000, 0.0756772200, 0.2323602000",  \
                        "0.0226839600, 0.0251229600, 0.0349543800, 0.0744267600, 0.2312838000",  \
                        "0.0247890600, 0.0270372600, 0.0363650400, 0.0748090800, 0.2304900000",  \
                        "0.0327468600, 0.0345781800, 0.0428509800, 0.0795321000, 0.2327346000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0063074700, -0.0083373300, -0.0173540160, -0.0557576460, -0.2111107860",  \
                        "-0.0076071240, -0.0097105140, -0.0185147280, -0.0562826700, -0.2112762420",  \
                        "-0.0080395740, -0.0103872060, -0.0197103240, -0.0574140780, -0.2117386260",  \
                        "-0.0062436060, -0.0088661340, -0.0189578880, -0.0578952360, -0.2124504900",  \
                        "0.0016914780, -0.0013656780, -0.0127458990, -0.0541997820, -0.2114567460");
                }
            }
        }
    }
}
