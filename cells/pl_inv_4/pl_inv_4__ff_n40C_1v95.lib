library ("pl_inv_4__ff_n40C_1v95") {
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
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.9500000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.9500000000);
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
        cell_leakage_power : 6.6858950e-03;
        leakage_power () {
            value : 6.1823494e-05;
            when : "!A";
        }
        leakage_power () {
            value : 1.3309967e-02;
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
            capacitance : 0.0084228718;
            rise_capacitance : 0.0087824056;
            fall_capacitance : 0.0080633380;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.5450570000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0198759500, 0.0232578500, 0.0358115000, 0.0822782400, 0.2623310000",  \
                        "0.0319886200, 0.0355536800, 0.0474840600, 0.0936645000, 0.2744864000",  \
                        "0.0598972100, 0.0669559400, 0.0884087000, 0.1414096000, 0.3214943000",  \
                        "0.1222357000, 0.1336220000, 0.1705880000, 0.2664750000, 0.4765096000",  \
                        "0.2741603000, 0.2906917000, 0.3456713000, 0.4998799000, 0.8571759000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0110786700, 0.0123648800, 0.0168346800, 0.0330018400, 0.0962631500",  \
                        "0.0147977600, 0.0171765500, 0.0243807600, 0.0424946000, 0.1058217000",  \
                        "0.0115877600, 0.0162538900, 0.0306002100, 0.0659536900, 0.1422175000",  \
                        "-0.0209248000, -0.0124562600, 0.0136535300, 0.0790444300, 0.2194049000",  \
                        "-0.1429922000, -0.1288043000, -0.0843093000, 0.0281244500, 0.2733196000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0121147400, 0.0161078600, 0.0322676900, 0.0969985400, 0.3556269000",  \
                        "0.0157889400, 0.0187306400, 0.0326933700, 0.0969986400, 0.3556285000",  \
                        "0.0323300600, 0.0374561700, 0.0532309600, 0.1034660000, 0.3556266000",  \
                        "0.0618876400, 0.0708706400, 0.0997847000, 0.1703831000, 0.3745966000",  \
                        "0.1275907000, 0.1391366000, 0.1808557000, 0.3025798000, 0.5651521000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0043876410, 0.0056398680, 0.0107903100, 0.0317078400, 0.1153426000",  \
                        "0.0093820080, 0.0108945700, 0.0158709300, 0.0329980100, 0.1153424000",  \
                        "0.0218574100, 0.0248698400, 0.0340439400, 0.0571832300, 0.1229005000",  \
                        "0.0497437800, 0.0550215200, 0.0714421000, 0.1130095000, 0.2041325000",  \
                        "0.1155648000, 0.1237055000, 0.1502439000, 0.2193412000, 0.3745495000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0268538400, 0.0301863900, 0.0428637300, 0.0901785300, 0.2735967000",  \
                        "0.0263228550, 0.0293289750, 0.0412967100, 0.0884247000, 0.2727640500",  \
                        "0.0272717250, 0.0300514500, 0.0413671050, 0.0872607450, 0.2711475000",  \
                        "0.0324197250, 0.0348067200, 0.0452015850, 0.0894338250, 0.2710207500",  \
                        "0.0505457550, 0.0521615250, 0.0603681000, 0.1010488050, 0.2779744500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0079040325, -0.0102892725, -0.0207784785, -0.0656942325, -0.2479541025",  \
                        "-0.0093121665, -0.0118333020, -0.0222340170, -0.0664264185, -0.2481744330",  \
                        "-0.0092272440, -0.0120964740, -0.0232896495, -0.0677808495, -0.2488136430",  \
                        "-0.0044551260, -0.0078395460, -0.0204765210, -0.0672599460, -0.2493818730",  \
                        "0.0137117370, 0.0096194865, -0.0053826825, -0.0575129490, -0.2455012170");
                }
            }
        }
    }
}
