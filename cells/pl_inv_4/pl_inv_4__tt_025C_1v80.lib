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
            capacitance : 0.0081249091;
            rise_capacitance : 0.0084695152;
            fall_capacitance : 0.0077803030;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.4928110000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0225422600, 0.0263410400, 0.0402876800, 0.0916559800, 0.2916990000",  \
                        "0.0354790600, 0.0390329600, 0.0524161000, 0.1039609000, 0.3048231000",  \
                        "0.0684058200, 0.0759299000, 0.0983434800, 0.1540949000, 0.3549283000",  \
                        "0.1339223000, 0.1480754000, 0.1914835000, 0.2952460000, 0.5183265000",  \
                        "0.2751597000, 0.2979031000, 0.3706308000, 0.5570784000, 0.9435924000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0134150400, 0.0150268300, 0.0207375300, 0.0417174600, 0.1240669000",  \
                        "0.0201898300, 0.0228215000, 0.0307316900, 0.0524053200, 0.1349025000",  \
                        "0.0256384400, 0.0310607400, 0.0474379700, 0.0868221400, 0.1758344000",  \
                        "0.0123259100, 0.0228681000, 0.0547880800, 0.1313249000, 0.2883680000",  \
                        "-0.0684707500, -0.0496979000, 0.0078700620, 0.1477604000, 0.4345184000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0141351800, 0.0185836600, 0.0365308500, 0.1083690000, 0.3954831000",  \
                        "0.0163248400, 0.0199072200, 0.0366107400, 0.1083697000, 0.3954838000",  \
                        "0.0348908800, 0.0397915500, 0.0552754300, 0.1120463000, 0.3954849000",  \
                        "0.0712106100, 0.0809388500, 0.1096481000, 0.1776004000, 0.4065628000",  \
                        "0.1391824000, 0.1553610000, 0.2073171000, 0.3330172000, 0.5866935000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056496740, 0.0073325120, 0.0141696200, 0.0416049500, 0.1510624000",  \
                        "0.0103700400, 0.0120602000, 0.0174910500, 0.0417816600, 0.1510624000",  \
                        "0.0246072700, 0.0278559200, 0.0377158500, 0.0630522100, 0.1533421000",  \
                        "0.0557011500, 0.0620607100, 0.0809517000, 0.1259860000, 0.2250751000",  \
                        "0.1222186000, 0.1335611000, 0.1678747000, 0.2491478000, 0.4169354000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0235911600, 0.0264729600, 0.0372533400, 0.0772738200, 0.2333160000",  \
                        "0.0228472200, 0.0254725200, 0.0358198200, 0.0760599000, 0.2328300000",  \
                        "0.0230121000, 0.0254566800, 0.0352983600, 0.0747559800, 0.2316672000",  \
                        "0.0251011800, 0.0273547800, 0.0366883200, 0.0751206600, 0.2307852000",  \
                        "0.0330195600, 0.0348636600, 0.0431542800, 0.0798246000, 0.2329722000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0061663140, -0.0081950220, -0.0171720720, -0.0555167880, -0.2108498220",  \
                        "-0.0074939220, -0.0095939100, -0.0183847500, -0.0560766240, -0.2110124880",  \
                        "-0.0079586280, -0.0103028760, -0.0196192980, -0.0572936940, -0.2115315360",  \
                        "-0.0061833960, -0.0088003080, -0.0188836560, -0.0578204640, -0.2123476560",  \
                        "0.0017193960, -0.0013262400, -0.0126863316, -0.0541371060, -0.2114261280");
                }
            }
        }
    }
}
