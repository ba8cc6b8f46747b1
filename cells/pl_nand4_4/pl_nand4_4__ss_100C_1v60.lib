library ("pl_nand4_4__ss_100C_1v60") {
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
    cell ("pl_nand4_4") {
        area : 25.0240000000;
        cell_footprint : "pl_nand4";
        cell_leakage_power : 0.0101199962;
        leakage_power () {
            value : 0.0054192567;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0114560667;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0054931601;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0186353280;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.0054135779;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0116152532;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.0055272786;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.0286113799;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.0054135779;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0114560889;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0054931712;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0194425642;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.0054192748;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0118027019;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.0055841679;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.0051370921;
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
            capacitance : 0.0051547344;
            rise_capacitance : 0.0053989188;
            fall_capacitance : 0.0049105500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0047169750;
            rise_capacitance : 0.0048794187;
            fall_capacitance : 0.0045545312;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0044026813;
            rise_capacitance : 0.0045469375;
            fall_capacitance : 0.0042584250;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0040932719;
            rise_capacitance : 0.0041687687;
            fall_capacitance : 0.0040177750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.1055570000;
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
                    values ("0.1705935000, 0.1879665000, 0.2533762000, 0.4941848000, 1.4143550000",  \
                        "0.1838546000, 0.2012712000, 0.2668876000, 0.5079680000, 1.4282770000",  \
                        "0.2412255000, 0.2587518000, 0.3247244000, 0.5667286000, 1.4878840000",  \
                        "0.4342503000, 0.4506896000, 0.5153827000, 0.7579746000, 1.6813670000",  \
                        "0.9196648000, 0.9470945000, 1.0418280000, 1.3099880000, 2.2339910000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1443371000, 0.1588494000, 0.2148373000, 0.4328947000, 1.2999420000",  \
                        "0.1543905000, 0.1691594000, 0.2257551000, 0.4444183000, 1.3117220000",  \
                        "0.1818344000, 0.1969621000, 0.2546116000, 0.4747527000, 1.3429220000",  \
                        "0.2375722000, 0.2543674000, 0.3169837000, 0.5426661000, 1.4127260000",  \
                        "0.3078804000, 0.3304562000, 0.4100548000, 0.6737567000, 1.5722610000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1681275000, 0.1875436000, 0.2640725000, 0.5673556000, 1.7849480000",  \
                        "0.1679388000, 0.1873810000, 0.2639715000, 0.5673773000, 1.7849790000",  \
                        "0.1661468000, 0.1860472000, 0.2634631000, 0.5673359000, 1.7849930000",  \
                        "0.1726127000, 0.1900675000, 0.2619535000, 0.5668381000, 1.7849910000",  \
                        "0.3101018000, 0.3294042000, 0.3937294000, 0.6186146000, 1.7849730000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0946032500, 0.1124745000, 0.1842105000, 0.4723640000, 1.6247810000",  \
                        "0.0947390900, 0.1125707000, 0.1842369000, 0.4723771000, 1.6247860000",  \
                        "0.0952600500, 0.1129791000, 0.1843985000, 0.4723841000, 1.6247960000",  \
                        "0.1090930000, 0.1268536000, 0.1967774000, 0.4759446000, 1.6247940000",  \
                        "0.1576020000, 0.1763505000, 0.2497448000, 0.5321660000, 1.6385550000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0311408000, 0.0332272000, 0.0413688000, 0.0727737600, 0.1958000000",  \
                        "0.0307577600, 0.0328488000, 0.0410118400, 0.0724417600, 0.1954800000",  \
                        "0.0304262400, 0.0325132800, 0.0406795200, 0.0722044800, 0.1953504000",  \
                        "0.0303292800, 0.0323699200, 0.0404414400, 0.0719819200, 0.1954144000",  \
                        "0.0308998400, 0.0328587200, 0.0406934400, 0.0719140800, 0.1954960000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0053861120, 0.0034903840, -0.0041517920, -0.0348506720, -0.1577260800",  \
                        "0.0051188320, 0.0032640320, -0.0042887840, -0.0349003200, -0.1577377920",  \
                        "0.0045580640, 0.0027393920, -0.0046804000, -0.0350790720, -0.1577931200",  \
                        "0.0039571840, 0.0021179840, -0.0053019360, -0.0355028320, -0.1579544480",  \
                        "0.0036192800, 0.0017445760, -0.0057813600, -0.0360838080, -0.1583134240");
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
                    values ("0.1471117000, 0.1634195000, 0.2255406000, 0.4600610000, 1.3742190000",  \
                        "0.1610910000, 0.1775516000, 0.2400639000, 0.4750793000, 1.3894810000",  \
                        "0.2180094000, 0.2345821000, 0.2976707000, 0.5341051000, 1.4497400000",  \
                        "0.4102887000, 0.4260344000, 0.4875389000, 0.7246358000, 1.6429980000",  \
                        "0.8591576000, 0.8897035000, 0.9934501000, 1.2756860000, 2.1948350000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1320821000, 0.1465856000, 0.2025717000, 0.4206553000, 1.2877300000",  \
                        "0.1421205000, 0.1568975000, 0.2134872000, 0.4321845000, 1.2994980000",  \
                        "0.1717136000, 0.1868184000, 0.2444747000, 0.4646452000, 1.3328390000",  \
                        "0.2356115000, 0.2534367000, 0.3187222000, 0.5463674000, 1.4165500000",  \
                        "0.3215240000, 0.3499943000, 0.4461968000, 0.7329691000, 1.6385350000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1392396000, 0.1583449000, 0.2342735000, 0.5377640000, 1.7559010000",  \
                        "0.1391832000, 0.1582999000, 0.2342471000, 0.5377913000, 1.7559230000",  \
                        "0.1380005000, 0.1574407000, 0.2339516000, 0.5377773000, 1.7559300000",  \
                        "0.1568673000, 0.1723030000, 0.2386693000, 0.5375462000, 1.7559320000",  \
                        "0.3019835000, 0.3219058000, 0.3877015000, 0.6029921000, 1.7559260000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0942858100, 0.1122107000, 0.1840816000, 0.4723551000, 1.6247810000",  \
                        "0.0943816300, 0.1122750000, 0.1840956000, 0.4723674000, 1.6247860000",  \
                        "0.0948304800, 0.1126248000, 0.1842474000, 0.4723750000, 1.6247950000",  \
                        "0.1163154000, 0.1340193000, 0.2029339000, 0.4774303000, 1.6247960000",  \
                        "0.1970127000, 0.2167991000, 0.2898636000, 0.5576487000, 1.6401680000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0256852800, 0.0276849600, 0.0355652800, 0.0665284800, 0.1891088000",  \
                        "0.0253569600, 0.0273790400, 0.0353198400, 0.0663497600, 0.1889632000",  \
                        "0.0248672000, 0.0268984000, 0.0349065600, 0.0661272000, 0.1889152000",  \
                        "0.0245112000, 0.0265065600, 0.0344443200, 0.0657531200, 0.1889344000",  \
                        "0.0247206400, 0.0266612800, 0.0344305600, 0.0654809600, 0.1888688000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0053918720, 0.0034974400, -0.0041424160, -0.0348404160, -0.1577157280",  \
                        "0.0051215040, 0.0032666720, -0.0042831680, -0.0348920480, -0.1577289600",  \
                        "0.0045516000, 0.0027346400, -0.0046805920, -0.0350733920, -0.1577831840",  \
                        "0.0039482720, 0.0021099360, -0.0053072960, -0.0355033280, -0.1579462560",  \
                        "0.0036163520, 0.0017414080, -0.0057850240, -0.0360860320, -0.1583092480");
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
                    values ("0.1211031000, 0.1365338000, 0.1961083000, 0.4264799000, 1.3371260000",  \
                        "0.1357097000, 0.1514038000, 0.2116834000, 0.4428807000, 1.3539170000",  \
                        "0.1926418000, 0.2084200000, 0.2693420000, 0.5023640000, 1.4149700000",  \
                        "0.3800832000, 0.3979797000, 0.4590114000, 0.6925411000, 1.6081560000",  \
                        "0.7885850000, 0.8240597000, 0.9409084000, 1.2428300000, 2.1594700000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1106652000, 0.1250498000, 0.1808800000, 0.3989701000, 1.2660550000",  \
                        "0.1206370000, 0.1352692000, 0.1916741000, 0.4103605000, 1.2776900000",  \
                        "0.1533237000, 0.1681981000, 0.2254995000, 0.4456355000, 1.3138400000",  \
                        "0.2313814000, 0.2511862000, 0.3206278000, 0.5498158000, 1.4202720000",  \
                        "0.3311785000, 0.3674023000, 0.4867289000, 0.8103552000, 1.7225620000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1133837000, 0.1323881000, 0.2083745000, 0.5125547000, 1.7305280000",  \
                        "0.1133501000, 0.1323619000, 0.2083581000, 0.5125745000, 1.7305400000",  \
                        "0.1126049000, 0.1318723000, 0.2082109000, 0.5125677000, 1.7305440000",  \
                        "0.1470428000, 0.1602051000, 0.2204862000, 0.5124674000, 1.7305420000",  \
                        "0.2970350000, 0.3175447000, 0.3844133000, 0.5912625000, 1.7305410000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0929046400, 0.1110561000, 0.1835128000, 0.4723154000, 1.6247810000",  \
                        "0.0928508000, 0.1110081000, 0.1834833000, 0.4723247000, 1.6247850000",  \
                        "0.0936309200, 0.1111543000, 0.1832948000, 0.4723158000, 1.6247950000",  \
                        "0.1289302000, 0.1459933000, 0.2110797000, 0.4779685000, 1.6247960000",  \
                        "0.2410061000, 0.2632065000, 0.3404804000, 0.5942067000, 1.6389950000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0203307200, 0.0222990400, 0.0300697600, 0.0608121600, 0.1831328000",  \
                        "0.0200558400, 0.0220632000, 0.0299480000, 0.0608092800, 0.1831872000",  \
                        "0.0195174400, 0.0215377600, 0.0295099200, 0.0606355200, 0.1832432000",  \
                        "0.0190886400, 0.0210673600, 0.0289550400, 0.0601784000, 0.1832400000",  \
                        "0.0191358400, 0.0210680000, 0.0288064000, 0.0597780800, 0.1830768000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0053839520, 0.0034907520, -0.0041475360, -0.0348445120, -0.1577195680",  \
                        "0.0051118560, 0.0032582880, -0.0042894560, -0.0348966560, -0.1577327520",  \
                        "0.0045427520, 0.0027255840, -0.0046887520, -0.0350787200, -0.1577868000",  \
                        "0.0039408640, 0.0021024000, -0.0053144160, -0.0355110560, -0.1579514880",  \
                        "0.0036348480, 0.0017574240, -0.0057753280, -0.0360840000, -0.1583110400");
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
                    values ("0.0931904400, 0.1084621000, 0.1671863000, 0.3960682000, 1.3057260000",  \
                        "0.1072544000, 0.1229038000, 0.1827534000, 0.4129067000, 1.3231700000",  \
                        "0.1641731000, 0.1797029000, 0.2399943000, 0.4722347000, 1.3843330000",  \
                        "0.3401143000, 0.3619127000, 0.4296725000, 0.6620590000, 1.5773010000",  \
                        "0.7016184000, 0.7459111000, 0.8831812000, 1.2103000000, 2.1281760000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0818143900, 0.0956706000, 0.1506979000, 0.3686741000, 1.2358160000",  \
                        "0.0912163200, 0.1053150000, 0.1609260000, 0.3795723000, 1.2469980000",  \
                        "0.1314380000, 0.1449388000, 0.2004654000, 0.4204748000, 1.2888600000",  \
                        "0.2219495000, 0.2456077000, 0.3233331000, 0.5501158000, 1.4200750000",  \
                        "0.3218497000, 0.3658659000, 0.5086272000, 0.8803050000, 1.7952560000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0907342200, 0.1096802000, 0.1857071000, 0.4900871000, 1.7077700000",  \
                        "0.0907164000, 0.1096680000, 0.1856976000, 0.4901093000, 1.7077700000",  \
                        "0.0902207100, 0.1093268000, 0.1856458000, 0.4901059000, 1.7077680000",  \
                        "0.1434102000, 0.1544521000, 0.2068476000, 0.4900775000, 1.7077700000",  \
                        "0.2957725000, 0.3162241000, 0.3827257000, 0.5815047000, 1.7077670000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0875373600, 0.1064068000, 0.1810115000, 0.4721249000, 1.6247810000",  \
                        "0.0870649300, 0.1060472000, 0.1808621000, 0.4721286000, 1.6247860000",  \
                        "0.0888015500, 0.1059028000, 0.1783684000, 0.4719767000, 1.6247960000",  \
                        "0.1484060000, 0.1655669000, 0.2261582000, 0.4762317000, 1.6247950000",  \
                        "0.2883019000, 0.3146787000, 0.4015389000, 0.6537095000, 1.6375950000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0153769600, 0.0173804800, 0.0251798400, 0.0558641600, 0.1780688000",  \
                        "0.0149992800, 0.0170584000, 0.0250310400, 0.0559073600, 0.1782000000",  \
                        "0.0144366240, 0.0164814400, 0.0245164800, 0.0557024000, 0.1782672000",  \
                        "0.0140607360, 0.0160401600, 0.0239328000, 0.0551769600, 0.1782272000",  \
                        "0.0140914560, 0.0160164800, 0.0237387200, 0.0546904000, 0.1779840000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0053507200, 0.0034627840, -0.0041657600, -0.0348568800, -0.1577299840",  \
                        "0.0050330880, 0.0031910240, -0.0043291520, -0.0349186240, -0.1577462880",  \
                        "0.0043939520, 0.0025912800, -0.0047862240, -0.0351266720, -0.1578082080",  \
                        "0.0037813280, 0.0019437120, -0.0054618720, -0.0356038400, -0.1579916800",  \
                        "0.0036576000, 0.0017588160, -0.0058243840, -0.0361760000, -0.1583732480");
                }
            }
        }
    }
}
