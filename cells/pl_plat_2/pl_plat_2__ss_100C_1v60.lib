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
            capacitance : 0.0075976875;
            rise_capacitance : 0.0076787500;
            fall_capacitance : 0.0075166250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0037206240, -0.0037121280, -0.0037219520, -0.0037249440, -0.0037257120");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0052811040, 0.0052949760, 0.0052847520, 0.0052822080, 0.0052815360");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1358370000, 0.1249400000, 0.1213520000, 0.2678530000, 0.7843590000",  \
                        "0.1399740000, 0.1290510000, 0.1265300000, 0.2799980000, 0.8082000000",  \
                        "0.1893470000, 0.1795970000, 0.1786440000, 0.3149040000, 0.8283990000",  \
                        "0.4142130000, 0.4080730000, 0.3976120000, 0.4377390000, 0.7870870000",  \
                        "1.0864200000, 1.0782800000, 1.0524600000, 1.0380500000, 1.0477200000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.2432890000, 0.2594100000, 0.2858820000, 0.4034230000, 0.9217120000",  \
                        "0.2504470000, 0.2656820000, 0.2922630000, 0.4112220000, 0.9300760000",  \
                        "0.2920670000, 0.3071130000, 0.3338310000, 0.4566580000, 0.9957300000",  \
                        "0.4741890000, 0.4886360000, 0.5164320000, 0.6306240000, 1.1968600000",  \
                        "1.0355300000, 1.0528200000, 1.0891200000, 1.1884200000, 1.6718700000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.1000480000, -0.0936469000, -0.0956602000, -0.0948620000, -0.0722940000",  \
                        "-0.1046210000, -0.0985860000, -0.1020250000, -0.1001450000, -0.0733743000",  \
                        "-0.1567430000, -0.1528510000, -0.1551720000, -0.1464070000, -0.0976850000",  \
                        "-0.3904190000, -0.3858790000, -0.3758540000, -0.3515330000, -0.2575400000",  \
                        "-1.0654700000, -1.0579000000, -1.0343800000, -1.0047700000, -0.8738510000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.1524020000, -0.1646260000, -0.1964790000, -0.3282650000, -0.6059730000",  \
                        "-0.1597070000, -0.1722720000, -0.2044040000, -0.3367590000, -0.6134620000",  \
                        "-0.2048480000, -0.2172320000, -0.2504960000, -0.3887870000, -0.6690330000",  \
                        "-0.4066130000, -0.4179620000, -0.4497210000, -0.5836970000, -0.9039230000",  \
                        "-0.9449910000, -0.9615990000, -1.0081300000, -1.1334000000, -1.5693600000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0047670844;
            rise_capacitance : 0.0049665125;
            fall_capacitance : 0.0045676562;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0029385760, 0.0027759040, 0.0024098720, 0.0020174880, 0.0019465760");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0132205600, 0.0127070720, 0.0122893280, 0.0121090400, 0.0121843840");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1567340000, 0.1811160000, 0.2561230000, 0.8346990000, 2.5013600000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1147160000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3873697000, 0.4056540000, 0.4693080000, 0.7024342000, 1.6136890000",  \
                        "0.3914942000, 0.4097417000, 0.4733616000, 0.7063891000, 1.6176210000",  \
                        "0.4422567000, 0.4605127000, 0.5240872000, 0.7569195000, 1.6680880000",  \
                        "0.6685654000, 0.6868198000, 0.7503610000, 0.9829994000, 1.8939510000",  \
                        "1.3481070000, 1.3663350000, 1.4297330000, 1.6619900000, 2.5730700000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5210810000, 0.5393038000, 0.5910579000, 0.7197461000, 1.0885800000",  \
                        "0.5284514000, 0.5466385000, 0.5983435000, 0.7266110000, 1.0953640000",  \
                        "0.5722904000, 0.5904668000, 0.6419963000, 0.7700373000, 1.1385880000",  \
                        "0.7625749000, 0.7807238000, 0.8321794000, 0.9600741000, 1.3288500000",  \
                        "1.3324940000, 1.3505570000, 1.4017180000, 1.5296420000, 1.8990060000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563544400, 0.0745859900, 0.1480057000, 0.4495349000, 1.6686960000",  \
                        "0.0563556400, 0.0745872400, 0.1480070000, 0.4495365000, 1.6686970000",  \
                        "0.0563618700, 0.0745936200, 0.1480124000, 0.4495385000, 1.6687000000",  \
                        "0.0563829600, 0.0746135800, 0.1480283000, 0.4495446000, 1.6686980000",  \
                        "0.0566808100, 0.0748944200, 0.1482208000, 0.4495790000, 1.6687000000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655023700, 0.0755130400, 0.1080052000, 0.2164492000, 0.6463167000",  \
                        "0.0655015600, 0.0755120100, 0.1080070000, 0.2164691000, 0.6463150000",  \
                        "0.0654981400, 0.0755085400, 0.1080147000, 0.2164993000, 0.6463185000",  \
                        "0.0654834700, 0.0754970200, 0.1080415000, 0.2165577000, 0.6463148000",  \
                        "0.0664684200, 0.0763962900, 0.1088522000, 0.2169876000, 0.6463462000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.4161635000, 0.4344486000, 0.4980371000, 0.7309042000, 1.6420070000",  \
                        "0.4285308000, 0.4468156000, 0.5103909000, 0.7431999000, 1.6542350000",  \
                        "0.4776934000, 0.4959766000, 0.5595717000, 0.7923616000, 1.7033020000",  \
                        "0.6151008000, 0.6333602000, 0.6969479000, 0.9298504000, 1.8406940000",  \
                        "0.7543550000, 0.7726152000, 0.8362163000, 1.0693240000, 1.9804190000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5245142000, 0.5429246000, 0.5949826000, 0.7234996000, 1.0923120000",  \
                        "0.5367221000, 0.5551096000, 0.6071755000, 0.7356975000, 1.1045250000",  \
                        "0.5786262000, 0.5968364000, 0.6484747000, 0.7766826000, 1.1455900000",  \
                        "0.7096578000, 0.7278010000, 0.7792283000, 0.9071382000, 1.2760180000",  \
                        "0.9866344000, 1.0048090000, 1.0562580000, 1.1839020000, 1.5527160000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563578100, 0.0745895400, 0.1480094000, 0.4495374000, 1.6686960000",  \
                        "0.0563582900, 0.0745898000, 0.1480097000, 0.4495384000, 1.6686970000",  \
                        "0.0563591000, 0.0745906500, 0.1480103000, 0.4495389000, 1.6686950000",  \
                        "0.0563616600, 0.0745933500, 0.1480118000, 0.4495398000, 1.6687000000",  \
                        "0.0563631900, 0.0745913600, 0.1481110000, 0.4499031000, 1.6687500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655050000, 0.0755162300, 0.1080130000, 0.2164745000, 0.6463061000",  \
                        "0.0655044300, 0.0755155900, 0.1080125000, 0.2164852000, 0.6463057000",  \
                        "0.0655008200, 0.0755117000, 0.1080151000, 0.2165065000, 0.6463145000",  \
                        "0.0654945400, 0.0755090900, 0.1080426000, 0.2165453000, 0.6463122000",  \
                        "0.0657018600, 0.0757176500, 0.1082473000, 0.2164898000, 0.6462388000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0120338560, 0.0141015360, 0.0221287840, 0.0534147040, 0.1765030240",  \
                        "0.0119250400, 0.0139935680, 0.0220231680, 0.0532991680, 0.1763921280",  \
                        "0.0114640640, 0.0135309760, 0.0215621120, 0.0528213120, 0.1759203520",  \
                        "0.0108079840, 0.0128734560, 0.0208988640, 0.0521255840, 0.1752113440",  \
                        "0.0107148160, 0.0127690240, 0.0207586720, 0.0519234720, 0.1750377120");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429076960, 0.0411462560, 0.0339836960, 0.0042089760, -0.1181750240",  \
                        "0.0429658240, 0.0412013440, 0.0340424640, 0.0042027840, -0.1181936960",  \
                        "0.0448536480, 0.0430869280, 0.0359011680, 0.0060349280, -0.1163881120",  \
                        "0.0558963520, 0.0541253120, 0.0469240320, 0.0170142720, -0.1053388480",  \
                        "0.0874821440, 0.0856763840, 0.0783605440, 0.0483645440, -0.0738480960");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0124860640, 0.0145489440, 0.0225723040, 0.0538303840, 0.1768966240",  \
                        "0.0124577280, 0.0145215360, 0.0225480960, 0.0538048960, 0.1768688960",  \
                        "0.0124007680, 0.0144659680, 0.0224933280, 0.0537483680, 0.1768173280",  \
                        "0.0122652960, 0.0143325920, 0.0223647520, 0.0536137120, 0.1766993120",  \
                        "0.0122160480, 0.0142815840, 0.0223179040, 0.0535683040, 0.1767222240");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0430633440, 0.0413271840, 0.0342022240, 0.0043743840, -0.1180547360",  \
                        "0.0429983360, 0.0412581760, 0.0341373760, 0.0043144960, -0.1181178240",  \
                        "0.0428227680, 0.0410602080, 0.0338782880, 0.0040061280, -0.1184223520",  \
                        "0.0455325920, 0.0437597920, 0.0365487520, 0.0066265120, -0.1158139680",  \
                        "0.0539204640, 0.0521425440, 0.0449060640, 0.0149350240, -0.1074864160");
                }
            }
        }
    }
}
