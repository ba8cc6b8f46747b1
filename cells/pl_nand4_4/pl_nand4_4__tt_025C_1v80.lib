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
            capacitance : 0.0054719220;
            rise_capacitance : 0.0057861010;
            fall_capacitance : 0.0051577429;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0050180528;
            rise_capacitance : 0.0052461758;
            fall_capacitance : 0.0047899298;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0046539790;
            rise_capacitance : 0.0048211616;
            fall_capacitance : 0.0044867965;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0043354412;
            rise_capacitance : 0.0044281586;
            fall_capacitance : 0.0042427237;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.1583860000;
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
                    values ("0.1167871000, 0.1285911000, 0.1731470000, 0.3377876000, 0.9690250000",  \
                        "0.1301290000, 0.1420224000, 0.1868184000, 0.3517711000, 0.9831832000",  \
                        "0.1864947000, 0.1983890000, 0.2433524000, 0.4089359000, 1.0409690000",  \
                        "0.3731210000, 0.3860186000, 0.4304963000, 0.5948303000, 1.2275470000",  \
                        "0.7796506000, 0.8032844000, 0.8857027000, 1.1210610000, 1.7633580000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0861213500, 0.0952008600, 0.1297509000, 0.2625573000, 0.7892202000",  \
                        "0.0938510200, 0.1031701000, 0.1382704000, 0.2716298000, 0.7985416000",  \
                        "0.1126622000, 0.1224859000, 0.1584768000, 0.2930769000, 0.8207815000",  \
                        "0.1386278000, 0.1502705000, 0.1922691000, 0.3379401000, 0.8690192000",  \
                        "0.1261392000, 0.1460774000, 0.2126658000, 0.4021576000, 0.9830219000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1152652000, 0.1287039000, 0.1815880000, 0.3910984000, 1.2332150000",  \
                        "0.1150324000, 0.1285195000, 0.1814939000, 0.3910805000, 1.2332160000",  \
                        "0.1116780000, 0.1260259000, 0.1805789000, 0.3910157000, 1.2332140000",  \
                        "0.1444350000, 0.1541815000, 0.1963330000, 0.3903946000, 1.2332140000",  \
                        "0.2744089000, 0.2915576000, 0.3486341000, 0.5068823000, 1.2364890000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0565606800, 0.0674987100, 0.1112684000, 0.2872874000, 0.9927377000",  \
                        "0.0566848600, 0.0675913400, 0.1112963000, 0.2872868000, 0.9927373000",  \
                        "0.0592489600, 0.0697606000, 0.1123849000, 0.2873601000, 0.9927389000",  \
                        "0.0757585900, 0.0865786700, 0.1297030000, 0.2987647000, 0.9928387000",  \
                        "0.1424590000, 0.1544828000, 0.1993528000, 0.3653294000, 1.0305450000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0409640400, 0.0434545200, 0.0533568600, 0.0926442000, 0.2487582000",  \
                        "0.0403284600, 0.0428412600, 0.0528049800, 0.0921726000, 0.2483316000",  \
                        "0.0396783000, 0.0421954200, 0.0522018000, 0.0917190000, 0.2480310000",  \
                        "0.0393735600, 0.0418570200, 0.0517759200, 0.0912348000, 0.2477088000",  \
                        "0.0399630600, 0.0423937800, 0.0521373600, 0.0912173400, 0.2474136000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056185380, 0.0032387580, -0.0063934560, -0.0452076120, -0.2007028440",  \
                        "0.0051181740, 0.0028049580, -0.0066665880, -0.0453114540, -0.2007297180",  \
                        "0.0042420420, 0.0019569960, -0.0073597680, -0.0456629220, -0.2008422000",  \
                        "0.0035422740, 0.0012016980, -0.0082175580, -0.0463861800, -0.2011587300",  \
                        "0.0032934960, 0.0009036180, -0.0086720580, -0.0471170340, -0.2017634940");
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
                    values ("0.1000691000, 0.1112493000, 0.1538302000, 0.3146474000, 0.9423337000",  \
                        "0.1136208000, 0.1249511000, 0.1679623000, 0.3293561000, 0.9573598000",  \
                        "0.1696806000, 0.1809390000, 0.2240718000, 0.3863924000, 1.0154010000",  \
                        "0.3483155000, 0.3624510000, 0.4104118000, 0.5716700000, 1.2016190000",  \
                        "0.7222125000, 0.7488271000, 0.8398855000, 1.0904090000, 1.7367330000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0782850300, 0.0873222000, 0.1218020000, 0.2546014000, 0.7812768000",  \
                        "0.0864275600, 0.0956928400, 0.1307100000, 0.2640635000, 0.7909919000",  \
                        "0.1080590000, 0.1180761000, 0.1542963000, 0.2889248000, 0.8166564000",  \
                        "0.1423708000, 0.1558626000, 0.2023982000, 0.3533386000, 0.8849649000",  \
                        "0.1380000000, 0.1632883000, 0.2466681000, 0.4704039000, 1.0711520000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0944070200, 0.1076716000, 0.1602550000, 0.3701335000, 1.2128250000",  \
                        "0.0942640400, 0.1075647000, 0.1602078000, 0.3701275000, 1.2128310000",  \
                        "0.0923332000, 0.1057636000, 0.1595863000, 0.3700878000, 1.2128270000",  \
                        "0.1366403000, 0.1465533000, 0.1843316000, 0.3711309000, 1.2128080000",  \
                        "0.2646847000, 0.2826880000, 0.3417874000, 0.5010035000, 1.2175990000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0560253600, 0.0670336200, 0.1110036000, 0.2872544000, 0.9927364000",  \
                        "0.0560713200, 0.0670669000, 0.1110078000, 0.2872513000, 0.9927235000",  \
                        "0.0602689900, 0.0705771900, 0.1128046000, 0.2873388000, 0.9927364000",  \
                        "0.0879570900, 0.0986743600, 0.1403721000, 0.3032888000, 0.9928145000",  \
                        "0.1771634000, 0.1914668000, 0.2417621000, 0.4059698000, 1.0395350000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0330283800, 0.0355140000, 0.0453704400, 0.0844855200, 0.2403108000",  \
                        "0.0324126000, 0.0349381800, 0.0449098200, 0.0841797000, 0.2400894000",  \
                        "0.0316283400, 0.0341497800, 0.0441691200, 0.0836771400, 0.2398482000",  \
                        "0.0312368400, 0.0337102200, 0.0435970800, 0.0830016000, 0.2394234000",  \
                        "0.0317048400, 0.0341242200, 0.0438314400, 0.0828235800, 0.2389266000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056250000, 0.0032480640, -0.0063791820, -0.0451896840, -0.2006835480",  \
                        "0.0051181200, 0.0028078380, -0.0066574080, -0.0452962980, -0.2007119700",  \
                        "0.0042382080, 0.0019549800, -0.0073564740, -0.0456515280, -0.2008258740",  \
                        "0.0035410680, 0.0012008700, -0.0082166580, -0.0463795920, -0.2011449960",  \
                        "0.0033292260, 0.0009364860, -0.0086462100, -0.0471001860, -0.2017496700");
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
                    values ("0.0822892100, 0.0929726200, 0.1340341000, 0.2923328000, 0.9179981000",  \
                        "0.0961334700, 0.1070180000, 0.1487198000, 0.3079088000, 0.9340563000",  \
                        "0.1522976000, 0.1630141000, 0.2047061000, 0.3649881000, 0.9924410000",  \
                        "0.3190195000, 0.3351496000, 0.3883323000, 0.5499153000, 1.1784560000",  \
                        "0.6578681000, 0.6889928000, 0.7920416000, 1.0606920000, 1.7130620000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0657938300, 0.0746661000, 0.1088592000, 0.2415784000, 0.7682716000",  \
                        "0.0742900600, 0.0833605400, 0.1180494000, 0.2513093000, 0.7782536000",  \
                        "0.1007466000, 0.1108983000, 0.1471747000, 0.2816552000, 0.8094292000",  \
                        "0.1440543000, 0.1605455000, 0.2151991000, 0.3739025000, 0.9056873000",  \
                        "0.1488785000, 0.1801048000, 0.2816576000, 0.5466030000, 1.1770950000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0759560200, 0.0891490900, 0.1417907000, 0.3522803000, 1.1950460000",  \
                        "0.0758698700, 0.0890888600, 0.1417662000, 0.3522771000, 1.1950500000",  \
                        "0.0764695900, 0.0888469900, 0.1414212000, 0.3522590000, 1.1950470000",  \
                        "0.1297031000, 0.1401271000, 0.1759133000, 0.3552163000, 1.1950440000",  \
                        "0.2566046000, 0.2755939000, 0.3367312000, 0.4970829000, 1.2013150000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0544480900, 0.0656471300, 0.1101919000, 0.2871488000, 0.9927392000",  \
                        "0.0543037300, 0.0655373900, 0.1101398000, 0.2871414000, 0.9927368000",  \
                        "0.0612898800, 0.0710292500, 0.1125819000, 0.2871330000, 0.9927357000",  \
                        "0.1030094000, 0.1144230000, 0.1559993000, 0.3085232000, 0.9927533000",  \
                        "0.2065304000, 0.2237879000, 0.2820440000, 0.4552875000, 1.0514220000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0257965200, 0.0283059000, 0.0381810600, 0.0772266600, 0.2328858000",  \
                        "0.0252253800, 0.0277891200, 0.0378372600, 0.0771222600, 0.2329110000",  \
                        "0.0244402200, 0.0269767800, 0.0370436400, 0.0766195200, 0.2327490000",  \
                        "0.0240750000, 0.0265455000, 0.0364255200, 0.0758311200, 0.2322666000",  \
                        "0.0245005200, 0.0269105400, 0.0365929200, 0.0755425800, 0.2316240000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0056075760, 0.0032330340, -0.0063897120, -0.0451965420, -0.2006890020",  \
                        "0.0051035760, 0.0027946260, -0.0066675780, -0.0453030300, -0.2007169740",  \
                        "0.0042244020, 0.0019419120, -0.0073674000, -0.0456589980, -0.2008310940",  \
                        "0.0035418960, 0.0012001680, -0.0082204920, -0.0463856040, -0.2011503420",  \
                        "0.0034228080, 0.0010216800, -0.0085828320, -0.0470698740, -0.2017436220");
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
                    values ("0.0634685100, 0.0742230700, 0.1150236000, 0.2725749000, 0.8978213000",  \
                        "0.0770160300, 0.0879249200, 0.1295179000, 0.2883043000, 0.9142180000",  \
                        "0.1336103000, 0.1440739000, 0.1853058000, 0.3451984000, 0.9726397000",  \
                        "0.2828395000, 0.3025967000, 0.3640573000, 0.5298416000, 1.1584520000",  \
                        "0.5825158000, 0.6212166000, 0.7418715000, 1.0323390000, 1.6926130000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0497788200, 0.0582063100, 0.0915523600, 0.2240013000, 0.7507391000",  \
                        "0.0587466800, 0.0673084600, 0.1010980000, 0.2341351000, 0.7611607000",  \
                        "0.0932442100, 0.1036956000, 0.1383773000, 0.2716800000, 0.7995157000",  \
                        "0.1385575000, 0.1582347000, 0.2223541000, 0.3924824000, 0.9205604000",  \
                        "0.1455835000, 0.1817062000, 0.2986492000, 0.6015306000, 1.2693000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0600936500, 0.0732641600, 0.1259722000, 0.3367149000, 1.1795440000",  \
                        "0.0600355700, 0.0732340700, 0.1259635000, 0.3367176000, 1.1795540000",  \
                        "0.0648894600, 0.0759521500, 0.1257758000, 0.3367123000, 1.1795480000",  \
                        "0.1246229000, 0.1353674000, 0.1705431000, 0.3417256000, 1.1795520000",  \
                        "0.2504770000, 0.2702889000, 0.3327753000, 0.4940954000, 1.1871780000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505236800, 0.0620673300, 0.1078998000, 0.2868227000, 0.9927243000",  \
                        "0.0497504900, 0.0614909100, 0.1076626000, 0.2867980000, 0.9927331000",  \
                        "0.0642200100, 0.0725540700, 0.1108982000, 0.2862385000, 0.9927391000",  \
                        "0.1184822000, 0.1315352000, 0.1760702000, 0.3193155000, 0.9926753000",  \
                        "0.2330281000, 0.2552886000, 0.3264125000, 0.5183820000, 1.0811470000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0194074200, 0.0220114800, 0.0320212800, 0.0711082800, 0.2266992000",  \
                        "0.0187277400, 0.0213750000, 0.0316011600, 0.0710199000, 0.2267874000",  \
                        "0.0180248400, 0.0205902000, 0.0307436400, 0.0704611800, 0.2266308000",  \
                        "0.0177696000, 0.0202422600, 0.0301343400, 0.0695878200, 0.2260944000",  \
                        "0.0182149200, 0.0206132400, 0.0302740200, 0.0692134200, 0.2253312000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055366560, 0.0031749120, -0.0064264320, -0.0452184660, -0.2007057240",  \
                        "0.0049634280, 0.0026740620, -0.0067443840, -0.0453396600, -0.2007376560",  \
                        "0.0040210200, 0.0017489880, -0.0075200220, -0.0457386660, -0.2008656000",  \
                        "0.0034311960, 0.0010749060, -0.0083686860, -0.0465122880, -0.2012132700",  \
                        "0.0037269180, 0.0012816000, -0.0084412440, -0.0470888460, -0.2018106900");
                }
            }
        }
    }
}
