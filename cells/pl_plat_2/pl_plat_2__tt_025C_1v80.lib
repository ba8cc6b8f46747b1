library ("pl_plat_2__tt_025C_1v80") {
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
    cell ("pl_plat_2") {
        area : 55.0528000000;
        cell_footprint : "pl_plat";
        cell_leakage_power : 4.0940810e-04;
        leakage_power () {
            value : 2.3063504e-04;
            when : "!D&P&!Q";
        }
        leakage_power () {
            value : 2.7571760e-04;
            when : "D&P&Q";
        }
        leakage_power () {
            value : 7.0028018e-04;
            when : "!D&!P&!Q";
        }
        leakage_power () {
            value : 2.5329821e-04;
            when : "!D&!P&Q";
        }
        leakage_power () {
            value : 7.4102796e-04;
            when : "D&!P&!Q";
        }
        leakage_power () {
            value : 2.5548961e-04;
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
            capacitance : 0.0088133611;
            rise_capacitance : 0.0089158889;
            fall_capacitance : 0.0087108333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0057723480, -0.0057625920, -0.0057737880, -0.0057770100, -0.0057779100");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0062652420, 0.0062806140, 0.0062692380, 0.0062664660, 0.0062656920");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0893564000, 0.0838659000, 0.1091320000, 0.3362830000, 0.9540370000",  \
                        "0.0955835000, 0.0903933000, 0.1162840000, 0.3429410000, 0.9622860000",  \
                        "0.1513040000, 0.1488270000, 0.1669150000, 0.3787090000, 0.9689390000",  \
                        "0.3793960000, 0.3766440000, 0.3826570000, 0.5322190000, 1.0750600000",  \
                        "0.9844650000, 0.9815960000, 0.9944250000, 1.1762900000, 1.8564500000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1547580000, 0.1662020000, 0.1833970000, 0.3240700000, 0.8150340000",  \
                        "0.1619430000, 0.1733840000, 0.1905060000, 0.3346200000, 0.8298930000",  \
                        "0.2059380000, 0.2173190000, 0.2352070000, 0.3919700000, 0.9255430000",  \
                        "0.3992550000, 0.4094960000, 0.4274850000, 0.5529220000, 1.1271000000",  \
                        "0.8648270000, 0.8807750000, 0.9203440000, 1.0402100000, 1.5642300000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0685328000, -0.0675091000, -0.0687313000, -0.0501604000, 0.0126483000",  \
                        "-0.0754042000, -0.0748924000, -0.0775710000, -0.0567561000, 0.0111554000",  \
                        "-0.1345970000, -0.1352550000, -0.1372840000, -0.1090150000, -0.0205851000",  \
                        "-0.3663000000, -0.3640270000, -0.3638390000, -0.3280580000, -0.2026390000",  \
                        "-0.9731360000, -0.9696400000, -0.9847900000, -1.0093700000, -0.8663160000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0970828000, -0.1067460000, -0.1384770000, -0.2437240000, -0.4207380000",  \
                        "-0.1052180000, -0.1143990000, -0.1469170000, -0.2530600000, -0.4288520000",  \
                        "-0.1533110000, -0.1627420000, -0.1966600000, -0.3127080000, -0.4930050000",  \
                        "-0.3517420000, -0.3634970000, -0.3923210000, -0.5192510000, -0.7401190000",  \
                        "-0.8066060000, -0.8237130000, -0.8697310000, -1.0034000000, -1.4419300000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0049203083;
            rise_capacitance : 0.0051620833;
            fall_capacitance : 0.0046785333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0034358940, 0.0031417560, 0.0025926120, 0.0022045500, 0.0024991380");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0162295740, 0.0155282220, 0.0151150860, 0.0150376500, 0.0154639260");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0981791000, 0.1185360000, 0.2513660000, 0.8346990000, 2.5013600000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1714650000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2520483000, 0.2643636000, 0.3070374000, 0.4628630000, 1.0704640000",  \
                        "0.2584114000, 0.2707189000, 0.3133824000, 0.4691033000, 1.0766550000",  \
                        "0.3153657000, 0.3276743000, 0.3703189000, 0.5258608000, 1.1333650000",  \
                        "0.5417155000, 0.5540249000, 0.5966261000, 0.7519312000, 1.3592350000",  \
                        "1.1587070000, 1.1711690000, 1.2140610000, 1.3698110000, 1.9771990000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3301794000, 0.3426852000, 0.3779669000, 0.4651885000, 0.7161381000",  \
                        "0.3378457000, 0.3503432000, 0.3854322000, 0.4723810000, 0.7232429000",  \
                        "0.3846422000, 0.3971270000, 0.4321723000, 0.5189649000, 0.7696757000",  \
                        "0.5730617000, 0.5854978000, 0.6203678000, 0.7069932000, 0.9578828000",  \
                        "1.0863820000, 1.1010340000, 1.1406700000, 1.2333710000, 1.4875940000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360484700, 0.0484958800, 0.0984717500, 0.3024273000, 1.1266240000",  \
                        "0.0360485600, 0.0484959600, 0.0984721600, 0.3024292000, 1.1266260000",  \
                        "0.0360530800, 0.0485007000, 0.0984764100, 0.3024315000, 1.1266260000",  \
                        "0.0360979400, 0.0485446000, 0.0985118300, 0.3024409000, 1.1266300000",  \
                        "0.0373299700, 0.0496860400, 0.0996183400, 0.3030652000, 1.1266320000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428948700, 0.0497310900, 0.0715435400, 0.1446715000, 0.4342320000",  \
                        "0.0428922400, 0.0497293700, 0.0715458500, 0.1446909000, 0.4342297000",  \
                        "0.0428878300, 0.0497253900, 0.0715559000, 0.1447170000, 0.4342413000",  \
                        "0.0427991600, 0.0496609900, 0.0716055600, 0.1448018000, 0.4342510000",  \
                        "0.0543105600, 0.0614281300, 0.0827022500, 0.1527287000, 0.4360923000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2716628000, 0.2839718000, 0.3266152000, 0.4822495000, 1.0897440000",  \
                        "0.2831206000, 0.2954232000, 0.3380657000, 0.4936266000, 1.1010500000",  \
                        "0.3302051000, 0.3425164000, 0.3851826000, 0.5407336000, 1.1480870000",  \
                        "0.4245181000, 0.4368419000, 0.4795404000, 0.6350646000, 1.2424280000",  \
                        "0.4625613000, 0.4748841000, 0.5175330000, 0.6732524000, 1.2810290000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3306265000, 0.3433020000, 0.3787497000, 0.4658560000, 0.7166997000",  \
                        "0.3413673000, 0.3539811000, 0.3893657000, 0.4764776000, 0.7273074000",  \
                        "0.3809524000, 0.3934259000, 0.4284628000, 0.5153262000, 0.7661831000",  \
                        "0.4796714000, 0.4921128000, 0.5270524000, 0.6137211000, 0.8645603000",  \
                        "0.6612393000, 0.6737539000, 0.7088002000, 0.7954975000, 1.0462670000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360460300, 0.0484938800, 0.0984706600, 0.3024284000, 1.1266240000",  \
                        "0.0360460700, 0.0484937700, 0.0984706100, 0.3024301000, 1.1266260000",  \
                        "0.0360472700, 0.0484950100, 0.0984716300, 0.3024305000, 1.1266290000",  \
                        "0.0360978500, 0.0485304200, 0.0984686200, 0.3024300000, 1.1266270000",  \
                        "0.0360629400, 0.0485134700, 0.0985177800, 0.3026212000, 1.1269680000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428990900, 0.0497367000, 0.0715546700, 0.1446997000, 0.4342361000",  \
                        "0.0428964600, 0.0497339400, 0.0715525300, 0.1447092000, 0.4342341000",  \
                        "0.0428927100, 0.0497304100, 0.0715599700, 0.1447292000, 0.4342572000",  \
                        "0.0429386200, 0.0497689000, 0.0716102200, 0.1447669000, 0.4342599000",  \
                        "0.0431845300, 0.0500456500, 0.0719152700, 0.1449205000, 0.4339047000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0168671520, 0.0194869980, 0.0296594280, 0.0692995680, 0.2253219480",  \
                        "0.0166181400, 0.0192359340, 0.0294115320, 0.0690388920, 0.2250655920",  \
                        "0.0158322960, 0.0184494240, 0.0286228080, 0.0682179480, 0.2242343880",  \
                        "0.0152257500, 0.0178396920, 0.0279965700, 0.0675179100, 0.2234852100",  \
                        "0.0167804460, 0.0193660740, 0.0294563700, 0.0688895100, 0.2248883100");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0526993380, 0.0504576180, 0.0414257580, 0.0037807380, -0.1511593020",  \
                        "0.0529989660, 0.0507552660, 0.0416870460, 0.0039599460, -0.1510006140",  \
                        "0.0576223020, 0.0553739220, 0.0462851820, 0.0085174020, -0.1464751980",  \
                        "0.0783439740, 0.0760856940, 0.0669290940, 0.0290574540, -0.1258262460",  \
                        "0.1327994280, 0.1304610480, 0.1210879080, 0.0830636280, -0.0715833720");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0159479460, 0.0185640660, 0.0287367660, 0.0683450460, 0.2243433060",  \
                        "0.0158873040, 0.0185036040, 0.0286781040, 0.0682853040, 0.2242792440",  \
                        "0.0157699080, 0.0183858480, 0.0285551280, 0.0681596280, 0.2241461880",  \
                        "0.0155711700, 0.0181919700, 0.0283693500, 0.0679493700, 0.2239276500",  \
                        "0.0154970820, 0.0181159020, 0.0282913020, 0.0678785220, 0.2238526620");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0524038860, 0.0502033860, 0.0412078860, 0.0034969860, -0.1514705940",  \
                        "0.0522386640, 0.0500230440, 0.0410165640, 0.0033029640, -0.1516763160",  \
                        "0.0528695280, 0.0506170080, 0.0415203480, 0.0037376280, -0.1512124920",  \
                        "0.0582498900, 0.0559908900, 0.0468598500, 0.0090036900, -0.1459388700",  \
                        "0.0723673620, 0.0701053020, 0.0609443820, 0.0230416020, -0.1318645980");
                }
            }
        }
    }
}
