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
            capacitance : 0.0128836641;
            rise_capacitance : 0.0131432222;
            fall_capacitance : 0.0126241061;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0057723660, -0.0057626100, -0.0057738060, -0.0057770280, -0.0057779280");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0062653500, 0.0062805960, 0.0062692380, 0.0062664480, 0.0062656920");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0891204000, 0.0839575000, 0.1091680000, 0.3348840000, 0.9518590000",  \
                        "0.0956932000, 0.0909142000, 0.1159990000, 0.3423680000, 0.9608410000",  \
                        "0.1516100000, 0.1486300000, 0.1669080000, 0.3786890000, 0.9684200000",  \
                        "0.3789660000, 0.3761690000, 0.3821310000, 0.5320250000, 1.0738100000",  \
                        "0.9843060000, 0.9807020000, 0.9931230000, 1.1752900000, 1.8564400000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1540020000, 0.1662360000, 0.1837530000, 0.3231090000, 0.8128050000",  \
                        "0.1615630000, 0.1735300000, 0.1908600000, 0.3340240000, 0.8297080000",  \
                        "0.2064150000, 0.2173510000, 0.2353980000, 0.3914120000, 0.9251110000",  \
                        "0.3995670000, 0.4090840000, 0.4275850000, 0.5521730000, 1.1270400000",  \
                        "0.8639490000, 0.8806680000, 0.9204540000, 1.0388400000, 1.5634500000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0684858000, -0.0675815000, -0.0683193000, -0.0502887000, 0.0130816000",  \
                        "-0.0748398000, -0.0743600000, -0.0773047000, -0.0566694000, 0.0107068000",  \
                        "-0.1345390000, -0.1350950000, -0.1371700000, -0.1087400000, -0.0208894000",  \
                        "-0.3656360000, -0.3641620000, -0.3641360000, -0.3281440000, -0.2033560000",  \
                        "-0.9734230000, -0.9706880000, -0.9847530000, -1.0088800000, -0.8663830000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0969525000, -0.1061580000, -0.1380800000, -0.2436670000, -0.4204860000",  \
                        "-0.1042330000, -0.1143650000, -0.1467670000, -0.2529140000, -0.4285420000",  \
                        "-0.1530570000, -0.1621290000, -0.1963720000, -0.3132660000, -0.4927590000",  \
                        "-0.3513510000, -0.3629580000, -0.3930320000, -0.5198140000, -0.7410580000",  \
                        "-0.8067440000, -0.8237250000, -0.8706650000, -1.0043500000, -1.4429000000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0050370902;
            rise_capacitance : 0.0053027409;
            fall_capacitance : 0.0047714394;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0034359120, 0.0031417740, 0.0025927200, 0.0022045500, 0.0024991200");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0162295200, 0.0155281680, 0.0151150500, 0.0150376320, 0.0154639080");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0985591000, 0.1183460000, 0.2519740000, 0.8353080000, 2.5019700000");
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
                    values ("0.3301794000, 0.3426852000, 0.3779669000, 0.4651884000, 0.7161337000",  \
                        "0.3378457000, 0.3503432000, 0.3854322000, 0.4723810000, 0.7232391000",  \
                        "0.3846422000, 0.3971270000, 0.4321723000, 0.5189649000, 0.7696731000",  \
                        "0.5730617000, 0.5854978000, 0.6203678000, 0.7069932000, 0.9578820000",  \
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
                    values ("0.0428948700, 0.0497312800, 0.0715435400, 0.1446715000, 0.4342324000",  \
                        "0.0428922400, 0.0497293700, 0.0715458500, 0.1446909000, 0.4342301000",  \
                        "0.0428878300, 0.0497253900, 0.0715559000, 0.1447170000, 0.4342415000",  \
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
                    values ("0.2716712000, 0.2839803000, 0.3266234000, 0.4822578000, 1.0897520000",  \
                        "0.2831206000, 0.2954232000, 0.3380657000, 0.4936266000, 1.1010500000",  \
                        "0.3302017000, 0.3425130000, 0.3851792000, 0.5407302000, 1.1480830000",  \
                        "0.4245178000, 0.4368416000, 0.4795401000, 0.6350643000, 1.2424280000",  \
                        "0.4625613000, 0.4748841000, 0.5175330000, 0.6732524000, 1.2810290000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3306265000, 0.3433020000, 0.3787497000, 0.4658560000, 0.7166982000",  \
                        "0.3413673000, 0.3539811000, 0.3893657000, 0.4764776000, 0.7273061000",  \
                        "0.3809524000, 0.3934259000, 0.4284628000, 0.5153262000, 0.7661825000",  \
                        "0.4796714000, 0.4921128000, 0.5270524000, 0.6137211000, 0.8645602000",  \
                        "0.6612393000, 0.6737539000, 0.7088002000, 0.7954975000, 1.0462670000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360460600, 0.0484939100, 0.0984706400, 0.3024284000, 1.1266240000",  \
                        "0.0360460700, 0.0484937700, 0.0984706100, 0.3024301000, 1.1266260000",  \
                        "0.0360472900, 0.0484950400, 0.0984716400, 0.3024305000, 1.1266290000",  \
                        "0.0360978500, 0.0485304200, 0.0984686200, 0.3024300000, 1.1266270000",  \
                        "0.0360629400, 0.0485134700, 0.0985177800, 0.3026212000, 1.1269680000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428990900, 0.0497367000, 0.0715546700, 0.1446997000, 0.4342363000",  \
                        "0.0428964600, 0.0497339400, 0.0715525300, 0.1447092000, 0.4342342000",  \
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
                    values ("0.0168671700, 0.0194870160, 0.0296594460, 0.0692995860, 0.2253165660",  \
                        "0.0166181580, 0.0192359520, 0.0294115500, 0.0690389100, 0.2250620100",  \
                        "0.0158323140, 0.0184494420, 0.0286228260, 0.0682179660, 0.2242308060",  \
                        "0.0152257680, 0.0178397100, 0.0279965880, 0.0675179280, 0.2234816280",  \
                        "0.0167804640, 0.0193660920, 0.0294563880, 0.0688895280, 0.2248865280");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0526954500, 0.0504603900, 0.0414252900, 0.0037806300, -0.1511579700",  \
                        "0.0529959240, 0.0507538440, 0.0416870640, 0.0039599640, -0.1509989760",  \
                        "0.0576206820, 0.0553730220, 0.0462848220, 0.0085163220, -0.1464773580",  \
                        "0.0783434520, 0.0760855320, 0.0669289320, 0.0290574720, -0.1258235280",  \
                        "0.1327994280, 0.1304610480, 0.1210879080, 0.0830639880, -0.0715815720");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0159477480, 0.0185636880, 0.0287363880, 0.0683446680, 0.2243396880",  \
                        "0.0158872860, 0.0185035860, 0.0286780860, 0.0682852860, 0.2242756260",  \
                        "0.0157730400, 0.0183889800, 0.0285580800, 0.0681622200, 0.2241478800",  \
                        "0.0155807100, 0.0182013300, 0.0283787100, 0.0679587300, 0.2239330500",  \
                        "0.0155086200, 0.0181274400, 0.0283028400, 0.0678898800, 0.2238670800");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0524000880, 0.0502015680, 0.0412076880, 0.0034969680, -0.1514700720",  \
                        "0.0522355860, 0.0500215860, 0.0410163660, 0.0033029460, -0.1516754340",  \
                        "0.0528678000, 0.0506161800, 0.0415204200, 0.0037382400, -0.1512122400",  \
                        "0.0582497100, 0.0559907100, 0.0468598500, 0.0090038700, -0.1459368900",  \
                        "0.0723673800, 0.0701053200, 0.0609444000, 0.0230416200, -0.1318645800");
                }
            }
        }
    }
}
