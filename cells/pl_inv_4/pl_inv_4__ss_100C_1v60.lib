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
        cell_leakage_power : 1.0935352e-02;
        leakage_power () {
            value : 1.7746452e-02;
            when : "!A";
        }
        leakage_power () {
            value : 4.1242513e-03;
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
            capacitance : 0.0077810852;
            rise_capacitance : 0.0081531250;
            fall_capacitance : 0.0074090455;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.3790630000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0291854400, 0.0341830500, 0.0523476300, 0.1196752000, 0.3837671000",  \
                        "0.0423052800, 0.0469775100, 0.0648563700, 0.1329030000, 0.3978167000",  \
                        "0.0843682800, 0.0926820000, 0.1172597000, 0.1856085000, 0.4512336000",  \
                        "0.1639496000, 0.1814327000, 0.2329824000, 0.3504126000, 0.6240500000",  \
                        "0.3116616000, 0.3439546000, 0.4423535000, 0.6722222000, 1.1113820000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0175096400, 0.0197363600, 0.0277439500, 0.0576999500, 0.1758147000",  \
                        "0.0277396000, 0.0306693600, 0.0394385600, 0.0697677000, 0.1880603000",  \
                        "0.0453795800, 0.0516270000, 0.0703931000, 0.1148103000, 0.2341605000",  \
                        "0.0606788900, 0.0737418100, 0.1124036000, 0.2019102000, 0.3802326000",  \
                        "0.0386286400, 0.0641461700, 0.1401358000, 0.3143219000, 0.6503879000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0192243100, 0.0250254000, 0.0483783500, 0.1418813000, 0.5157702000",  \
                        "0.0194442500, 0.0250763300, 0.0483681800, 0.1418874000, 0.5157808000",  \
                        "0.0391885000, 0.0443613100, 0.0604383000, 0.1421648000, 0.5157932000",  \
                        "0.0860206900, 0.0960515500, 0.1252668000, 0.1962049000, 0.5169319000",  \
                        "0.1739715000, 0.1945199000, 0.2539687000, 0.3830179000, 0.6549730000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0082423240, 0.0107056100, 0.0206220900, 0.0601586800, 0.2179660000",  \
                        "0.0118205000, 0.0135578500, 0.0215953100, 0.0601610900, 0.2179854000",  \
                        "0.0278795200, 0.0314536000, 0.0424852100, 0.0724964200, 0.2179913000",  \
                        "0.0654193600, 0.0724878200, 0.0931426300, 0.1427568000, 0.2612369000",  \
                        "0.1446811000, 0.1589535000, 0.1994387000, 0.2887380000, 0.4732671000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0192420800, 0.0215272000, 0.0299305600, 0.0612697600, 0.1843968000",  \
                        "0.0184588800, 0.0205846400, 0.0288692800, 0.0605992000, 0.1841520000",  \
                        "0.0182257600, 0.0202009600, 0.0281273600, 0.0595424000, 0.1835056000",  \
                        "0.0188224000, 0.0207033600, 0.0283163200, 0.0591240000, 0.1826272000",  \
                        "0.0215444800, 0.0232646400, 0.0304572800, 0.0604284800, 0.1827392000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0042093280, -0.0058397120, -0.0130335840, -0.0434411360, -0.1662136640",  \
                        "-0.0052997920, -0.0069198880, -0.0138504640, -0.0437750080, -0.1663103040",  \
                        "-0.0060049440, -0.0077908320, -0.0149897760, -0.0446326880, -0.1666285280",  \
                        "-0.0056324960, -0.0075716160, -0.0152199040, -0.0454964640, -0.1672937440",  \
                        "-0.0029569760, -0.0050875680, -0.0132922720, -0.0446987040, -0.1676191200");
                }
            }
        }
    }
}
