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
        cell_leakage_power : 8.7626418e-05;
        leakage_power () {
            value : 6.8018813e-06;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 1.2701177e-05;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 9.2861476e-06;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 2.3905799e-05;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 7.2441005e-06;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 1.8338321e-05;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 1.2260061e-05;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 1.0899299e-04;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 6.9686222e-06;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 1.4434061e-05;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 1.0241692e-05;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 6.4991188e-05;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 7.7205473e-06;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 3.5334519e-05;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 1.9161273e-05;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 1.0436403e-03;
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
            capacitance : 0.0054716927;
            rise_capacitance : 0.0057861818;
            fall_capacitance : 0.0051572035;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0050182556;
            rise_capacitance : 0.0052460040;
            fall_capacitance : 0.0047905071;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0046548543;
            rise_capacitance : 0.0048218909;
            fall_capacitance : 0.0044878177;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0043365174;
            rise_capacitance : 0.0044292146;
            fall_capacitance : 0.0042438202;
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
                    values ("0.1168123000, 0.1286215000, 0.1731848000, 0.3378181000, 0.9690349000",  \
                        "0.1301356000, 0.1420409000, 0.1868539000, 0.3518212000, 0.9831926000",  \
                        "0.1865173000, 0.1984124000, 0.2433752000, 0.4089875000, 1.0410170000",  \
                        "0.3731414000, 0.3860408000, 0.4305222000, 0.5948754000, 1.2276030000",  \
                        "0.7796751000, 0.8033105000, 0.8857361000, 1.1211030000, 1.7634200000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0861502000, 0.0952238800, 0.1297702000, 0.2625635000, 0.7892171000",  \
                        "0.0938734800, 0.1031895000, 0.1382828000, 0.2716312000, 0.7985658000",  \
                        "0.1126580000, 0.1224717000, 0.1585044000, 0.2930904000, 0.8207980000",  \
                        "0.1386196000, 0.1502563000, 0.1922848000, 0.3379449000, 0.8690222000",  \
                        "0.1261303000, 0.1460732000, 0.2126847000, 0.4021684000, 0.9830160000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1152528000, 0.1287038000, 0.1816184000, 0.3911160000, 1.2332040000",  \
                        "0.1150173000, 0.1285181000, 0.1815247000, 0.3911257000, 1.2332320000",  \
                        "0.1116588000, 0.1260188000, 0.1806032000, 0.3910610000, 1.2332480000",  \
                        "0.1443888000, 0.1541456000, 0.1963309000, 0.3904233000, 1.2332430000",  \
                        "0.2743779000, 0.2915247000, 0.3485852000, 0.5068625000, 1.2365160000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0565597000, 0.0675002400, 0.1112725000, 0.2872850000, 0.9927194000",  \
                        "0.0566826800, 0.0675925600, 0.1113010000, 0.2872896000, 0.9927265000",  \
                        "0.0592444900, 0.0697609900, 0.1123894000, 0.2873626000, 0.9927305000",  \
                        "0.0757524100, 0.0865737800, 0.1296980000, 0.2987630000, 0.9928407000",  \
                        "0.1424565000, 0.1544743000, 0.1993293000, 0.3653113000, 1.0305310000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0409764600, 0.0434651400, 0.0533682000, 0.0926514000, 0.2487600000",  \
                        "0.0403284600, 0.0428508000, 0.0528190200, 0.0921870000, 0.2483316000",  \
                        "0.0396835200, 0.0422013600, 0.0522073800, 0.0917344800, 0.2480454000",  \
                        "0.0393757200, 0.0418609800, 0.0517831200, 0.0912483000, 0.2477250000",  \
                        "0.0399645000, 0.0423954000, 0.0521391600, 0.0912268800, 0.2474316000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056357820, 0.0032553000, -0.0063799200, -0.0452022840, -0.2007032940",  \
                        "0.0051319620, 0.0028206900, -0.0066519540, -0.0453069000, -0.2007251640",  \
                        "0.0042555600, 0.0019703520, -0.0073443960, -0.0456563340, -0.2008402740",  \
                        "0.0035518140, 0.0012118140, -0.0082069920, -0.0463817340, -0.2011553280",  \
                        "0.0032989320, 0.0009095760, -0.0086647320, -0.0471091680, -0.2017627560");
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
                    values ("0.1000859000, 0.1112718000, 0.1538591000, 0.3146667000, 0.9423361000",  \
                        "0.1136285000, 0.1249724000, 0.1679921000, 0.3293889000, 0.9573497000",  \
                        "0.1696943000, 0.1809540000, 0.2240976000, 0.3864270000, 1.0154140000",  \
                        "0.3483342000, 0.3624706000, 0.4104302000, 0.5716985000, 1.2016500000",  \
                        "0.7222332000, 0.7488499000, 0.8399127000, 1.0904340000, 1.7367680000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0783215200, 0.0873533400, 0.1218270000, 0.2546086000, 0.7812683000",  \
                        "0.0864404300, 0.0957055300, 0.1307387000, 0.2640714000, 0.7910054000",  \
                        "0.1080550000, 0.1180842000, 0.1543183000, 0.2889395000, 0.8166622000",  \
                        "0.1423831000, 0.1558664000, 0.2024074000, 0.3533412000, 0.8849646000",  \
                        "0.1380005000, 0.1632984000, 0.2466863000, 0.4704062000, 1.0711460000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0944018400, 0.1076814000, 0.1602784000, 0.3701358000, 1.2128030000",  \
                        "0.0942572100, 0.1075734000, 0.1602316000, 0.3701491000, 1.2128230000",  \
                        "0.0923198800, 0.1057658000, 0.1596048000, 0.3701131000, 1.2128300000",  \
                        "0.1365913000, 0.1465068000, 0.1843301000, 0.3711387000, 1.2128320000",  \
                        "0.2646640000, 0.2826575000, 0.3417437000, 0.5009831000, 1.2176020000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0560268400, 0.0670371700, 0.1110095000, 0.2872523000, 0.9927193000",  \
                        "0.0560712900, 0.0670699500, 0.1110140000, 0.2872546000, 0.9927272000",  \
                        "0.0602659100, 0.0705738500, 0.1128093000, 0.2873431000, 0.9927267000",  \
                        "0.0879418400, 0.0986629300, 0.1403657000, 0.3032823000, 0.9928018000",  \
                        "0.1771551000, 0.1914491000, 0.2417289000, 0.4059426000, 1.0395190000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0330492600, 0.0355302000, 0.0453796200, 0.0844898400, 0.2403108000",  \
                        "0.0324178200, 0.0349527600, 0.0449213400, 0.0841896000, 0.2400858000",  \
                        "0.0316328400, 0.0341562600, 0.0441801000, 0.0836884800, 0.2398536000",  \
                        "0.0312377400, 0.0337114800, 0.0436019400, 0.0830109600, 0.2394342000",  \
                        "0.0317057400, 0.0341253000, 0.0438319800, 0.0828293400, 0.2389374000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056429820, 0.0032652540, -0.0063655380, -0.0451843560, -0.2006841240",  \
                        "0.0051364800, 0.0028257120, -0.0066426300, -0.0452925900, -0.2007075780",  \
                        "0.0042511500, 0.0019684620, -0.0073421640, -0.0456447420, -0.2008203300",  \
                        "0.0035495280, 0.0012096180, -0.0082087380, -0.0463754160, -0.2011419180",  \
                        "0.0033336180, 0.0009412920, -0.0086403960, -0.0470961180, -0.2017488600");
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
                    values ("0.0822970600, 0.0929812600, 0.1340486000, 0.2923361000, 0.9179912000",  \
                        "0.0961309200, 0.1070285000, 0.1487361000, 0.3079186000, 0.9340249000",  \
                        "0.1523074000, 0.1630230000, 0.2047200000, 0.3650015000, 0.9924179000",  \
                        "0.3190335000, 0.3351641000, 0.3883453000, 0.5499276000, 1.1784570000",  \
                        "0.6578832000, 0.6890082000, 0.7920595000, 1.0607050000, 1.7130710000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0658418300, 0.0747081400, 0.1088956000, 0.2415953000, 0.7682705000",  \
                        "0.0743336600, 0.0834047700, 0.1180849000, 0.2513183000, 0.7782598000",  \
                        "0.1007642000, 0.1109149000, 0.1471826000, 0.2816683000, 0.8094273000",  \
                        "0.1440727000, 0.1605593000, 0.2152044000, 0.3739024000, 0.9056888000",  \
                        "0.1489090000, 0.1801295000, 0.2816747000, 0.5466039000, 1.1770900000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0759557700, 0.0891496800, 0.1417999000, 0.3522767000, 1.1950360000",  \
                        "0.0758685000, 0.0890894200, 0.1417749000, 0.3522852000, 1.1950480000",  \
                        "0.0764574500, 0.0888396800, 0.1414281000, 0.3522663000, 1.1950500000",  \
                        "0.1296617000, 0.1400807000, 0.1759005000, 0.3552120000, 1.1950510000",  \
                        "0.2565810000, 0.2755724000, 0.3366782000, 0.4970564000, 1.2012870000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0544540900, 0.0656552900, 0.1102013000, 0.2871489000, 0.9927194000",  \
                        "0.0543103200, 0.0655467300, 0.1101511000, 0.2871451000, 0.9927269000",  \
                        "0.0612751500, 0.0710196900, 0.1125766000, 0.2871367000, 0.9927315000",  \
                        "0.1029871000, 0.1144024000, 0.1559746000, 0.3085166000, 0.9927421000",  \
                        "0.2064992000, 0.2237524000, 0.2820129000, 0.4552552000, 1.0514050000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0258170400, 0.0283278600, 0.0381871800, 0.0772259400, 0.2328822000",  \
                        "0.0252271800, 0.0277995600, 0.0378491400, 0.0771271200, 0.2329020000",  \
                        "0.0244440000, 0.0269803800, 0.0370503000, 0.0766261800, 0.2327454000",  \
                        "0.0240744600, 0.0265449600, 0.0364285800, 0.0758370600, 0.2322702000",  \
                        "0.0245007000, 0.0269105400, 0.0365916600, 0.0755461800, 0.2316258000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056276100, 0.0032519880, -0.0063752400, -0.0451913040, -0.2006896680",  \
                        "0.0051172740, 0.0028087560, -0.0066538980, -0.0452996100, -0.2007134820",  \
                        "0.0042358860, 0.0019528920, -0.0073630260, -0.0456531300, -0.2008260720",  \
                        "0.0035477640, 0.0012061800, -0.0082160100, -0.0463817160, -0.2011471020",  \
                        "0.0034263360, 0.0010255320, -0.0085785840, -0.0470679300, -0.2017427580");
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
                    values ("0.0634545100, 0.0742122700, 0.1150061000, 0.2725560000, 0.8978033000",  \
                        "0.0769918500, 0.0879077000, 0.1295054000, 0.2882802000, 0.9141567000",  \
                        "0.1336044000, 0.1440646000, 0.1852948000, 0.3451815000, 0.9725835000",  \
                        "0.2828379000, 0.3025952000, 0.3640555000, 0.5298295000, 1.1584210000",  \
                        "0.5825156000, 0.6212205000, 0.7418773000, 1.0323360000, 1.6925990000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0498310700, 0.0582509600, 0.0915870800, 0.2240136000, 0.7507356000",  \
                        "0.0587935400, 0.0673351100, 0.1011260000, 0.2341398000, 0.7611448000",  \
                        "0.0932717400, 0.1037201000, 0.1383855000, 0.2716879000, 0.7995042000",  \
                        "0.1385973000, 0.1582764000, 0.2223762000, 0.3924820000, 0.9205604000",  \
                        "0.1456205000, 0.1817518000, 0.2986901000, 0.6015405000, 1.2692980000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0600498200, 0.0732259500, 0.1259427000, 0.3366866000, 1.1795170000",  \
                        "0.0599907300, 0.0731946700, 0.1259345000, 0.3366946000, 1.1795220000",  \
                        "0.0648427500, 0.0759138900, 0.1257477000, 0.3366889000, 1.1795230000",  \
                        "0.1245577000, 0.1352889000, 0.1704834000, 0.3416939000, 1.1795210000",  \
                        "0.2504328000, 0.2702326000, 0.3327114000, 0.4940533000, 1.1871170000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505366300, 0.0620789800, 0.1079099000, 0.2868220000, 0.9927192000",  \
                        "0.0497658300, 0.0615029200, 0.1076739000, 0.2868009000, 0.9927270000",  \
                        "0.0642100700, 0.0725424300, 0.1108904000, 0.2862404000, 0.9927297000",  \
                        "0.1184668000, 0.1315178000, 0.1760473000, 0.3193054000, 0.9926706000",  \
                        "0.2330113000, 0.2552735000, 0.3263952000, 0.5183766000, 1.0811260000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0194171400, 0.0220154400, 0.0320193000, 0.0711009000, 0.2266920000",  \
                        "0.0187196400, 0.0213744600, 0.0316060200, 0.0710177400, 0.2267748000",  \
                        "0.0180212400, 0.0205866000, 0.0307440000, 0.0704615400, 0.2266236000",  \
                        "0.0177642000, 0.0202359600, 0.0301300200, 0.0695885400, 0.2260926000",  \
                        "0.0182124000, 0.0206101800, 0.0302693400, 0.0692132400, 0.2253312000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055581300, 0.0031948560, -0.0064123200, -0.0452133720, -0.2007060840",  \
                        "0.0049735800, 0.0026862660, -0.0067325940, -0.0453370320, -0.2007353520",  \
                        "0.0040266540, 0.0017535420, -0.0075184560, -0.0457346160, -0.2008611360",  \
                        "0.0034362540, 0.0010801260, -0.0083661660, -0.0465111000, -0.2012102100",  \
                        "0.0037295820, 0.0012845700, -0.0084375900, -0.0470873160, -0.2018099160");
                }
            }
        }
    }
}
