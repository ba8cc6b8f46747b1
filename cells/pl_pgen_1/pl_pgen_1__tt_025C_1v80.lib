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
                    values ("0.0448686000, 0.0442911600, 0.0434858400, 0.0428909400, 0.0424488600");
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
                    values ("0.1324923000, 0.1401394000, 0.1671205000, 0.2603107000, 0.6330715000",  \
                        "0.1435578000, 0.1512065000, 0.1781846000, 0.2713390000, 0.6439566000",  \
                        "0.1842780000, 0.1918349000, 0.2184974000, 0.3109375000, 0.6806979000",  \
                        "0.2712702000, 0.2792925000, 0.3068949000, 0.4000877000, 0.7728589000",  \
                        "0.3637123000, 0.3739846000, 0.4063396000, 0.5023656000, 0.8864696000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0441939900, 0.0515152700, 0.0803412600, 0.1971026000, 0.6641479600",  \
                        "0.0442242200, 0.0515456300, 0.0803691400, 0.1971289000, 0.6641679400",  \
                        "0.0441391700, 0.0514706800, 0.0803293700, 0.1971513000, 0.6644390200",  \
                        "0.0501185200, 0.0570704700, 0.0846545900, 0.1994679000, 0.6587211400",  \
                        "0.0697557300, 0.0761476300, 0.1001108000, 0.2052958000, 0.6260358000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.9222506000, 0.9280762000, 0.9460949000, 0.9883761000, 1.1575009000",  \
                        "0.9335086000, 0.9393330000, 0.9573562000, 0.9996416000, 1.1687832000",  \
                        "0.9727909000, 0.9786225000, 0.9966570000, 1.0389410000, 1.2080770000",  \
                        "1.0790020000, 1.0848480000, 1.1029360000, 1.1457280000, 1.3168960000",  \
                        "1.2076650000, 1.2135210000, 1.2317290000, 1.2754270000, 1.4502190000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429987800, 0.0457582400, 0.0548262600, 0.0835178800, 0.1982843600",  \
                        "0.0430009200, 0.0457590700, 0.0548287400, 0.0835171500, 0.1982707900",  \
                        "0.0429967900, 0.0457551400, 0.0548252300, 0.0835175200, 0.1982866800",  \
                        "0.0430001700, 0.0457585400, 0.0548200900, 0.0834936900, 0.1981880900",  \
                        "0.0423437900, 0.0451273400, 0.0543285900, 0.0833326900, 0.1993490900");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0793391400, 0.0826072200, 0.0950083200, 0.1394658000, 0.3172957200",  \
                        "0.0789899400, 0.0822574800, 0.0946526400, 0.1390878000, 0.3168284400",  \
                        "0.0780033600, 0.0812395800, 0.0935157600, 0.1376244000, 0.3140589600",  \
                        "0.0765955800, 0.0797538600, 0.0918115200, 0.1356570000, 0.3110389200",  \
                        "0.0761608800, 0.0792234000, 0.0910101600, 0.1345176000, 0.3085473600");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0182374200, 0.0152514000, 0.0039106080, -0.0383119920, -0.2072023920",  \
                        "0.0182386800, 0.0152519400, 0.0039114540, -0.0383119020, -0.2072053260",  \
                        "0.0182430000, 0.0152569800, 0.0039143340, -0.0383089500, -0.2072020860",  \
                        "0.0182545200, 0.0152672400, 0.0039258360, -0.0383045580, -0.2072261340",  \
                        "0.0182138400, 0.0152526600, 0.0039748860, -0.0382150080, -0.2069745840");
                }
            }
        }
    }
}
