library ("pl_nand4_4__tt_025C_1v80") {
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
    cell ("pl_nand4_4") {
        area : 25.0240000000;
        cell_footprint : "pl_nand4";
        cell_leakage_power : 0.0000860365;
        leakage_power () {
            value : 0.0000024043;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0000151941;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0000215890;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0000215890;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.0000087992;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.0001111174;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0000151941;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0000727481;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.0000024028;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0000343772;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.0000154501;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.0010461007;
            when : "A&B&C&D";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0053510750;
            rise_capacitance : 0.0056463333;
            fall_capacitance : 0.0050558167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048934722;
            rise_capacitance : 0.0051046944;
            fall_capacitance : 0.0046822500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0045469194;
            rise_capacitance : 0.0047134056;
            fall_capacitance : 0.0043804333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0042182278;
            rise_capacitance : 0.0043011333;
            fall_capacitance : 0.0041353222;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.1583800000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B&C&D";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1168072000, 0.1286165000, 0.1731826000, 0.3378145000, 0.9690224000",  \
                        "0.1301332000, 0.1420386000, 0.1868527000, 0.3518185000, 0.9831814000",  \
                        "0.1865194000, 0.1984156000, 0.2433782000, 0.4089880000, 1.0410090000",  \
                        "0.3731414000, 0.3860410000, 0.4305238000, 0.5948763000, 1.2276100000",  \
                        "0.7796747000, 0.8033102000, 0.8857358000, 1.1211050000, 1.7634210000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0861500500, 0.0952237400, 0.1297701000, 0.2625633000, 0.7892170000",  \
                        "0.0938733300, 0.1031893000, 0.1382827000, 0.2716311000, 0.7985656000",  \
                        "0.1126579000, 0.1224716000, 0.1585043000, 0.2930903000, 0.8207979000",  \
                        "0.1386195000, 0.1502562000, 0.1922846000, 0.3379448000, 0.8690221000",  \
                        "0.1261300000, 0.1460729000, 0.2126844000, 0.4021682000, 0.9830159000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1152520000, 0.1287036000, 0.1816181000, 0.3911158000, 1.2332040000",  \
                        "0.1150168000, 0.1285177000, 0.1815247000, 0.3911255000, 1.2332320000",  \
                        "0.1116592000, 0.1260193000, 0.1806034000, 0.3910609000, 1.2332480000",  \
                        "0.1443885000, 0.1541451000, 0.1963297000, 0.3904225000, 1.2332430000",  \
                        "0.2743776000, 0.2915244000, 0.3485850000, 0.5068615000, 1.2365160000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0565595200, 0.0675000700, 0.1112723000, 0.2872848000, 0.9927192000",  \
                        "0.0566825100, 0.0675923900, 0.1113008000, 0.2872894000, 0.9927264000",  \
                        "0.0592443200, 0.0697608200, 0.1123892000, 0.2873624000, 0.9927304000",  \
                        "0.0757522400, 0.0865736100, 0.1296978000, 0.2987628000, 0.9928405000",  \
                        "0.1424563000, 0.1544741000, 0.1993292000, 0.3653111000, 1.0305310000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0401038200, 0.0426789000, 0.0528107400, 0.0924006600, 0.2486790000",  \
                        "0.0394812000, 0.0420858000, 0.0522725400, 0.0919389600, 0.2482506000",  \
                        "0.0389050200, 0.0414941400, 0.0516924000, 0.0914949000, 0.2479662000",  \
                        "0.0387595800, 0.0412891200, 0.0513441000, 0.0910294200, 0.2476530000",  \
                        "0.0396104400, 0.0420555600, 0.0518486400, 0.0910515600, 0.2473668000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056355300, 0.0032551380, -0.0063800100, -0.0452023740, -0.2007033660",  \
                        "0.0051317820, 0.0028205640, -0.0066520080, -0.0453069720, -0.2007252360",  \
                        "0.0042555060, 0.0019703160, -0.0073444140, -0.0456563700, -0.2008403460",  \
                        "0.0035517960, 0.0012117960, -0.0082069920, -0.0463817520, -0.2011553820",  \
                        "0.0032989140, 0.0009095580, -0.0086647320, -0.0471091860, -0.2017627560");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&C&D";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1000823000, 0.1112680000, 0.1538573000, 0.3146634000, 0.9423240000",  \
                        "0.1136269000, 0.1249712000, 0.1679911000, 0.3293864000, 0.9573386000",  \
                        "0.1696964000, 0.1809539000, 0.2240974000, 0.3864267000, 1.0154060000",  \
                        "0.3483341000, 0.3624706000, 0.4104300000, 0.5716983000, 1.2016490000",  \
                        "0.7222328000, 0.7488495000, 0.8399124000, 1.0904340000, 1.7367680000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0783213800, 0.0873532000, 0.1218268000, 0.2546084000, 0.7812682000",  \
                        "0.0864402800, 0.0957053900, 0.1307386000, 0.2640712000, 0.7910053000",  \
                        "0.1080549000, 0.1180840000, 0.1543182000, 0.2889394000, 0.8166620000",  \
                        "0.1423829000, 0.1558662000, 0.2024072000, 0.3533411000, 0.8849644000",  \
                        "0.1380000000, 0.1632980000, 0.2466860000, 0.4704061000, 1.0711450000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0944012400, 0.1076804000, 0.1602782000, 0.3701356000, 1.2128030000",  \
                        "0.0942568500, 0.1075731000, 0.1602309000, 0.3701489000, 1.2128230000",  \
                        "0.0923197000, 0.1057656000, 0.1596046000, 0.3701130000, 1.2128300000",  \
                        "0.1365911000, 0.1465064000, 0.1843299000, 0.3711386000, 1.2128310000",  \
                        "0.2646637000, 0.2826572000, 0.3417435000, 0.5009827000, 1.2176020000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0560266600, 0.0670370000, 0.1110093000, 0.2872521000, 0.9927192000",  \
                        "0.0560711100, 0.0670697700, 0.1110138000, 0.2872544000, 0.9927270000",  \
                        "0.0602657500, 0.0705736900, 0.1128092000, 0.2873430000, 0.9927266000",  \
                        "0.0879416700, 0.0986627600, 0.1403655000, 0.3032822000, 0.9928017000",  \
                        "0.1771549000, 0.1914489000, 0.2417287000, 0.4059425000, 1.0395190000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0326525400, 0.0351707400, 0.0451171800, 0.0843651000, 0.2402622000",  \
                        "0.0320320800, 0.0346015800, 0.0446637600, 0.0840663000, 0.2400390000",  \
                        "0.0312775200, 0.0338301000, 0.0439369200, 0.0835696800, 0.2398068000",  \
                        "0.0309538800, 0.0334461600, 0.0433936800, 0.0829024200, 0.2393928000",  \
                        "0.0315316800, 0.0339584400, 0.0436896000, 0.0827422200, 0.2389014000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056427660, 0.0032650920, -0.0063656100, -0.0451843920, -0.2006842140",  \
                        "0.0051363360, 0.0028256040, -0.0066426840, -0.0452926620, -0.2007076680",  \
                        "0.0042511140, 0.0019684260, -0.0073421820, -0.0456447960, -0.2008204020",  \
                        "0.0035495280, 0.0012096180, -0.0082087560, -0.0463754340, -0.2011419540",  \
                        "0.0033336000, 0.0009412920, -0.0086404140, -0.0470961180, -0.2017488600");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&B&D";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0822950500, 0.0929786200, 0.1340474000, 0.2923332000, 0.9179795000",  \
                        "0.0961300400, 0.1070278000, 0.1487353000, 0.3079164000, 0.9340142000",  \
                        "0.1523090000, 0.1630227000, 0.2047198000, 0.3650006000, 0.9924102000",  \
                        "0.3190333000, 0.3351641000, 0.3883452000, 0.5499274000, 1.1784540000",  \
                        "0.6578827000, 0.6890078000, 0.7920592000, 1.0607040000, 1.7130700000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0658416900, 0.0747080100, 0.1088954000, 0.2415952000, 0.7682704000",  \
                        "0.0743335200, 0.0834046300, 0.1180848000, 0.2513182000, 0.7782597000",  \
                        "0.1007641000, 0.1109147000, 0.1471824000, 0.2816682000, 0.8094271000",  \
                        "0.1440724000, 0.1605592000, 0.2152042000, 0.3739022000, 0.9056886000",  \
                        "0.1489085000, 0.1801291000, 0.2816743000, 0.5466037000, 1.1770890000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0759554000, 0.0891489800, 0.1418000000, 0.3522765000, 1.1950360000",  \
                        "0.0758682400, 0.0890891700, 0.1417748000, 0.3522850000, 1.1950480000",  \
                        "0.0764570200, 0.0888393300, 0.1414279000, 0.3522661000, 1.1950500000",  \
                        "0.1296614000, 0.1400803000, 0.1759004000, 0.3552109000, 1.1950510000",  \
                        "0.2565806000, 0.2755721000, 0.3366780000, 0.4970565000, 1.2012860000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0544539100, 0.0656551100, 0.1102011000, 0.2871487000, 0.9927192000",  \
                        "0.0543101400, 0.0655465500, 0.1101509000, 0.2871450000, 0.9927267000",  \
                        "0.0612750000, 0.0710195300, 0.1125765000, 0.2871365000, 0.9927313000",  \
                        "0.1029869000, 0.1144022000, 0.1559745000, 0.3085164000, 0.9927419000",  \
                        "0.2064989000, 0.2237521000, 0.2820127000, 0.4552551000, 1.0514050000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0256890600, 0.0282099600, 0.0380997000, 0.0771805800, 0.2328570000",  \
                        "0.0251026200, 0.0276850800, 0.0377631000, 0.0770823000, 0.2328768000",  \
                        "0.0243289800, 0.0268738200, 0.0369689400, 0.0765835200, 0.2327220000",  \
                        "0.0239812200, 0.0264573000, 0.0363583800, 0.0757981800, 0.2322504000",  \
                        "0.0244360800, 0.0268491600, 0.0365403600, 0.0755148600, 0.2316114000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056274480, 0.0032518800, -0.0063752940, -0.0451913760, -0.2006897400",  \
                        "0.0051171480, 0.0028086660, -0.0066539520, -0.0452996820, -0.2007135540",  \
                        "0.0042358500, 0.0019528560, -0.0073630440, -0.0456531660, -0.2008261440",  \
                        "0.0035477460, 0.0012061800, -0.0082160280, -0.0463817340, -0.2011471560",  \
                        "0.0034263180, 0.0010255320, -0.0085786020, -0.0470679300, -0.2017427760");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A&B&C";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0634521800, 0.0742028300, 0.1150053000, 0.2725536000, 0.8977922000",  \
                        "0.0769914300, 0.0879073000, 0.1295050000, 0.2882784000, 0.9141466000",  \
                        "0.1336058000, 0.1440644000, 0.1852946000, 0.3451808000, 0.9725760000",  \
                        "0.2828379000, 0.3025950000, 0.3640557000, 0.5298294000, 1.1584180000",  \
                        "0.5825149000, 0.6212199000, 0.7418769000, 1.0323360000, 1.6926000000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0498309300, 0.0582508300, 0.0915869400, 0.2240135000, 0.7507355000",  \
                        "0.0587934000, 0.0673349800, 0.1011259000, 0.2341396000, 0.7611446000",  \
                        "0.0932715700, 0.1037199000, 0.1383854000, 0.2716878000, 0.7995041000",  \
                        "0.1385970000, 0.1582761000, 0.2223760000, 0.3924818000, 0.9205603000",  \
                        "0.1456199000, 0.1817513000, 0.2986897000, 0.6015403000, 1.2692980000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0600495300, 0.0732263900, 0.1259427000, 0.3366864000, 1.1795170000",  \
                        "0.0599905100, 0.0731944500, 0.1259340000, 0.3366944000, 1.1795220000",  \
                        "0.0648417800, 0.0759138200, 0.1257475000, 0.3366887000, 1.1795230000",  \
                        "0.1245572000, 0.1352887000, 0.1704828000, 0.3416948000, 1.1795210000",  \
                        "0.2504324000, 0.2702323000, 0.3327111000, 0.4940536000, 1.1871170000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505364500, 0.0620788000, 0.1079097000, 0.2868218000, 0.9927190000",  \
                        "0.0497656400, 0.0615027400, 0.1076737000, 0.2868007000, 0.9927268000",  \
                        "0.0642099300, 0.0725422900, 0.1108903000, 0.2862402000, 0.9927296000",  \
                        "0.1184666000, 0.1315176000, 0.1760472000, 0.3193052000, 0.9926705000",  \
                        "0.2330110000, 0.2552732000, 0.3263949000, 0.5183765000, 1.0811260000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0194171400, 0.0220228200, 0.0320191200, 0.0710987400, 0.2266812000",  \
                        "0.0187194600, 0.0213742800, 0.0316058400, 0.0710159400, 0.2267640000",  \
                        "0.0180216000, 0.0205864200, 0.0307440000, 0.0704604600, 0.2266146000",  \
                        "0.0177642000, 0.0202359600, 0.0301300200, 0.0695880000, 0.2260854000",  \
                        "0.0182122200, 0.0206101800, 0.0302691600, 0.0692132400, 0.2253276000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055580040, 0.0031947660, -0.0064123740, -0.0452134260, -0.2007061740",  \
                        "0.0049735080, 0.0026861940, -0.0067326480, -0.0453370860, -0.2007354420",  \
                        "0.0040266180, 0.0017535060, -0.0075184740, -0.0457346700, -0.2008611900",  \
                        "0.0034362360, 0.0010801080, -0.0083661660, -0.0465111180, -0.2012102640",  \
                        "0.0037295640, 0.0012845700, -0.0084375900, -0.0470873340, -0.2018099340");
                }
            }
        }
    }
}
