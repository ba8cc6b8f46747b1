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
            capacitance : 0.0084228042;
            rise_capacitance : 0.0087840000;
            fall_capacitance : 0.0080616084;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.5450540000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0198804600, 0.0232587000, 0.0358107500, 0.0822729500, 0.2623226000",  \
                        "0.0319864000, 0.0355520100, 0.0474841700, 0.0936592300, 0.2744580000",  \
                        "0.0599033100, 0.0669605300, 0.0884083200, 0.1414099000, 0.3214761000",  \
                        "0.1222528000, 0.1336404000, 0.1705989000, 0.2664748000, 0.4765082000",  \
                        "0.2741675000, 0.2906990000, 0.3456839000, 0.4998855000, 0.8571728000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0110861100, 0.0123712100, 0.0168355500, 0.0329999900, 0.0962608600",  \
                        "0.0148016700, 0.0171814500, 0.0243868900, 0.0424943100, 0.1058043000",  \
                        "0.0116046800, 0.0162631500, 0.0306019200, 0.0659514300, 0.1422133000",  \
                        "-0.0208874600, -0.0124180900, 0.0136714400, 0.0790446600, 0.2194010000",  \
                        "-0.1429754000, -0.1287854000, -0.0842842700, 0.0281476100, 0.2733198000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0121155500, 0.0161090600, 0.0322694000, 0.0969959800, 0.3556105000",  \
                        "0.0157921100, 0.0187334500, 0.0326939200, 0.0969998300, 0.3556307000",  \
                        "0.0323283600, 0.0374573100, 0.0532183100, 0.1034726000, 0.3556366000",  \
                        "0.0618547600, 0.0708381100, 0.0997536400, 0.1703810000, 0.3746199000",  \
                        "0.1275649000, 0.1391106000, 0.1808288000, 0.3025539000, 0.5651569000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0043916360, 0.0056418050, 0.0107976900, 0.0317129800, 0.1153392000",  \
                        "0.0093811790, 0.0108938500, 0.0158740300, 0.0330256000, 0.1153588000",  \
                        "0.0218505500, 0.0248715400, 0.0340437000, 0.0571955600, 0.1229803000",  \
                        "0.0496921000, 0.0549718000, 0.0714232400, 0.1130083000, 0.2041963000",  \
                        "0.1155216000, 0.1236632000, 0.1502002000, 0.2193115000, 0.3745574000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0268651500, 0.0301941900, 0.0428533950, 0.0901650750, 0.2735850000",  \
                        "0.0263080350, 0.0293190300, 0.0412955400, 0.0884149500, 0.2727270000",  \
                        "0.0272725050, 0.0300448200, 0.0413548200, 0.0872570400, 0.2711221500",  \
                        "0.0324187500, 0.0347998950, 0.0452013900, 0.0894310950, 0.2710149000",  \
                        "0.0505422450, 0.0521572350, 0.0603618600, 0.1010501700, 0.2779744500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0079133535, -0.0102941670, -0.0207795315, -0.0656967480, -0.2479518405",  \
                        "-0.0093101970, -0.0118321710, -0.0222380340, -0.0664291875, -0.2481771630",  \
                        "-0.0092174355, -0.0120876795, -0.0232864905, -0.0677801085, -0.2488101915",  \
                        "-0.0044497245, -0.0078328380, -0.0204698520, -0.0672576645, -0.2493818340",  \
                        "0.0137122245, 0.0096204030, -0.0053800110, -0.0575071770, -0.2454996375");
                }
            }
        }
    }
}
