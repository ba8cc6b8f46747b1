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
        cell_leakage_power : 0.0066857697;
        leakage_power () {
            value : 0.0000615264;
            when : "!A";
        }
        leakage_power () {
            value : 0.0133100130;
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
            capacitance : 0.0079172564;
            rise_capacitance : 0.0084341026;
            fall_capacitance : 0.0074004103;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.5305780000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0198064500, 0.0232573300, 0.0359792700, 0.0829408500, 0.2651069000",  \
                        "0.0318454700, 0.0355224100, 0.0476491600, 0.0943687100, 0.2772606000",  \
                        "0.0594746500, 0.0666808700, 0.0884422000, 0.1420462000, 0.3242920000",  \
                        "0.1214958000, 0.1330485000, 0.1704028000, 0.2670172000, 0.4790105000",  \
                        "0.2730971000, 0.2898243000, 0.3452902000, 0.5004061000, 0.8596612000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0110252000, 0.0123471800, 0.0168634100, 0.0330961800, 0.0966044000",  \
                        "0.0146548400, 0.0170897800, 0.0243814200, 0.0425831300, 0.1061251000",  \
                        "0.0112642800, 0.0160088700, 0.0305061200, 0.0660269300, 0.1425225000",  \
                        "-0.0215796900, -0.0129778900, 0.0133788100, 0.0790735300, 0.2197826000",  \
                        "-0.1442352000, -0.1298598000, -0.0849597400, 0.0280168500, 0.2738187000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0119188200, 0.0160123500, 0.0325987100, 0.0990299300, 0.3644537000",  \
                        "0.0156591900, 0.0186828200, 0.0330404500, 0.0990394200, 0.3644716000",  \
                        "0.0319340900, 0.0371989600, 0.0534618400, 0.1054350000, 0.3644824000",  \
                        "0.0611208700, 0.0702232200, 0.0995537300, 0.1716624000, 0.3830484000",  \
                        "0.1266455000, 0.1382600000, 0.1802798000, 0.3031199000, 0.5711180000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0043249400, 0.0055800850, 0.0107730600, 0.0319050100, 0.1164912000",  \
                        "0.0092769550, 0.0108022200, 0.0158457900, 0.0332325000, 0.1165183000",  \
                        "0.0216269300, 0.0246762000, 0.0339243900, 0.0572946000, 0.1241227000",  \
                        "0.0493227700, 0.0546577400, 0.0712115900, 0.1129738000, 0.2048548000",  \
                        "0.1150218000, 0.1232321000, 0.1499439000, 0.2192489000, 0.3749147000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0264455100, 0.0297751350, 0.0424109400, 0.0896264850, 0.2729649000",  \
                        "0.0259156950, 0.0289296150, 0.0409012500, 0.0879849750, 0.2721868500",  \
                        "0.0268914750, 0.0296665200, 0.0409915350, 0.0868968750, 0.2707360500",  \
                        "0.0320765250, 0.0344510400, 0.0448316700, 0.0891040800, 0.2707575000",  \
                        "0.0502645650, 0.0518594700, 0.0600328950, 0.1007366100, 0.2778106500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0080714400, -0.0104581815, -0.0210010125, -0.0660016305, -0.2482922130",  \
                        "-0.0094402815, -0.0119627235, -0.0223852785, -0.0666744000, -0.2485064790",  \
                        "-0.0093135315, -0.0121889235, -0.0233902110, -0.0679060395, -0.2490446595",  \
                        "-0.0045021795, -0.0078983970, -0.0205534095, -0.0673298340, -0.2494507470",  \
                        "0.0137070570, 0.0095978610, -0.0054361320, -0.0575700645, -0.2454669945");
                }
            }
        }
    }
}
