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
        cell_leakage_power : 0.0109355601;
        leakage_power () {
            value : 0.0177466181;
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
            capacitance : 0.0072784062;
            rise_capacitance : 0.0075453125;
            fall_capacitance : 0.0070115000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3671690000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0290929300, 0.0342335500, 0.0527241800, 0.1209491000, 0.3884715000",  \
                        "0.0422114700, 0.0469994800, 0.0651879100, 0.1341424000, 0.4024771000",  \
                        "0.0838604700, 0.0923915500, 0.1174392000, 0.1867361000, 0.4557974000",  \
                        "0.1624166000, 0.1802870000, 0.2326222000, 0.3511675000, 0.6282345000",  \
                        "0.3085382000, 0.3414121000, 0.4410231000, 0.6725349000, 1.1145270000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0173398800, 0.0196069700, 0.0276690200, 0.0576966800, 0.1760565000",  \
                        "0.0274848800, 0.0304873500, 0.0393681900, 0.0697417600, 0.1882512000",  \
                        "0.0447781600, 0.0511607500, 0.0701739500, 0.1147933000, 0.2343539000",  \
                        "0.0592990100, 0.0726243200, 0.1117805000, 0.2017535000, 0.3804207000",  \
                        "0.0358337300, 0.0618127900, 0.1386823000, 0.3137929000, 0.6505236000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188959300, 0.0248773600, 0.0489819700, 0.1454581000, 0.5312115000",  \
                        "0.0191398000, 0.0249434500, 0.0489743900, 0.1454742000, 0.5312226000",  \
                        "0.0387713200, 0.0442024900, 0.0610662500, 0.1457363000, 0.5312338000",  \
                        "0.0849735000, 0.0952881100, 0.1252775000, 0.1991863000, 0.5322945000",  \
                        "0.1717503000, 0.1927355000, 0.2531734000, 0.3845166000, 0.6684332000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0080842700, 0.0105302300, 0.0204612300, 0.0602282700, 0.2190452000",  \
                        "0.0116707500, 0.0134263600, 0.0214707800, 0.0602303000, 0.2190643000",  \
                        "0.0275173400, 0.0311391100, 0.0422893000, 0.0726267800, 0.2190663000",  \
                        "0.0647004600, 0.0718887700, 0.0927387100, 0.1426657000, 0.2623195000",  \
                        "0.1432381000, 0.1577825000, 0.1987360000, 0.2884389000, 0.4737841000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0189401600, 0.0212420800, 0.0296580800, 0.0609854400, 0.1841024000",  \
                        "0.0181771200, 0.0203088000, 0.0286033600, 0.0603292800, 0.1838672000",  \
                        "0.0179540800, 0.0199363200, 0.0278670400, 0.0592864000, 0.1832368000",  \
                        "0.0185657600, 0.0204457600, 0.0280619200, 0.0588742400, 0.1823824000",  \
                        "0.0213052800, 0.0230201600, 0.0302067200, 0.0601798400, 0.1825072000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0043814080, -0.0060120960, -0.0132426880, -0.0436934560, -0.1664813920",  \
                        "-0.0054593600, -0.0070796480, -0.0140257600, -0.0440148480, -0.1665896000",  \
                        "-0.0061492320, -0.0079344000, -0.0151277440, -0.0448073760, -0.1668776800",  \
                        "-0.0057635520, -0.0077050560, -0.0153539840, -0.0456266880, -0.1674709280",  \
                        "-0.0030686080, -0.0052057760, -0.0134216480, -0.0448288320, -0.1677395200");
                }
            }
        }
    }
}
