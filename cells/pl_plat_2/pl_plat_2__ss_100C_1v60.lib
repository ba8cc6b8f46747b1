library ("pl_plat_2__ss_100C_1v60") {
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
        cell_leakage_power : 2.3538172e-02;
        leakage_power () {
            value : 1.2526421e-02;
            when : "!D&P&!Q";
        }
        leakage_power () {
            value : 2.7986466e-02;
            when : "D&P&Q";
        }
        leakage_power () {
            value : 1.9226051e-02;
            when : "!D&!P&!Q";
        }
        leakage_power () {
            value : 2.5987388e-02;
            when : "!D&!P&Q";
        }
        leakage_power () {
            value : 2.5465269e-02;
            when : "D&!P&!Q";
        }
        leakage_power () {
            value : 3.0037438e-02;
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
            capacitance : 0.0105128750;
            rise_capacitance : 0.0104431932;
            fall_capacitance : 0.0105825568;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0037254560, -0.0037253600, -0.0037251520, -0.0037250240, -0.0037249120");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0052816320, 0.0052815040, 0.0052812640, 0.0052811040, 0.0052811520");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1358320000, 0.1253350000, 0.1217720000, 0.2672310000, 0.7836970000",  \
                        "0.1401890000, 0.1293820000, 0.1265990000, 0.2800930000, 0.8084660000",  \
                        "0.1894080000, 0.1793340000, 0.1791460000, 0.3154590000, 0.8288890000",  \
                        "0.4135960000, 0.4079790000, 0.3977530000, 0.4376590000, 0.7872560000",  \
                        "1.0868800000, 1.0776700000, 1.0513400000, 1.0375200000, 1.0467600000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.2430900000, 0.2594170000, 0.2852430000, 0.4030820000, 0.9209730000",  \
                        "0.2499200000, 0.2660500000, 0.2922670000, 0.4113790000, 0.9301200000",  \
                        "0.2911910000, 0.3070620000, 0.3338120000, 0.4569690000, 0.9957030000",  \
                        "0.4739580000, 0.4891340000, 0.5156180000, 0.6301580000, 1.1967300000",  \
                        "1.0355100000, 1.0517700000, 1.0894900000, 1.1884700000, 1.6712500000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0999694000, -0.0933261000, -0.0948996000, -0.0944089000, -0.0725822000",  \
                        "-0.1040740000, -0.0985269000, -0.1017810000, -0.1004640000, -0.0733184000",  \
                        "-0.1568100000, -0.1531800000, -0.1554630000, -0.1465550000, -0.0979458000",  \
                        "-0.3907030000, -0.3863570000, -0.3766430000, -0.3515600000, -0.2583800000",  \
                        "-1.0659400000, -1.0575400000, -1.0342200000, -1.0057300000, -0.8739690000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.1525030000, -0.1646150000, -0.1963590000, -0.3275400000, -0.6061610000",  \
                        "-0.1598370000, -0.1721490000, -0.2045140000, -0.3367000000, -0.6132450000",  \
                        "-0.2047230000, -0.2169080000, -0.2507370000, -0.3889730000, -0.6690140000",  \
                        "-0.4067860000, -0.4182840000, -0.4501320000, -0.5839720000, -0.9051130000",  \
                        "-0.9466200000, -0.9628820000, -1.0088900000, -1.1339500000, -1.5708500000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0049094844;
            rise_capacitance : 0.0051766858;
            fall_capacitance : 0.0046422830;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0029365760, 0.0027757600, 0.0024108480, 0.0020130560, 0.0019438720");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0132187520, 0.0127024480, 0.0122890080, 0.0121091840, 0.0121855840");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1580110000, 0.1836450000, 0.2578220000, 0.8353080000, 2.5019700000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1147140000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3873212000, 0.4055749000, 0.4691921000, 0.7023548000, 1.6136100000",  \
                        "0.3914556000, 0.4097023000, 0.4732936000, 0.7063965000, 1.6176730000",  \
                        "0.4422239000, 0.4604675000, 0.5240297000, 0.7569039000, 1.6681510000",  \
                        "0.6685537000, 0.6867950000, 0.7503302000, 0.9829669000, 1.8939820000",  \
                        "1.3481000000, 1.3663180000, 1.4297040000, 1.6619480000, 2.5729810000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5209182000, 0.5391356000, 0.5909976000, 0.7196869000, 1.0882140000",  \
                        "0.5282900000, 0.5464595000, 0.5981326000, 0.7265898000, 1.0950880000",  \
                        "0.5721833000, 0.5903556000, 0.6418785000, 0.7699249000, 1.1383790000",  \
                        "0.7625080000, 0.7806496000, 0.8320823000, 0.9600321000, 1.3287630000",  \
                        "1.3324370000, 1.3505040000, 1.4016600000, 1.5295970000, 1.8989930000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563577500, 0.0745888900, 0.1480088000, 0.4495391000, 1.6687060000",  \
                        "0.0563583200, 0.0745902700, 0.1480093000, 0.4495382000, 1.6687240000",  \
                        "0.0563655100, 0.0745964800, 0.1480153000, 0.4495398000, 1.6687240000",  \
                        "0.0563863800, 0.0746158300, 0.1480310000, 0.4495497000, 1.6687250000",  \
                        "0.0566850200, 0.0748969300, 0.1482231000, 0.4495797000, 1.6687250000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655034800, 0.0755146200, 0.1080144000, 0.2164697000, 0.6463660000",  \
                        "0.0655032000, 0.0755133900, 0.1080153000, 0.2164769000, 0.6463633000",  \
                        "0.0654999800, 0.0755087500, 0.1080235000, 0.2165062000, 0.6463538000",  \
                        "0.0654838500, 0.0754986800, 0.1080486000, 0.2165635000, 0.6463303000",  \
                        "0.0664723100, 0.0763989300, 0.1088596000, 0.2169947000, 0.6463503000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.4161664000, 0.4344122000, 0.4979842000, 0.7308895000, 1.6419970000",  \
                        "0.4285090000, 0.4467533000, 0.5103216000, 0.7432103000, 1.6542980000",  \
                        "0.4776447000, 0.4958913000, 0.5594662000, 0.7923392000, 1.7033560000",  \
                        "0.6150933000, 0.6333387000, 0.6969097000, 0.9297541000, 1.8407040000",  \
                        "0.7543956000, 0.7726524000, 0.8362663000, 1.0693000000, 1.9804350000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5244562000, 0.5428676000, 0.5949269000, 0.7234587000, 1.0921190000",  \
                        "0.5366650000, 0.5550538000, 0.6071205000, 0.7357004000, 1.1044310000",  \
                        "0.5785043000, 0.5966980000, 0.6483635000, 0.7766848000, 1.1455230000",  \
                        "0.7095603000, 0.7276893000, 0.7791109000, 0.9070988000, 1.2760050000",  \
                        "0.9864506000, 1.0046050000, 1.0560170000, 1.1838910000, 1.5527570000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563608700, 0.0745923800, 0.1480123000, 0.4495405000, 1.6687200000",  \
                        "0.0563616100, 0.0745931200, 0.1480127000, 0.4495440000, 1.6687190000",  \
                        "0.0563622800, 0.0745938000, 0.1480130000, 0.4495431000, 1.6687230000",  \
                        "0.0563639900, 0.0745953700, 0.1480150000, 0.4495434000, 1.6687110000",  \
                        "0.0564041500, 0.0746495500, 0.1481341000, 0.4499126000, 1.6687750000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655069400, 0.0755180300, 0.1080224000, 0.2164898000, 0.6463385000",  \
                        "0.0655066500, 0.0755174700, 0.1080198000, 0.2164934000, 0.6463355000",  \
                        "0.0655026900, 0.0755122800, 0.1080240000, 0.2165142000, 0.6463260000",  \
                        "0.0654968100, 0.0755110100, 0.1080497000, 0.2165537000, 0.6463173000",  \
                        "0.0657292700, 0.0757390000, 0.1082637000, 0.2165360000, 0.6462607000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0120309280, 0.0140968800, 0.0221281760, 0.0534032160, 0.1763302560",  \
                        "0.0119323360, 0.0139981280, 0.0220285600, 0.0532999200, 0.1762389600",  \
                        "0.0114669440, 0.0135322720, 0.0215603520, 0.0528110720, 0.1757683520",  \
                        "0.0108094240, 0.0128739200, 0.0208973440, 0.0521171840, 0.1750690240",  \
                        "0.0107150880, 0.0127682720, 0.0207567520, 0.0519185120, 0.1749249120");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0427274880, 0.0410255680, 0.0339681280, 0.0042196480, -0.1181113920",  \
                        "0.0428226560, 0.0411060160, 0.0340109760, 0.0042248960, -0.1181088640",  \
                        "0.0447569760, 0.0430228960, 0.0358817760, 0.0060222560, -0.1163019040",  \
                        "0.0558536160, 0.0540964960, 0.0469123360, 0.0170108960, -0.1052391840",  \
                        "0.0874740480, 0.0856697280, 0.0783551680, 0.0483586880, -0.0737467520");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0124821440, 0.0145477440, 0.0225765440, 0.0538215040, 0.1767210240",  \
                        "0.0124535040, 0.0145189600, 0.0225472800, 0.0537919200, 0.1766962400",  \
                        "0.0124067200, 0.0144720320, 0.0225005120, 0.0537461120, 0.1766595520",  \
                        "0.0123136000, 0.0143789440, 0.0224071040, 0.0536554240, 0.1766189440",  \
                        "0.0122886880, 0.0143537280, 0.0223807680, 0.0536289280, 0.1767441280");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429059840, 0.0412287040, 0.0341885440, 0.0043770240, -0.1180215360",  \
                        "0.0428564000, 0.0411704800, 0.0341229600, 0.0043164000, -0.1180781600",  \
                        "0.0427131520, 0.0409837120, 0.0338581120, 0.0040059520, -0.1183913280",  \
                        "0.0455031040, 0.0437378240, 0.0365379840, 0.0066218240, -0.1157960960",  \
                        "0.0539132480, 0.0521337280, 0.0448953280, 0.0149318080, -0.1074829120");
                }
            }
        }
    }
}
