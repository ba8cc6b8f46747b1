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
        cell_leakage_power : 2.9415564e-03;
        leakage_power () {
            value : 1.3972818e-03;
            when : "!A";
        }
        leakage_power () {
            value : 4.4858311e-03;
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
            capacitance : 0.0081243207;
            rise_capacitance : 0.0084699646;
            fall_capacitance : 0.0077786768;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.4928080000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0225529100, 0.0263499000, 0.0402860800, 0.0916503200, 0.2916885000",  \
                        "0.0354772700, 0.0390305100, 0.0524149600, 0.1039553000, 0.3047875000",  \
                        "0.0684164300, 0.0759369500, 0.0983422600, 0.1540946000, 0.3549069000",  \
                        "0.1339430000, 0.1480970000, 0.1914941000, 0.2952455000, 0.5183221000",  \
                        "0.2751723000, 0.2979172000, 0.3706477000, 0.5570918000, 0.9435907000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0134252100, 0.0150379300, 0.0207394100, 0.0417143700, 0.1240634000",  \
                        "0.0201982200, 0.0228253200, 0.0307312700, 0.0524017900, 0.1348793000",  \
                        "0.0256644100, 0.0310746900, 0.0474434100, 0.0868211600, 0.1758220000",  \
                        "0.0123674400, 0.0229094600, 0.0548044500, 0.1313282000, 0.2883598000",  \
                        "-0.0684472900, -0.0496721500, 0.0078998520, 0.1477857000, 0.4345197000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0141351600, 0.0185846400, 0.0365321600, 0.1083659000, 0.3954657000",  \
                        "0.0163272500, 0.0199100300, 0.0366104300, 0.1083699000, 0.3954840000",  \
                        "0.0348854600, 0.0397890900, 0.0552659300, 0.1120465000, 0.3954883000",  \
                        "0.0711762000, 0.0809025300, 0.1096120000, 0.1775974000, 0.4065773000",  \
                        "0.1391565000, 0.1553342000, 0.2072885000, 0.3329841000, 0.5866874000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056523390, 0.0073343620, 0.0141732900, 0.0416087700, 0.1510569000",  \
                        "0.0103704100, 0.0120608000, 0.0174986000, 0.0417953400, 0.1510809000",  \
                        "0.0245916700, 0.0278517000, 0.0377128200, 0.0630694100, 0.1533980000",  \
                        "0.0556531600, 0.0620141100, 0.0809344800, 0.1259853000, 0.2251395000",  \
                        "0.1221754000, 0.1335178000, 0.1678297000, 0.2491128000, 0.4169357000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0235978200, 0.0264776400, 0.0372461400, 0.0772628400, 0.2333070000",  \
                        "0.0228344400, 0.0254570400, 0.0358176600, 0.0760514400, 0.2327976000",  \
                        "0.0230128200, 0.0254475000, 0.0352825200, 0.0747529200, 0.2316456000",  \
                        "0.0250990200, 0.0273490200, 0.0366762600, 0.0751138200, 0.2307798000",  \
                        "0.0330168600, 0.0348604200, 0.0431494200, 0.0798269400, 0.2329722000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0061739280, -0.0082006380, -0.0171720540, -0.0555188400, -0.2108468340",  \
                        "-0.0074934540, -0.0095970420, -0.0183845340, -0.0560781180, -0.2110128480",  \
                        "-0.0079504740, -0.0102959640, -0.0196192440, -0.0572934240, -0.2115307440",  \
                        "-0.0061782840, -0.0087943320, -0.0188786340, -0.0578198160, -0.2123475840",  \
                        "0.0017207640, -0.0013245480, -0.0126834138, -0.0541325880, -0.2114247240");
                }
            }
        }
    }
}
