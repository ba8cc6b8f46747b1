library ("pl_pgen_1__tt_025C_1v80") {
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
    lu_table_template ("vio_5_5") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
        index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
    }
    lu_table_template ("mpw_5") {
        variable_1 : related_pin_transition;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
    }
    power_lut_template ("power_inputs_1_5") {
        variable_1 : input_transition_time;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
    }
    cell ("pl_pgen_1") {
        area : 55.0528000000;
        cell_footprint : "pl_pgen";
        cell_leakage_power : 1.5022931e-03;
        leakage_power () {
            value : 1.2215677e-03;
            when : "!CLK";
        }
        leakage_power () {
            value : 1.7830185e-03;
            when : "CLK";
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
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0066843813;
            rise_capacitance : 0.0070726616;
            fall_capacitance : 0.0062961010;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0448686000, 0.0442913400, 0.0434860200, 0.0428911200, 0.0424488600");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.7585080000, 0.7548240000, 0.7439170000, 0.8353090000, 2.5019800000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.9664130000, 0.9558960000, 0.9518210000, 1.0920200000, 2.5019800000");
                }
            }
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0560000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1324914000, 0.1401383000, 0.1671192000, 0.2603084000, 0.6330652000",  \
                        "0.1435574000, 0.1512058000, 0.1781835000, 0.2713374000, 0.6439530000",  \
                        "0.1842777000, 0.1918344000, 0.2184965000, 0.3109361000, 0.6806945000",  \
                        "0.2712718000, 0.2792935000, 0.3068945000, 0.4000881000, 0.7728625000",  \
                        "0.3637151000, 0.3739867000, 0.4063412000, 0.5023651000, 0.8864607000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0441891100, 0.0515105500, 0.0803374500, 0.1970938000, 0.6641192000",  \
                        "0.0442193500, 0.0515388900, 0.0803647900, 0.1971184000, 0.6641328400",  \
                        "0.0441352200, 0.0514653400, 0.0803264400, 0.1971415000, 0.6644017400",  \
                        "0.0501103900, 0.0570636000, 0.0846501300, 0.1994630000, 0.6587144800",  \
                        "0.0697400100, 0.0761371300, 0.1000967000, 0.2052862000, 0.6260442000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.9222509000, 0.9280758000, 0.9460936000, 0.9883753000, 1.1575021000",  \
                        "0.9335075000, 0.9393336000, 0.9573535000, 0.9996421000, 1.1687965000",  \
                        "0.9727920000, 0.9786236000, 0.9966550000, 1.0389420000, 1.2080900000",  \
                        "1.0790020000, 1.0848490000, 1.1029360000, 1.1457290000, 1.3169010000",  \
                        "1.2076630000, 1.2135230000, 1.2317310000, 1.2754300000, 1.4502260000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429959800, 0.0457518900, 0.0548175700, 0.0835063700, 0.1982615700",  \
                        "0.0429961500, 0.0457522700, 0.0548174700, 0.0835067400, 0.1982638200",  \
                        "0.0429954600, 0.0457526400, 0.0548186800, 0.0835075000, 0.1982627800",  \
                        "0.0429954100, 0.0457519200, 0.0548175300, 0.0834849100, 0.1981544300",  \
                        "0.0423379400, 0.0451207700, 0.0543217000, 0.0833239000, 0.1993327000");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0793389600, 0.0826066800, 0.0950081400, 0.1394658000, 0.3172964400",  \
                        "0.0789895800, 0.0822571200, 0.0946522800, 0.1390860000, 0.3168208800",  \
                        "0.0780024600, 0.0812386800, 0.0935132400, 0.1376244000, 0.3140690400",  \
                        "0.0765948600, 0.0797531400, 0.0918108000, 0.1356588000, 0.3110508000",  \
                        "0.0761603400, 0.0792228600, 0.0910092600, 0.1345176000, 0.3085509600");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0182374200, 0.0152514000, 0.0039103020, -0.0383122800, -0.2072026080",  \
                        "0.0182386800, 0.0152519400, 0.0039112560, -0.0383121720, -0.2072058840",  \
                        "0.0182430000, 0.0152569800, 0.0039159360, -0.0383092200, -0.2072098440",  \
                        "0.0182545200, 0.0152672400, 0.0039256560, -0.0383060700, -0.2072329740",  \
                        "0.0182138400, 0.0152528400, 0.0039751020, -0.0382150800, -0.2069758080");
                }
            }
        }
    }
}
