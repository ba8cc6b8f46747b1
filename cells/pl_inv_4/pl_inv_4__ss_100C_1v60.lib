library ("pl_inv_4__ss_100C_1v60") {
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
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
        cell_leakage_power : 1.0935352e-02;
        leakage_power () {
            value : 1.7746452e-02;
            when : "!A";
        }
        leakage_power () {
            value : 4.1242513e-03;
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
            capacitance : 0.0077812415;
            rise_capacitance : 0.0081520852;
            fall_capacitance : 0.0074103977;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3790630000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0291831900, 0.0341755700, 0.0523486000, 0.1196829000, 0.3837766000",  \
                        "0.0422998200, 0.0469728700, 0.0648595600, 0.1329103000, 0.3978580000",  \
                        "0.0843533100, 0.0926758200, 0.1172598000, 0.1856115000, 0.4512629000",  \
                        "0.1639264000, 0.1814098000, 0.2329737000, 0.3504112000, 0.6240572000",  \
                        "0.3116439000, 0.3439384000, 0.4423311000, 0.6722027000, 1.1113810000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0174952900, 0.0197190500, 0.0277412700, 0.0577008200, 0.1758168000",  \
                        "0.0277301300, 0.0306619400, 0.0394384300, 0.0697717500, 0.1880882000",  \
                        "0.0453444000, 0.0516110300, 0.0703866500, 0.1148126000, 0.2341762000",  \
                        "0.0606366400, 0.0736991100, 0.1123899000, 0.2019018000, 0.3802378000",  \
                        "0.0385972000, 0.0641140200, 0.1401013000, 0.3143020000, 0.6503804000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0192238300, 0.0250256100, 0.0483780700, 0.1418880000, 0.5157899000",  \
                        "0.0194443500, 0.0250763500, 0.0483679300, 0.1418876000, 0.5157901000",  \
                        "0.0391988100, 0.0443876300, 0.0604397000, 0.1421630000, 0.5157886000",  \
                        "0.0860616700, 0.0960975400, 0.1253169000, 0.1962120000, 0.5169276000",  \
                        "0.1739996000, 0.1945531000, 0.2540104000, 0.3830604000, 0.6549960000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0082403670, 0.0107044100, 0.0206183700, 0.0601587300, 0.2179756000",  \
                        "0.0118256600, 0.0135627300, 0.0215944200, 0.0601533900, 0.2179756000",  \
                        "0.0279054600, 0.0314646500, 0.0424894700, 0.0724874600, 0.2179748000",  \
                        "0.0654674200, 0.0725374300, 0.0931637000, 0.1427624000, 0.2612006000",  \
                        "0.1447257000, 0.1589977000, 0.1994874000, 0.2887667000, 0.4732786000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0192502400, 0.0215324800, 0.0299361600, 0.0612766400, 0.1844032000",  \
                        "0.0184688000, 0.0205952000, 0.0288740800, 0.0606054400, 0.1841744000",  \
                        "0.0182236800, 0.0202110400, 0.0281353600, 0.0595444800, 0.1835216000",  \
                        "0.0188262400, 0.0207080000, 0.0283267200, 0.0591292800, 0.1826320000",  \
                        "0.0215464000, 0.0232668800, 0.0304609600, 0.0604297600, 0.1827408000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0042057440, -0.0058368800, -0.0130333440, -0.0434406880, -0.1662166560",  \
                        "-0.0052945280, -0.0069163200, -0.0138509280, -0.0437745280, -0.1663094720",  \
                        "-0.0060111520, -0.0077955360, -0.0149875680, -0.0446321440, -0.1666289280",  \
                        "-0.0056360960, -0.0075757280, -0.0152229760, -0.0454950240, -0.1672937440",  \
                        "-0.0029583040, -0.0050890880, -0.0132945120, -0.0447012000, -0.1676184640");
                }
            }
        }
    }
}
