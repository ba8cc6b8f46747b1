library ("pl_plat_2__ff_n40C_1v95") {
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
    cell ("pl_plat_2") {
        area : 55.0528000000;
        cell_footprint : "pl_plat";
        cell_leakage_power : 6.8947454e-04;
        leakage_power () {
            value : 5.5791315e-04;
            when : "!D&P&!Q";
        }
        leakage_power () {
            value : 2.1557171e-04;
            when : "D&P&Q";
        }
        leakage_power () {
            value : 1.5729477e-03;
            when : "!D&!P&!Q";
        }
        leakage_power () {
            value : 1.0868042e-04;
            when : "!D&!P&Q";
        }
        leakage_power () {
            value : 1.5730545e-03;
            when : "D&!P&!Q";
        }
        leakage_power () {
            value : 1.0867971e-04;
            when : "D&!P&Q";
        }
        latch ("IQ", "IQN") {
            enable : "P";
            data_in : "D";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.0154427296;
            rise_capacitance : 0.0166892587;
            fall_capacitance : 0.0141962005;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0067326480, -0.0067326480, -0.0067326285, -0.0067326090, -0.0067325700");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0068843775, 0.0068843775, 0.0068843580, 0.0068843580, 0.0068844360");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0634629000, 0.0647855000, 0.1304270000, 0.3739980000, 1.0584800000",  \
                        "0.0716328000, 0.0736162000, 0.1384720000, 0.3794210000, 1.0593600000",  \
                        "0.1323670000, 0.1357470000, 0.1936040000, 0.4274700000, 1.0880000000",  \
                        "0.3457730000, 0.3480680000, 0.3930890000, 0.6382200000, 1.3349900000",  \
                        "0.8539790000, 0.8587960000, 0.9097420000, 1.1617300000, 1.9095300000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1059470000, 0.1135010000, 0.1326760000, 0.2792980000, 0.7360050000",  \
                        "0.1133770000, 0.1214820000, 0.1416880000, 0.2949860000, 0.7667840000",  \
                        "0.1596710000, 0.1672360000, 0.1872940000, 0.3635660000, 0.8938130000",  \
                        "0.3453240000, 0.3555780000, 0.3770640000, 0.5098310000, 1.0785200000",  \
                        "0.7289320000, 0.7456490000, 0.7886380000, 0.9238510000, 1.4844400000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0506619000, -0.0541590000, -0.0530165000, -0.0226800000, 0.0641748000",  \
                        "-0.0597826000, -0.0634633000, -0.0641642000, -0.0308885000, 0.0609102000",  \
                        "-0.1225030000, -0.1260570000, -0.1275040000, -0.0882098000, 0.0215737000",  \
                        "-0.3372060000, -0.3408390000, -0.3609490000, -0.3232010000, -0.1849360000",  \
                        "-0.8474300000, -0.8531100000, -0.9037890000, -1.0278200000, -0.8865980000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0663933000, -0.0734743000, -0.1076870000, -0.1807990000, -0.2815130000",  \
                        "-0.0744429000, -0.0822451000, -0.1171320000, -0.1914900000, -0.2907260000",  \
                        "-0.1270530000, -0.1343040000, -0.1683620000, -0.2576270000, -0.3607890000",  \
                        "-0.3062600000, -0.3185160000, -0.3511030000, -0.4767930000, -0.6169520000",  \
                        "-0.6940680000, -0.7112510000, -0.7584290000, -0.9009580000, -1.3450200000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0051572662;
            rise_capacitance : 0.0054199207;
            fall_capacitance : 0.0048946117;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0037058385, 0.0032681805, 0.0025896390, 0.0023378355, 0.0033644715");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0184284360, 0.0176627880, 0.0173236050, 0.0174506865, 0.0185053635");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0663972000, 0.0842351000, 0.2519750000, 0.8353080000, 2.5019700000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2383020000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1741345000, 0.1829611000, 0.2134736000, 0.3246028000, 0.7570351000",  \
                        "0.1827298000, 0.1915518000, 0.2220435000, 0.3331115000, 0.7655749000",  \
                        "0.2427528000, 0.2515740000, 0.2820512000, 0.3929637000, 0.8253658000",  \
                        "0.4563499000, 0.4651655000, 0.4955678000, 0.6061986000, 1.0385290000",  \
                        "0.9738393000, 0.9829012000, 1.0135330000, 1.1246380000, 1.5578800000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2249261000, 0.2341484000, 0.2599362000, 0.3239137000, 0.5094553000",  \
                        "0.2328437000, 0.2420526000, 0.2676950000, 0.3314530000, 0.5169284000",  \
                        "0.2815418000, 0.2907466000, 0.3163463000, 0.3799712000, 0.5654088000",  \
                        "0.4656009000, 0.4746975000, 0.5000192000, 0.5635124000, 0.7491448000",  \
                        "0.9013649000, 0.9136746000, 0.9466632000, 1.0202050000, 1.2130340000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0247417500, 0.0337938600, 0.0701740200, 0.2178488000, 0.8142723000",  \
                        "0.0247400200, 0.0337919400, 0.0701728600, 0.2178470000, 0.8142640000",  \
                        "0.0247445400, 0.0337968600, 0.0701775000, 0.2178521000, 0.8142620000",  \
                        "0.0249690900, 0.0340078800, 0.0703384500, 0.2178930000, 0.8142727000",  \
                        "0.0270931700, 0.0356169600, 0.0712800200, 0.2190094000, 0.8147667000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0303579300, 0.0354514800, 0.0514266400, 0.1052825000, 0.3186083000",  \
                        "0.0303557100, 0.0354488400, 0.0514296400, 0.1052926000, 0.3186092000",  \
                        "0.0303471500, 0.0354419100, 0.0514429100, 0.1053194000, 0.3186130000",  \
                        "0.0303496500, 0.0354692000, 0.0515784500, 0.1054114000, 0.3186028000",  \
                        "0.0459051100, 0.0521015700, 0.0689061900, 0.1188317000, 0.3250450000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1892043000, 0.1980254000, 0.2285126000, 0.3395233000, 0.7718991000",  \
                        "0.2001144000, 0.2089359000, 0.2394230000, 0.3504222000, 0.7827836000",  \
                        "0.2484105000, 0.2572322000, 0.2877174000, 0.3986953000, 0.8310383000",  \
                        "0.3044976000, 0.3133307000, 0.3438555000, 0.4549258000, 0.8872647000",  \
                        "0.2769083000, 0.2857317000, 0.3162182000, 0.4272038000, 0.8597778000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2242369000, 0.2335927000, 0.2595165000, 0.3233878000, 0.5088620000",  \
                        "0.2338926000, 0.2431636000, 0.2689717000, 0.3328177000, 0.5183093000",  \
                        "0.2688147000, 0.2780060000, 0.3035915000, 0.3672484000, 0.5527202000",  \
                        "0.3384143000, 0.3476030000, 0.3731313000, 0.4366445000, 0.6221101000",  \
                        "0.4446611000, 0.4538947000, 0.4795172000, 0.5432168000, 0.7287473000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0247349300, 0.0337874500, 0.0701687800, 0.2178479000, 0.8142724000",  \
                        "0.0247352800, 0.0337871600, 0.0701695100, 0.2178471000, 0.8142715000",  \
                        "0.0247369800, 0.0337889800, 0.0701709400, 0.2178487000, 0.8142633000",  \
                        "0.0247662300, 0.0338323300, 0.0702690800, 0.2179749000, 0.8142724000",  \
                        "0.0247477000, 0.0338010800, 0.0702045800, 0.2179664000, 0.8146453000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0303647100, 0.0354578300, 0.0514384500, 0.1053113000, 0.3186128000",  \
                        "0.0303597000, 0.0354527600, 0.0514355500, 0.1053136000, 0.3186143000",  \
                        "0.0303589000, 0.0354540900, 0.0514508800, 0.1053283000, 0.3186166000",  \
                        "0.0303938900, 0.0354847400, 0.0514697200, 0.1053097000, 0.3186114000",  \
                        "0.0306276600, 0.0357385900, 0.0517785100, 0.1055637000, 0.3184909000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0203386950, 0.0234030030, 0.0353492880, 0.0819226980, 0.2650764480",  \
                        "0.0198930225, 0.0229568430, 0.0349002030, 0.0814537230, 0.2646201480",  \
                        "0.0188522685, 0.0219148800, 0.0338510835, 0.0803423985, 0.2634930285",  \
                        "0.0186765150, 0.0217169940, 0.0335837190, 0.0799280040, 0.2630464590",  \
                        "0.0266504550, 0.0296495550, 0.0414386700, 0.0877223100, 0.2708873700");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0599337375, 0.0572938275, 0.0467094225, 0.0025620075, -0.1792815375",  \
                        "0.0607022325, 0.0580537425, 0.0474024525, 0.0031526625, -0.1787105775",  \
                        "0.0691315170, 0.0664806870, 0.0558001470, 0.0114598770, -0.1703940030",  \
                        "0.1006446870, 0.0979439370, 0.0870785370, 0.0425892870, -0.1390555530",  \
                        "0.1818273990, 0.1790125740, 0.1678652040, 0.1230941790, -0.0583303110");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188895915, 0.0219534315, 0.0338954265, 0.0804247665, 0.2635553115",  \
                        "0.0188177145, 0.0218811645, 0.0338225745, 0.0803491845, 0.2634762195",  \
                        "0.0185380260, 0.0216010860, 0.0335409360, 0.0800576010, 0.2631797610",  \
                        "0.0183050595, 0.0213675345, 0.0333028995, 0.0797926545, 0.2629128645",  \
                        "0.0181990185, 0.0212612985, 0.0331962735, 0.0796827135, 0.2628007785");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0589954365, 0.0564046665, 0.0458590665, 0.0016090815, -0.1802676135",  \
                        "0.0587895945, 0.0561658695, 0.0455765895, 0.0013135395, -0.1805545755",  \
                        "0.0607549410, 0.0580984560, 0.0474138210, 0.0030680910, -0.1787920290",  \
                        "0.0688835745, 0.0662212395, 0.0554937045, 0.0110808945, -0.1707536805",  \
                        "0.0885175785, 0.0858460785, 0.0750723285, 0.0306006285, -0.1511758365");
                }
            }
        }
    }
}
