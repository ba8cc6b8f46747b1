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
            capacitance : 0.0105129062;
            rise_capacitance : 0.0104431932;
            fall_capacitance : 0.0105826193;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0037254400, -0.0037253440, -0.0037251360, -0.0037249600, -0.0037248800");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0052817120, 0.0052815200, 0.0052812640, 0.0052810880, 0.0052811360");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1358280000, 0.1253320000, 0.1217690000, 0.2672260000, 0.7836950000",  \
                        "0.1401860000, 0.1293800000, 0.1265960000, 0.2800930000, 0.8084590000",  \
                        "0.1894060000, 0.1793320000, 0.1791440000, 0.3154590000, 0.8288890000",  \
                        "0.4135900000, 0.4079740000, 0.3977470000, 0.4383100000, 0.7872520000",  \
                        "1.0868800000, 1.0776700000, 1.0513300000, 1.0375200000, 1.0467500000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.2430880000, 0.2594150000, 0.2852400000, 0.4030760000, 0.9209730000",  \
                        "0.2499170000, 0.2660470000, 0.2922630000, 0.4113730000, 0.9301140000",  \
                        "0.2911880000, 0.3070590000, 0.3338070000, 0.4569690000, 0.9956970000",  \
                        "0.4739530000, 0.4891280000, 0.5156130000, 0.6301580000, 1.1972600000",  \
                        "1.0355100000, 1.0517700000, 1.0894900000, 1.1884700000, 1.6712500000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0999669000, -0.0933236000, -0.0948967000, -0.0944051000, -0.0725822000",  \
                        "-0.1040720000, -0.0985239000, -0.1017790000, -0.1004640000, -0.0733129000",  \
                        "-0.1568090000, -0.1531790000, -0.1554610000, -0.1465550000, -0.0979458000",  \
                        "-0.3906980000, -0.3863520000, -0.3766400000, -0.3515560000, -0.2583740000",  \
                        "-1.0659300000, -1.0575400000, -1.0342100000, -1.0057300000, -0.8739630000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.1525020000, -0.1646130000, -0.1963580000, -0.3275350000, -0.6061610000",  \
                        "-0.1598340000, -0.1721470000, -0.2045120000, -0.3366950000, -0.6132390000",  \
                        "-0.2047210000, -0.2169060000, -0.2507330000, -0.3889730000, -0.6690070000",  \
                        "-0.4067810000, -0.4182800000, -0.4501260000, -0.5839720000, -0.9051100000",  \
                        "-0.9466200000, -0.9628820000, -1.0088900000, -1.1339500000, -1.5708500000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0049094903;
            rise_capacitance : 0.0051766915;
            fall_capacitance : 0.0046422892;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0029366080, 0.0027757760, 0.0024109120, 0.0020131520, 0.0019439040");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0132186880, 0.0127024960, 0.0122890240, 0.0121092160, 0.0121856320");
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
            max_capacitance : 0.1147070000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3873122000, 0.4055666000, 0.4691836000, 0.7023533000, 1.6136020000",  \
                        "0.3914482000, 0.4096954000, 0.4732869000, 0.7063969000, 1.6176800000",  \
                        "0.4422186000, 0.4604628000, 0.5240259000, 0.7569053000, 1.6681640000",  \
                        "0.6685457000, 0.6867865000, 0.7503221000, 0.9829631000, 1.8940080000",  \
                        "1.3480890000, 1.3663060000, 1.4296890000, 1.6619320000, 2.5729950000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5209108000, 0.5391349000, 0.5909932000, 0.7196884000, 1.0882170000",  \
                        "0.5282848000, 0.5464593000, 0.5981273000, 0.7265905000, 1.0950950000",  \
                        "0.5721825000, 0.5903492000, 0.6418729000, 0.7699271000, 1.1383820000",  \
                        "0.7625055000, 0.7806475000, 0.8320751000, 0.9600326000, 1.3287640000",  \
                        "1.3324320000, 1.3504970000, 1.4016600000, 1.5295970000, 1.8989960000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563658000, 0.0745961900, 0.1480200000, 0.4495535000, 1.6687290000",  \
                        "0.0563628300, 0.0745979200, 0.1480175000, 0.4495484000, 1.6687860000",  \
                        "0.0563717900, 0.0746042700, 0.1480175000, 0.4495700000, 1.6687530000",  \
                        "0.0563905000, 0.0746239300, 0.1480332000, 0.4495542000, 1.6688220000",  \
                        "0.0566907200, 0.0749062500, 0.1482354000, 0.4496084000, 1.6688260000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655116500, 0.0755276500, 0.1080241000, 0.2164872000, 0.6463993000",  \
                        "0.0655147200, 0.0755257100, 0.1080241000, 0.2164933000, 0.6463891000",  \
                        "0.0655091200, 0.0755156100, 0.1080391000, 0.2165336000, 0.6463921000",  \
                        "0.0654942800, 0.0755108100, 0.1080663000, 0.2165817000, 0.6463720000",  \
                        "0.0664852900, 0.0764126800, 0.1088725000, 0.2170133000, 0.6463902000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.4161610000, 0.4344073000, 0.4979800000, 0.7308901000, 1.6419900000",  \
                        "0.4285032000, 0.4467480000, 0.5103164000, 0.7432108000, 1.6543290000",  \
                        "0.4776393000, 0.4958863000, 0.5594613000, 0.7923401000, 1.7033760000",  \
                        "0.6150884000, 0.6333343000, 0.6969053000, 0.9297562000, 1.8407320000",  \
                        "0.7543925000, 0.7726494000, 0.8362638000, 1.0692970000, 1.9804360000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5244512000, 0.5428686000, 0.5949227000, 0.7234609000, 1.0921250000",  \
                        "0.5366632000, 0.5550476000, 0.6071136000, 0.7357020000, 1.1044380000",  \
                        "0.5785016000, 0.5966943000, 0.6483619000, 0.7766899000, 1.1455270000",  \
                        "0.7095607000, 0.7276915000, 0.7791065000, 0.9071021000, 1.2760120000",  \
                        "0.9864461000, 1.0045990000, 1.0560180000, 1.1838910000, 1.5527630000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563689000, 0.0745962200, 0.1480146000, 0.4495522000, 1.6687110000",  \
                        "0.0563654500, 0.0746011700, 0.1480212000, 0.4495702000, 1.6688210000",  \
                        "0.0563659800, 0.0746019500, 0.1480233000, 0.4495658000, 1.6687990000",  \
                        "0.0563674800, 0.0746038700, 0.1480236000, 0.4495609000, 1.6688100000",  \
                        "0.0564113400, 0.0746584800, 0.1481393000, 0.4499313000, 1.6687980000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655168300, 0.0755320700, 0.1080301000, 0.2165053000, 0.6463716000",  \
                        "0.0655139300, 0.0755312300, 0.1080341000, 0.2165107000, 0.6463614000",  \
                        "0.0655143800, 0.0755287500, 0.1080411000, 0.2165326000, 0.6463655000",  \
                        "0.0655054800, 0.0755241900, 0.1080684000, 0.2165716000, 0.6463471000",  \
                        "0.0657312400, 0.0757553800, 0.1082821000, 0.2165541000, 0.6462840000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0120309600, 0.0140969280, 0.0221281600, 0.0534027200, 0.1763318400",  \
                        "0.0119323520, 0.0139981120, 0.0220285440, 0.0532999040, 0.1762389440",  \
                        "0.0114669920, 0.0135322880, 0.0215601760, 0.0528110560, 0.1757683360",  \
                        "0.0108093440, 0.0128738400, 0.0208972800, 0.0521169600, 0.1750705600",  \
                        "0.0107150400, 0.0127682560, 0.0207567200, 0.0519184800, 0.1749248800");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0427274080, 0.0410256480, 0.0339683680, 0.0042197280, -0.1181111520",  \
                        "0.0428228000, 0.0411061600, 0.0340112800, 0.0042252000, -0.1181071200",  \
                        "0.0447571360, 0.0430230560, 0.0358820960, 0.0060224160, -0.1163019040",  \
                        "0.0558537920, 0.0540963520, 0.0469123520, 0.0170110720, -0.1052422080",  \
                        "0.0874735840, 0.0856694240, 0.0783553440, 0.0483577440, -0.0737460960");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0124821120, 0.0145477120, 0.0225763520, 0.0538209920, 0.1767225920",  \
                        "0.0124535200, 0.0145189440, 0.0225472640, 0.0537919040, 0.1766962240",  \
                        "0.0124067200, 0.0144721280, 0.0225004480, 0.0537458880, 0.1766610880",  \
                        "0.0123135040, 0.0143788480, 0.0224070080, 0.0536551680, 0.1766188480",  \
                        "0.0122886240, 0.0143536960, 0.0223807360, 0.0536287360, 0.1767440960");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429061120, 0.0412289920, 0.0341889920, 0.0043776320, -0.1180210880",  \
                        "0.0428565440, 0.0411707840, 0.0341234240, 0.0043168640, -0.1180776960",  \
                        "0.0427135680, 0.0409841280, 0.0338588480, 0.0040065280, -0.1183907520",  \
                        "0.0455033280, 0.0437382080, 0.0365383680, 0.0066226880, -0.1157960320",  \
                        "0.0539130560, 0.0521336960, 0.0448956160, 0.0149324160, -0.1074819840");
                }
            }
        }
    }
}
