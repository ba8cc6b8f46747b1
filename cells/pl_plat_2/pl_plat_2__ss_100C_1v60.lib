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
            capacitance : 0.0105148466;
            rise_capacitance : 0.0104405568;
            fall_capacitance : 0.0105891364;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0037210560, -0.0037124800, -0.0037221120, -0.0037249920, -0.0037257440");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0052817600, 0.0052954240, 0.0052849440, 0.0052822560, 0.0052815360");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1358740000, 0.1245960000, 0.1208590000, 0.2665320000, 0.7822060000",  \
                        "0.1402160000, 0.1294080000, 0.1266270000, 0.2801340000, 0.8069060000",  \
                        "0.1894330000, 0.1793580000, 0.1785490000, 0.3154890000, 0.8280700000",  \
                        "0.4136160000, 0.4079980000, 0.3977660000, 0.4376720000, 0.7867420000",  \
                        "1.0869100000, 1.0777000000, 1.0513600000, 1.0375500000, 1.0467800000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.2431150000, 0.2594450000, 0.2852720000, 0.4031140000, 0.9201970000",  \
                        "0.2500160000, 0.2661490000, 0.2923750000, 0.4115040000, 0.9294400000",  \
                        "0.2912480000, 0.3071200000, 0.3331870000, 0.4570410000, 0.9949030000",  \
                        "0.4740130000, 0.4891900000, 0.5156700000, 0.6302170000, 1.1968100000",  \
                        "1.0355500000, 1.0518100000, 1.0895300000, 1.1885100000, 1.6713100000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.1000060000, -0.0933632000, -0.0949423000, -0.0944601000, -0.0726389000",  \
                        "-0.1040970000, -0.0985499000, -0.1018070000, -0.1004950000, -0.0733492000",  \
                        "-0.1568340000, -0.1532040000, -0.1554870000, -0.1465810000, -0.0979772000",  \
                        "-0.3907230000, -0.3863750000, -0.3766590000, -0.3509160000, -0.2583930000",  \
                        "-1.0659700000, -1.0575700000, -1.0342400000, -1.0057500000, -0.8739860000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.1525230000, -0.1646370000, -0.1963850000, -0.3275700000, -0.6062010000",  \
                        "-0.1599110000, -0.1722270000, -0.2046070000, -0.3368160000, -0.6133770000",  \
                        "-0.2047710000, -0.2169590000, -0.2507940000, -0.3890390000, -0.6690900000",  \
                        "-0.4068370000, -0.4183380000, -0.4501810000, -0.5840300000, -0.9051770000",  \
                        "-0.9461370000, -0.9629230000, -1.0089300000, -1.1340000000, -1.5708800000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0049095366;
            rise_capacitance : 0.0051768568;
            fall_capacitance : 0.0046422165;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0029395680, 0.0027768480, 0.0024107840, 0.0020178400, 0.0019465760");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0132194560, 0.0127060160, 0.0122884640, 0.0121086240, 0.0121843360");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1580100000, 0.1836460000, 0.2578210000, 0.8353080000, 2.5019700000");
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
                    values ("0.5210808000, 0.5393052000, 0.5910578000, 0.7197280000, 1.0882470000",  \
                        "0.5284514000, 0.5466384000, 0.5983434000, 0.7265976000, 1.0950580000",  \
                        "0.5722904000, 0.5904668000, 0.6419963000, 0.7700321000, 1.1383540000",  \
                        "0.7625749000, 0.7807238000, 0.8321794000, 0.9600738000, 1.3287490000",  \
                        "1.3324940000, 1.3505570000, 1.4017180000, 1.5296420000, 1.8989960000");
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
                    values ("0.0655023700, 0.0755131200, 0.1080052000, 0.2164524000, 0.6463492000",  \
                        "0.0655015600, 0.0755120100, 0.1080070000, 0.2164714000, 0.6463459000",  \
                        "0.0654981400, 0.0755085400, 0.1080147000, 0.2165001000, 0.6463415000",  \
                        "0.0654834700, 0.0754970200, 0.1080415000, 0.2165577000, 0.6463243000",  \
                        "0.0664684200, 0.0763962900, 0.1088522000, 0.2169876000, 0.6463471000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.4161813000, 0.4344661000, 0.4980544000, 0.7309217000, 1.6420230000",  \
                        "0.4285308000, 0.4468156000, 0.5103909000, 0.7431999000, 1.6542350000",  \
                        "0.4776672000, 0.4959500000, 0.5595453000, 0.7923351000, 1.7032760000",  \
                        "0.6150928000, 0.6333523000, 0.6969401000, 0.9298424000, 1.8406860000",  \
                        "0.7543549000, 0.7726151000, 0.8362162000, 1.0693240000, 1.9804190000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.5245142000, 0.5429246000, 0.5949826000, 0.7234982000, 1.0921500000",  \
                        "0.5367221000, 0.5551096000, 0.6071755000, 0.7356967000, 1.1043860000",  \
                        "0.5786262000, 0.5968364000, 0.6484747000, 0.7766825000, 1.1455090000",  \
                        "0.7096578000, 0.7278010000, 0.7792283000, 0.9071382000, 1.2760050000",  \
                        "0.9866344000, 1.0048090000, 1.0562580000, 1.1839020000, 1.5527160000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0563578200, 0.0745895700, 0.1480094000, 0.4495374000, 1.6686960000",  \
                        "0.0563582900, 0.0745898000, 0.1480097000, 0.4495384000, 1.6686970000",  \
                        "0.0563591000, 0.0745905300, 0.1480103000, 0.4495388000, 1.6686950000",  \
                        "0.0563616800, 0.0745933500, 0.1480117000, 0.4495398000, 1.6687000000",  \
                        "0.0563631900, 0.0745913600, 0.1481110000, 0.4499031000, 1.6687500000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0655050000, 0.0755162300, 0.1080130000, 0.2164747000, 0.6463220000",  \
                        "0.0655044300, 0.0755155900, 0.1080125000, 0.2164853000, 0.6463197000",  \
                        "0.0655008200, 0.0755117000, 0.1080151000, 0.2165065000, 0.6463223000",  \
                        "0.0654945400, 0.0755090900, 0.1080426000, 0.2165453000, 0.6463135000",  \
                        "0.0657018600, 0.0757176500, 0.1082473000, 0.2164898000, 0.6462388000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0120342720, 0.0141019520, 0.0221290560, 0.0534029760, 0.1763306560",  \
                        "0.0119253760, 0.0139939200, 0.0220233600, 0.0532886400, 0.1762260800",  \
                        "0.0114642080, 0.0135311360, 0.0215621120, 0.0528128320, 0.1757637120",  \
                        "0.0108080320, 0.0128734880, 0.0208989120, 0.0521197120, 0.1750689920",  \
                        "0.0107148320, 0.0127690400, 0.0207587040, 0.0519209440, 0.1749257440");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0427566400, 0.0410550400, 0.0339692800, 0.0042172800, -0.1181140800",  \
                        "0.0428354560, 0.0411208960, 0.0340303360, 0.0042106560, -0.1181291840",  \
                        "0.0447659360, 0.0430328160, 0.0358928160, 0.0060416160, -0.1163127840",  \
                        "0.0558583840, 0.0541020640, 0.0469206240, 0.0170201440, -0.1052313760",  \
                        "0.0874778240, 0.0856736640, 0.0783600640, 0.0483671040, -0.0737399360");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0124881120, 0.0145508320, 0.0225741920, 0.0538180320, 0.1767180320",  \
                        "0.0124567680, 0.0145205920, 0.0225471520, 0.0537906720, 0.1766919520",  \
                        "0.0124108640, 0.0144760960, 0.0225034560, 0.0537472960, 0.1766660160",  \
                        "0.0123096800, 0.0143770400, 0.0224092000, 0.0536533600, 0.1766125600",  \
                        "0.0122809280, 0.0143463840, 0.0223827040, 0.0536323040, 0.1767414240");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429077920, 0.0412306720, 0.0341873120, 0.0043740320, -0.1180250080",  \
                        "0.0428581920, 0.0411713120, 0.0341239520, 0.0043140320, -0.1180880480",  \
                        "0.0427295360, 0.0410026560, 0.0338693760, 0.0040058560, -0.1183957440",  \
                        "0.0455079200, 0.0437444000, 0.0365463200, 0.0066263200, -0.1158000800",  \
                        "0.0539201440, 0.0521423840, 0.0449060640, 0.0149350240, -0.1074859360");
                }
            }
        }
    }
}
