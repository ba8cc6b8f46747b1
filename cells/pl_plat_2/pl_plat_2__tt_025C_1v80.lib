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
            capacitance : 0.0128812374;
            rise_capacitance : 0.0131451212;
            fall_capacitance : 0.0126173535;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0057779460, -0.0057779460, -0.0057779280, -0.0057779100, -0.0057778560");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0062652420, 0.0062652240, 0.0062652240, 0.0062652240, 0.0062652780");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0891029000, 0.0839398000, 0.1091480000, 0.3355300000, 0.9525660000",  \
                        "0.0956735000, 0.0908942000, 0.1159770000, 0.3423370000, 0.9615610000",  \
                        "0.1515940000, 0.1486150000, 0.1668900000, 0.3786650000, 0.9683950000",  \
                        "0.3789510000, 0.3761530000, 0.3821150000, 0.5326280000, 1.0743000000",  \
                        "0.9852620000, 0.9806680000, 0.9930850000, 1.1752600000, 1.8572000000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1546110000, 0.1662100000, 0.1837250000, 0.3230760000, 0.8135290000",  \
                        "0.1615260000, 0.1734910000, 0.1908170000, 0.3347170000, 0.8304260000",  \
                        "0.2063900000, 0.2173240000, 0.2353720000, 0.3922370000, 0.9250720000",  \
                        "0.3995400000, 0.4090570000, 0.4275540000, 0.5521400000, 1.1274900000",  \
                        "0.8639310000, 0.8806550000, 0.9204260000, 1.0388200000, 1.5634100000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0684697000, -0.0675649000, -0.0683012000, -0.0502690000, 0.0131038000",  \
                        "-0.0748221000, -0.0743417000, -0.0772851000, -0.0566479000, 0.0107290000",  \
                        "-0.1345240000, -0.1350800000, -0.1371530000, -0.1087230000, -0.0208712000",  \
                        "-0.3656210000, -0.3641470000, -0.3641200000, -0.3281340000, -0.2033410000",  \
                        "-0.9733910000, -0.9706530000, -0.9847180000, -1.0094400000, -0.8663500000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0969325000, -0.1061370000, -0.1380560000, -0.2436360000, -0.4204520000",  \
                        "-0.1048930000, -0.1143320000, -0.1467290000, -0.2528680000, -0.4284910000",  \
                        "-0.1530350000, -0.1621050000, -0.1963460000, -0.3132340000, -0.4927250000",  \
                        "-0.3513260000, -0.3629320000, -0.3930010000, -0.5197780000, -0.7410230000",  \
                        "-0.8067260000, -0.8237110000, -0.8706400000, -1.0043400000, -1.4428600000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0050371412;
            rise_capacitance : 0.0053026051;
            fall_capacitance : 0.0047716773;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0034320780, 0.0031407300, 0.0025927380, 0.0021961620, 0.0024948720");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0162312660, 0.0155281860, 0.0151181100, 0.0150392880, 0.0154657980");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0985593000, 0.1183460000, 0.2519750000, 0.8353080000, 2.5019700000");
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
                    values ("0.2519778000, 0.2642967000, 0.3069917000, 0.4628091000, 1.0704150000",  \
                        "0.2583532000, 0.2706660000, 0.3133352000, 0.4690855000, 1.0767140000",  \
                        "0.3153263000, 0.3276367000, 0.3702849000, 0.5258483000, 1.1334280000",  \
                        "0.5416922000, 0.5539998000, 0.5966044000, 0.7518970000, 1.3592740000",  \
                        "1.1586920000, 1.1711460000, 1.2140100000, 1.3697060000, 1.9772130000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3301108000, 0.3426305000, 0.3779129000, 0.4651860000, 0.7161441000",  \
                        "0.3377516000, 0.3502434000, 0.3853507000, 0.4723841000, 0.7232695000",  \
                        "0.3845921000, 0.3970833000, 0.4321219000, 0.5189151000, 0.7697068000",  \
                        "0.5730279000, 0.5854663000, 0.6203142000, 0.7069754000, 0.9578970000",  \
                        "1.0863360000, 1.1009910000, 1.1406400000, 1.2333510000, 1.4876140000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360498700, 0.0484984900, 0.0984732800, 0.3024319000, 1.1266450000",  \
                        "0.0360500800, 0.0484986800, 0.0984738900, 0.3024324000, 1.1266450000",  \
                        "0.0360551500, 0.0485035000, 0.0984782700, 0.3024352000, 1.1266420000",  \
                        "0.0360994700, 0.0485461100, 0.0985146300, 0.3024440000, 1.1266420000",  \
                        "0.0373350100, 0.0496909900, 0.0996240400, 0.3030679000, 1.1266390000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428862900, 0.0497269200, 0.0715460800, 0.1446833000, 0.4342451000",  \
                        "0.0428844300, 0.0497246500, 0.0715489000, 0.1446921000, 0.4342475000",  \
                        "0.0428802000, 0.0497214400, 0.0715584400, 0.1447196000, 0.4342491000",  \
                        "0.0427911300, 0.0496574700, 0.0716077400, 0.1448037000, 0.4342531000",  \
                        "0.0543103000, 0.0614221200, 0.0827090200, 0.1527370000, 0.4361066000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2716006000, 0.2839124000, 0.3265717000, 0.4822137000, 1.0897160000",  \
                        "0.2830451000, 0.2953565000, 0.3380141000, 0.4936415000, 1.1011260000",  \
                        "0.3301456000, 0.3424584000, 0.3851204000, 0.5407363000, 1.1481730000",  \
                        "0.4245290000, 0.4368447000, 0.4794895000, 0.6350462000, 1.2424630000",  \
                        "0.4625711000, 0.4748870000, 0.5175581000, 0.6732217000, 1.2810480000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3306038000, 0.3432853000, 0.3787278000, 0.4658626000, 0.7167174000",  \
                        "0.3413436000, 0.3539636000, 0.3893416000, 0.4764837000, 0.7273618000",  \
                        "0.3808924000, 0.3933744000, 0.4284294000, 0.5153280000, 0.7661940000",  \
                        "0.4795935000, 0.4920580000, 0.5270014000, 0.6137198000, 0.8645602000",  \
                        "0.6611240000, 0.6736372000, 0.7086685000, 0.7954880000, 1.0462740000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360478700, 0.0484956700, 0.0984731600, 0.3024328000, 1.1266450000",  \
                        "0.0360485300, 0.0484964700, 0.0984737900, 0.3024327000, 1.1266400000",  \
                        "0.0360497500, 0.0484969600, 0.0984743000, 0.3024334000, 1.1266420000",  \
                        "0.0360987100, 0.0485335400, 0.0984712700, 0.3024317000, 1.1266460000",  \
                        "0.0360704100, 0.0485234800, 0.0985341200, 0.3026265000, 1.1269860000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428911000, 0.0497320800, 0.0715567600, 0.1447103000, 0.4342500000",  \
                        "0.0428889700, 0.0497297800, 0.0715559000, 0.1447127000, 0.4342509000",  \
                        "0.0428851300, 0.0497260500, 0.0715628400, 0.1447300000, 0.4342529000",  \
                        "0.0429314300, 0.0497651000, 0.0716135700, 0.1447693000, 0.4342539000",  \
                        "0.0431881600, 0.0500429400, 0.0719174500, 0.1449512000, 0.4339165000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0168591420, 0.0194767560, 0.0296554860, 0.0693022860, 0.2253203460",  \
                        "0.0166233960, 0.0192406500, 0.0294175260, 0.0690529860, 0.2250773460",  \
                        "0.0158334120, 0.0184497480, 0.0286219080, 0.0682168680, 0.2242385280",  \
                        "0.0152251920, 0.0178385760, 0.0279951300, 0.0675153900, 0.2234843100",  \
                        "0.0167806080, 0.0193651380, 0.0294537960, 0.0688856760, 0.2248882560");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0526631580, 0.0504279180, 0.0414108180, 0.0037836180, -0.1511542620",  \
                        "0.0529824960, 0.0507382560, 0.0416732760, 0.0039780360, -0.1509747840",  \
                        "0.0576122760, 0.0553662360, 0.0462765960, 0.0084980160, -0.1464650640",  \
                        "0.0783380160, 0.0760802760, 0.0669197160, 0.0290487960, -0.1258343640",  \
                        "0.1327944420, 0.1304558820, 0.1210847220, 0.0830561220, -0.0715888980");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0159443820, 0.0185612220, 0.0287364420, 0.0683467020, 0.2243417220",  \
                        "0.0158867100, 0.0185035500, 0.0286780500, 0.0682861500, 0.2242784700",  \
                        "0.0157640220, 0.0183808620, 0.0285551820, 0.0681602220, 0.2241424620",  \
                        "0.0155838780, 0.0182001780, 0.0283721580, 0.0679627980, 0.2239414380",  \
                        "0.0155107080, 0.0181268280, 0.0282980880, 0.0678853080, 0.2238659280");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0524012220, 0.0502027020, 0.0412122420, 0.0035031420, -0.1514628180",  \
                        "0.0522350100, 0.0500215500, 0.0410163300, 0.0033068700, -0.1516535100",  \
                        "0.0528508620, 0.0506028420, 0.0415162620, 0.0037376820, -0.1512183780",  \
                        "0.0582440580, 0.0559879380, 0.0468586980, 0.0090115380, -0.1459310220",  \
                        "0.0723590280, 0.0700964280, 0.0609347880, 0.0230392080, -0.1318633920");
                }
            }
        }
    }
}
