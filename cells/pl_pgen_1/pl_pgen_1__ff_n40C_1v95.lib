library ("pl_pgen_1__ff_n40C_1v95") {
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
        cell_leakage_power : 2.7722409e-03;
        leakage_power () {
            value : 2.0181242e-03;
            when : "!CLK";
        }
        leakage_power () {
            value : 3.5263577e-03;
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
            capacitance : 0.0069321538;
            rise_capacitance : 0.0074744988;
            fall_capacitance : 0.0063898089;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0523144050, 0.0514119450, 0.0504837450, 0.0498849000, 0.0495701700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.5203460000, 0.5166620000, 0.5067310000, 0.8353090000, 2.5019800000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.6950630000, 0.6845470000, 0.6921850000, 0.8928970000, 2.5019800000");
                }
            }
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0496250000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0927162200, 0.0984682000, 0.1187911000, 0.1898622000, 0.4741466000",  \
                        "0.1028538000, 0.1086054000, 0.1289161000, 0.1998913000, 0.4837921000",  \
                        "0.1386351000, 0.1443221000, 0.1643355000, 0.2346787000, 0.5160515000",  \
                        "0.1915207000, 0.1977918000, 0.2188982000, 0.2897349000, 0.5730817000",  \
                        "0.2091825000, 0.2178899000, 0.2444868000, 0.3184025000, 0.6140653000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0311489000, 0.0368454800, 0.0593758700, 0.1507949000, 0.5164710200",  \
                        "0.0311477200, 0.0368428500, 0.0593772200, 0.1508124000, 0.5165531200",  \
                        "0.0318927400, 0.0374280000, 0.0595836700, 0.1508365000, 0.5158478200",  \
                        "0.0384240400, 0.0434938900, 0.0641003300, 0.1529842000, 0.5085196800",  \
                        "0.0565332000, 0.0618096100, 0.0798978900, 0.1584337000, 0.4725769400");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.6372811000, 0.6418115000, 0.6557819000, 0.6867896000, 0.8108204000",  \
                        "0.6476299000, 0.6521621000, 0.6661361000, 0.6971553000, 0.8212321000",  \
                        "0.6828180000, 0.6873585000, 0.7013508000, 0.7324009000, 0.8566013000",  \
                        "0.7557875000, 0.7603585000, 0.7744429000, 0.8061962000, 0.9332094000",  \
                        "0.7945792000, 0.7989860000, 0.8126733000, 0.8444475000, 0.9715443000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0322684900, 0.0345802100, 0.0417207200, 0.0628821500, 0.1475278700",  \
                        "0.0322682300, 0.0345808700, 0.0417208200, 0.0628819300, 0.1475263700",  \
                        "0.0322684900, 0.0345806800, 0.0417209400, 0.0628806600, 0.1475195400",  \
                        "0.0322677800, 0.0345797000, 0.0417203000, 0.0628321200, 0.1472794000",  \
                        "0.0302318300, 0.0324843200, 0.0397165500, 0.0615235900, 0.1487517500");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0892302450, 0.0931009950, 0.1077716250, 0.1596094500, 0.3669607500",  \
                        "0.0887218800, 0.0925928250, 0.1072552650, 0.1590205500, 0.3660816900",  \
                        "0.0872233050, 0.0910260000, 0.1054673100, 0.1568014500, 0.3621380100",  \
                        "0.0860587650, 0.0897700050, 0.1039474800, 0.1550952000, 0.3596860800",  \
                        "0.0870544350, 0.0906153300, 0.1043905200, 0.1549548000, 0.3572119200");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0227851650, 0.0192123750, 0.0057302700, -0.0441431250, -0.2436367050",  \
                        "0.0227861400, 0.0192131550, 0.0057310500, -0.0441427935, -0.2436381675",  \
                        "0.0227892600, 0.0192160800, 0.0057335850, -0.0441412530, -0.2436406050",  \
                        "0.0228003750, 0.0192242700, 0.0057417750, -0.0441428130, -0.2436811650",  \
                        "0.0213445050, 0.0178569300, 0.0045756750, -0.0450487635, -0.2435465175");
                }
            }
        }
    }
}
