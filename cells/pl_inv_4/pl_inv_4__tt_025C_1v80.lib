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
        cell_leakage_power : 0.0029421528;
        leakage_power () {
            value : 0.0013978756;
            when : "!A";
        }
        leakage_power () {
            value : 0.0044864300;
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
            capacitance : 0.0076121389;
            rise_capacitance : 0.0079812222;
            fall_capacitance : 0.0072430556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.4712300000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0225508600, 0.0264799900, 0.0407457700, 0.0930872600, 0.2969272000",  \
                        "0.0354501200, 0.0391269100, 0.0528308500, 0.1053649000, 0.3099835000",  \
                        "0.0679666600, 0.0756964400, 0.0985594700, 0.1553330000, 0.3599802000",  \
                        "0.1327711000, 0.1472284000, 0.1913054000, 0.2961751000, 0.5228049000",  \
                        "0.2731697000, 0.2962954000, 0.3698903000, 0.5578056000, 0.9473342000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0133024600, 0.0149603900, 0.0207146100, 0.0417567800, 0.1243440000",  \
                        "0.0199719100, 0.0226709000, 0.0306892800, 0.0524309400, 0.1351209000",  \
                        "0.0251455100, 0.0306717200, 0.0472663500, 0.0868376000, 0.1760676000",  \
                        "0.0112470200, 0.0219926000, 0.0542868200, 0.1312353000, 0.2886196000",  \
                        "-0.0705551400, -0.0514651900, 0.0067312580, 0.1473740000, 0.4347971000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0139573500, 0.0185986700, 0.0373456900, 0.1123522000, 0.4121362000",  \
                        "0.0161892200, 0.0199436000, 0.0374366600, 0.1123646000, 0.4121457000",  \
                        "0.0344912800, 0.0396296100, 0.0559554800, 0.1159577000, 0.4121622000",  \
                        "0.0702060200, 0.0801879700, 0.1096259000, 0.1804309000, 0.4228238000",  \
                        "0.1375172000, 0.1539513000, 0.2066522000, 0.3344682000, 0.5989838000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055619100, 0.0072342570, 0.0140937900, 0.0417497600, 0.1521913000",  \
                        "0.0102419300, 0.0119411000, 0.0174562900, 0.0419507700, 0.1522098000",  \
                        "0.0242830100, 0.0275891400, 0.0375488400, 0.0632008900, 0.1545606000",  \
                        "0.0550788300, 0.0615343300, 0.0806147000, 0.1259049000, 0.2260264000",  \
                        "0.1212280000, 0.1327407000, 0.1673752000, 0.2489382000, 0.4173156000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0232140600, 0.0261108000, 0.0368845200, 0.0768682800, 0.2328822000",  \
                        "0.0224820000, 0.0251096400, 0.0354771000, 0.0756993600, 0.2323998000",  \
                        "0.0226737000, 0.0251127000, 0.0349466400, 0.0744314400, 0.2313090000",  \
                        "0.0247811400, 0.0270288000, 0.0363571200, 0.0748053000, 0.2304972000",  \
                        "0.0327423600, 0.0345708000, 0.0428405400, 0.0795218400, 0.2327310000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0064013760, -0.0084333780, -0.0174711960, -0.0559000620, -0.2112645780",  \
                        "-0.0076971960, -0.0098001180, -0.0186105060, -0.0564181920, -0.2114401140",  \
                        "-0.0081275580, -0.0104753340, -0.0197934480, -0.0575095140, -0.2118811500",  \
                        "-0.0063307620, -0.0089557380, -0.0190499580, -0.0579828060, -0.2125537020",  \
                        "0.0016076160, -0.0014541660, -0.0128449215, -0.0543069900, -0.2115555660");
                }
            }
        }
    }
}
