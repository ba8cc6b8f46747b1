library ("pl_tgmux2_2__tt_025C_1v80") {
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
    cell ("pl_tgmux2_2") {
        area : 35.0336000000;
        cell_footprint : "pl_tgmux2";
        cell_leakage_power : 7.9500896e-05;
        leakage_power () {
            value : 3.8322546e-05;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 5.8550517e-05;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 3.9744768e-05;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 1.1925993e-04;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 9.9031959e-05;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 5.9972738e-05;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 1.0044837e-04;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 1.2067634e-04;
            when : "A0&A1&S";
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
        pin ("A0") {
            direction : "input";
            capacitance : 0.0076626806;
            rise_capacitance : 0.0078764495;
            fall_capacitance : 0.0074489116;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0064678813;
            rise_capacitance : 0.0063178990;
            fall_capacitance : 0.0066178636;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0063336490;
            rise_capacitance : 0.0063870000;
            fall_capacitance : 0.0062802980;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A0&!S)|(A1&S)))";
            max_capacitance : 0.1667860000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A1&!S";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1428732000, 0.1552323000, 0.1984402000, 0.3555148000, 0.9682483000",  \
                        "0.1484236000, 0.1607776000, 0.2039566000, 0.3608571000, 0.9736365000",  \
                        "0.1873108000, 0.1995949000, 0.2424646000, 0.3986055000, 1.0116020000",  \
                        "0.3283941000, 0.3470692000, 0.4038191000, 0.5640992000, 1.1765530000",  \
                        "0.6010197000, 0.6408979000, 0.7616226000, 1.0481590000, 1.6957590000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1096238000, 0.1183984000, 0.1447720000, 0.2182421000, 0.4590933000",  \
                        "0.1124578000, 0.1212505000, 0.1477750000, 0.2214664000, 0.4623968000",  \
                        "0.1532134000, 0.1624788000, 0.1901528000, 0.2653310000, 0.5068260000",  \
                        "0.2473447000, 0.2708187000, 0.3259349000, 0.4262578000, 0.6729736000",  \
                        "0.2085913000, 0.2641543000, 0.4357516000, 0.7180480000, 1.0937060000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0471155200, 0.0595793800, 0.1095868000, 0.3170665000, 1.1592140000",  \
                        "0.0470898200, 0.0595537300, 0.1095727000, 0.3170671000, 1.1592240000",  \
                        "0.0471602200, 0.0596321700, 0.1096532000, 0.3170819000, 1.1592280000",  \
                        "0.0750208100, 0.0886168300, 0.1326854000, 0.3197464000, 1.1592290000",  \
                        "0.1640118000, 0.1908238000, 0.2705187000, 0.4599877000, 1.1674510000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0355092000, 0.0410148000, 0.0608895400, 0.1332003000, 0.4294323000",  \
                        "0.0357473000, 0.0412725100, 0.0610956500, 0.1332516000, 0.4294345000",  \
                        "0.0405841200, 0.0454861700, 0.0639450700, 0.1343639000, 0.4295579000",  \
                        "0.1351030000, 0.1341106000, 0.1298719000, 0.1629123000, 0.4325301000",  \
                        "0.2994735000, 0.3409029000, 0.4193660000, 0.4083550000, 0.5501626000");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0299172600, 0.0324961200, 0.0426342600, 0.0823429800, 0.2385306000",  \
                        "0.0299201400, 0.0325002600, 0.0426348000, 0.0822949200, 0.2384946000",  \
                        "0.0299043000, 0.0324642600, 0.0425111400, 0.0819586800, 0.2382120000",  \
                        "0.0298717200, 0.0323672400, 0.0422834400, 0.0815405400, 0.2376540000",  \
                        "0.0301660200, 0.0325809000, 0.0423142200, 0.0813493800, 0.2372004000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0168523020, -0.0189586800, -0.0279187560, -0.0660772980, -0.2213083620",  \
                        "-0.0170185500, -0.0191611980, -0.0281383920, -0.0661957740, -0.2213459820",  \
                        "-0.0173405700, -0.0196216920, -0.0287937900, -0.0666492300, -0.2215018620",  \
                        "-0.0168545880, -0.0193029120, -0.0289188720, -0.0671618880, -0.2217960900",  \
                        "-0.0151312320, -0.0177881040, -0.0279790380, -0.0670952160, -0.2220855300");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&S";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1283060000, 0.1405769000, 0.1837285000, 0.3406714000, 0.9530121000",  \
                        "0.1360233000, 0.1482880000, 0.1913346000, 0.3480674000, 0.9605626000",  \
                        "0.1789022000, 0.1910327000, 0.2336275000, 0.3896520000, 1.0026820000",  \
                        "0.3223489000, 0.3414174000, 0.3992170000, 0.5600715000, 1.1725520000",  \
                        "0.5962214000, 0.6364779000, 0.7581168000, 1.0458330000, 1.6938910000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1227291000, 0.1315061000, 0.1580164000, 0.2319136000, 0.4731491000",  \
                        "0.1243216000, 0.1331198000, 0.1597753000, 0.2338919000, 0.4752127000",  \
                        "0.1611434000, 0.1703080000, 0.1979076000, 0.2733305000, 0.5151996000",  \
                        "0.2559049000, 0.2789397000, 0.3330595000, 0.4323564000, 0.6792784000",  \
                        "0.2095903000, 0.2660113000, 0.4405106000, 0.7259445000, 1.1013970000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0463526100, 0.0588399600, 0.1090429000, 0.3170286000, 1.1593140000",  \
                        "0.0463574300, 0.0588461400, 0.1090620000, 0.3170324000, 1.1593280000",  \
                        "0.0466582800, 0.0591399200, 0.1092738000, 0.3170610000, 1.1593230000",  \
                        "0.0769423900, 0.0906716700, 0.1348584000, 0.3201545000, 1.1593280000",  \
                        "0.1668137000, 0.1935998000, 0.2730000000, 0.4616103000, 1.1677590000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0355508600, 0.0411440300, 0.0611883200, 0.1336507000, 0.4297240000",  \
                        "0.0357564200, 0.0413687600, 0.0613733900, 0.1337019000, 0.4297265000",  \
                        "0.0392443000, 0.0444742100, 0.0635369600, 0.1345457000, 0.4298173000",  \
                        "0.1289838000, 0.1280041000, 0.1250546000, 0.1609294000, 0.4326191000",  \
                        "0.2940427000, 0.3369372000, 0.4184865000, 0.4069772000, 0.5477402000");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0255243600, 0.0281298600, 0.0383475600, 0.0780622200, 0.2341278000",  \
                        "0.0255222000, 0.0281259000, 0.0383137200, 0.0779689800, 0.2340774000",  \
                        "0.0254298600, 0.0279883800, 0.0380350800, 0.0774910800, 0.2337462000",  \
                        "0.0253206000, 0.0278150400, 0.0377294400, 0.0769876200, 0.2331180000",  \
                        "0.0255922200, 0.0280049400, 0.0377348400, 0.0767665800, 0.2326176000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0122095800, -0.0143649900, -0.0234108000, -0.0616032360, -0.2168325720",  \
                        "-0.0123493140, -0.0145346760, -0.0236000340, -0.0617101560, -0.2168674380",  \
                        "-0.0127092600, -0.0150100920, -0.0242383860, -0.0621545760, -0.2170237320",  \
                        "-0.0122069880, -0.0146592900, -0.0242995140, -0.0626043420, -0.2172936600",  \
                        "-0.0105447420, -0.0131879340, -0.0233603100, -0.0624885120, -0.2175351300");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2971176000, 0.3095125000, 0.3524674000, 0.5077895000, 1.1193160000",  \
                        "0.3074362000, 0.3198156000, 0.3627345000, 0.5180301000, 1.1295720000",  \
                        "0.3620543000, 0.3744345000, 0.4173576000, 0.5726671000, 1.1840180000",  \
                        "0.5470834000, 0.5594635000, 0.6024090000, 0.7579269000, 1.3690760000",  \
                        "0.9694633000, 0.9820948000, 1.0255280000, 1.1814780000, 1.7927690000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1508318000, 0.1594377000, 0.1857674000, 0.2598905000, 0.5012791000",  \
                        "0.1628348000, 0.1714193000, 0.1977154000, 0.2718780000, 0.5133189000",  \
                        "0.2072263000, 0.2158113000, 0.2419700000, 0.3159118000, 0.5573567000",  \
                        "0.2887768000, 0.2974920000, 0.3240237000, 0.3979449000, 0.6390957000",  \
                        "0.3293342000, 0.3381400000, 0.3649477000, 0.4394140000, 0.6804503000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0481972000, 0.0605783800, 0.1102861000, 0.3172269000, 1.1592300000",  \
                        "0.0481935000, 0.0605750200, 0.1102838000, 0.3172266000, 1.1592160000",  \
                        "0.0481850400, 0.0605666000, 0.1102781000, 0.3172219000, 1.1592270000",  \
                        "0.0481702500, 0.0605526500, 0.1102639000, 0.3172177000, 1.1592280000",  \
                        "0.0495845800, 0.0618451700, 0.1111444000, 0.3173169000, 1.1592540000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0357754000, 0.0415332400, 0.0618371900, 0.1341002000, 0.4297919000",  \
                        "0.0357519600, 0.0415109400, 0.0618416900, 0.1341112000, 0.4297907000",  \
                        "0.0356815900, 0.0413978800, 0.0617251000, 0.1341031000, 0.4297913000",  \
                        "0.0356342300, 0.0412913300, 0.0614157800, 0.1334413000, 0.4296097000",  \
                        "0.0359926600, 0.0416666200, 0.0618080900, 0.1340237000, 0.4290088000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505258200, 0.0530654400, 0.0630466200, 0.1022302800, 0.2580786000",  \
                        "0.0497572200, 0.0522946800, 0.0622710000, 0.1014521400, 0.2573064000",  \
                        "0.0492168600, 0.0517548600, 0.0617329800, 0.1009202400, 0.2567268000",  \
                        "0.0490550400, 0.0515935800, 0.0615783600, 0.1008235800, 0.2565828000",  \
                        "0.0493236000, 0.0518576400, 0.0618501600, 0.1011686400, 0.2570040000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0094315860, -0.0117157680, -0.0211006440, -0.0595539720, -0.2148337080",  \
                        "-0.0096853500, -0.0119700180, -0.0213741900, -0.0598458600, -0.2151093960",  \
                        "-0.0101708640, -0.0124242480, -0.0218022660, -0.0603691020, -0.2156615100",  \
                        "-0.0106490520, -0.0128973780, -0.0222074820, -0.0607624380, -0.2161341000",  \
                        "-0.0104275800, -0.0126847980, -0.0219765960, -0.0604452960, -0.2159011440");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1365642000, 0.1489584000, 0.1924877000, 0.3487875000, 0.9594548000",  \
                        "0.1477749000, 0.1601642000, 0.2036597000, 0.3602115000, 0.9709612000",  \
                        "0.1896443000, 0.2018433000, 0.2448029000, 0.4014734000, 1.0132610000",  \
                        "0.2855902000, 0.2988346000, 0.3435031000, 0.5012017000, 1.1140830000",  \
                        "0.3956117000, 0.4125956000, 0.4640919000, 0.6250486000, 1.2393970000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1816608000, 0.1904347000, 0.2171416000, 0.2908819000, 0.5317267000",  \
                        "0.1951452000, 0.2039161000, 0.2306897000, 0.3045757000, 0.5454730000",  \
                        "0.2502839000, 0.2589872000, 0.2856250000, 0.3595599000, 0.6005128000",  \
                        "0.4315363000, 0.4402881000, 0.4670060000, 0.5414541000, 0.7829039000",  \
                        "0.8275421000, 0.8402386000, 0.8764961000, 0.9634981000, 1.2124560000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0464213600, 0.0588657000, 0.1090067000, 0.3170284000, 1.1593310000",  \
                        "0.0464166000, 0.0588617400, 0.1090085000, 0.3170289000, 1.1593280000",  \
                        "0.0464628600, 0.0589550500, 0.1091277000, 0.3170369000, 1.1593310000",  \
                        "0.0533699900, 0.0652538800, 0.1133940000, 0.3181996000, 1.1593290000",  \
                        "0.0741551900, 0.0851458300, 0.1283250000, 0.3230764000, 1.1611960000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0340847600, 0.0396050900, 0.0595187600, 0.1321460000, 0.4292028000",  \
                        "0.0341482300, 0.0396690000, 0.0595713400, 0.1321783000, 0.4292154000",  \
                        "0.0341684000, 0.0397077500, 0.0596343500, 0.1321815000, 0.4292078000",  \
                        "0.0362914100, 0.0415709700, 0.0609010900, 0.1326608000, 0.4292474000",  \
                        "0.0597831200, 0.0658798500, 0.0848865900, 0.1502987000, 0.4355958000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0228943800, 0.0255272400, 0.0358414200, 0.0753764400, 0.2309868000",  \
                        "0.0226029600, 0.0252347400, 0.0355397400, 0.0751428000, 0.2307780000",  \
                        "0.0219789000, 0.0245613600, 0.0347167800, 0.0743493600, 0.2302650000",  \
                        "0.0213170400, 0.0238458600, 0.0338749200, 0.0734439600, 0.2296926000",  \
                        "0.0215064000, 0.0239859000, 0.0338891400, 0.0732870000, 0.2296260000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0128880000, 0.0107776080, 0.0018688500, -0.0362572740, -0.1915519320",  \
                        "0.0121122900, 0.0099920880, 0.0010844100, -0.0370096020, -0.1923038460",  \
                        "0.0116221140, 0.0094823640, 0.0005299740, -0.0375057900, -0.1927612080",  \
                        "0.0112088160, 0.0089834940, -0.0001293660, -0.0380246400, -0.1929658500",  \
                        "0.0113930280, 0.0090748440, -0.0002458620, -0.0382095900, -0.1928110860");
                }
            }
        }
    }
}
