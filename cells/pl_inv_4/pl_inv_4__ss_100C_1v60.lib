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
        cell_leakage_power : 0.0109356108;
        leakage_power () {
            value : 0.0177467194;
            when : "!A";
        }
        leakage_power () {
            value : 0.0041245021;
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
            capacitance : 0.0072524687;
            rise_capacitance : 0.0075157500;
            fall_capacitance : 0.0069891875;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3726510000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0289826600, 0.0340597200, 0.0523898400, 0.1201716000, 0.3860992000",  \
                        "0.0421064100, 0.0468478200, 0.0648936700, 0.1334007000, 0.4001280000",  \
                        "0.0838137500, 0.0922888100, 0.1172007000, 0.1860835000, 0.4535257000",  \
                        "0.1625509000, 0.1803339000, 0.2324818000, 0.3506669000, 0.6261833000",  \
                        "0.3089734000, 0.3417188000, 0.4410496000, 0.6721043000, 1.1129680000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0173716600, 0.0196301700, 0.0276843600, 0.0577117200, 0.1760709000",  \
                        "0.0275230800, 0.0305121600, 0.0393788900, 0.0697613000, 0.1882794000",  \
                        "0.0448784200, 0.0512292200, 0.0701955700, 0.1147987000, 0.2343755000",  \
                        "0.0595441400, 0.0728212300, 0.1118802000, 0.2017754000, 0.3804263000",  \
                        "0.0363600500, 0.0622530800, 0.1389606000, 0.3139006000, 0.6505453000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188676000, 0.0247620300, 0.0485141400, 0.1436082000, 0.5238523000",  \
                        "0.0191237400, 0.0248293900, 0.0485058500, 0.1436222000, 0.5238642000",  \
                        "0.0388028700, 0.0441426800, 0.0606585600, 0.1439012000, 0.5238661000",  \
                        "0.0851585600, 0.0953921300, 0.1250958000, 0.1976847000, 0.5249758000",  \
                        "0.1721501000, 0.1930306000, 0.2531987000, 0.3836346000, 0.6620446000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0080832070, 0.0105424600, 0.0204926800, 0.0602719100, 0.2190912000",  \
                        "0.0116789800, 0.0134467300, 0.0215039500, 0.0602718800, 0.2191098000",  \
                        "0.0275826500, 0.0312065100, 0.0423418600, 0.0726602000, 0.2191128000",  \
                        "0.0648321200, 0.0720019000, 0.0928343300, 0.1427326000, 0.2623526000",  \
                        "0.1434750000, 0.1579725000, 0.1988528000, 0.2885238000, 0.4738391000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0189499200, 0.0212408000, 0.0296384000, 0.0609521600, 0.1840640000",  \
                        "0.0181846400, 0.0203121600, 0.0285955200, 0.0603049600, 0.1838320000",  \
                        "0.0179606400, 0.0199419200, 0.0278672000, 0.0592760000, 0.1832112000",  \
                        "0.0185699200, 0.0204497600, 0.0280644800, 0.0588728000, 0.1823696000",  \
                        "0.0213073600, 0.0230230400, 0.0302102400, 0.0601824000, 0.1825040000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0043121440, -0.0059433760, -0.0131624960, -0.0436007680, -0.1663844320",  \
                        "-0.0053904480, -0.0070118080, -0.0139542080, -0.0439220160, -0.1664836640",  \
                        "-0.0060796320, -0.0078664960, -0.0150651040, -0.0447345280, -0.1667800160",  \
                        "-0.0056947360, -0.0076357920, -0.0152860480, -0.0455640000, -0.1673945760",  \
                        "-0.0030020000, -0.0051374880, -0.0133503200, -0.0447580800, -0.1676747200");
                }
            }
        }
    }
}
