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
        cell_leakage_power : 0.0101203450;
        leakage_power () {
            value : 0.0054192567;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0114503823;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0054988444;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0186353280;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.0054192623;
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
            value : 0.0286113813;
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
            value : 0.0055840624;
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
            capacitance : 0.0051705031;
            rise_capacitance : 0.0054219125;
            fall_capacitance : 0.0049190937;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0047203156;
            rise_capacitance : 0.0048851500;
            fall_capacitance : 0.0045554812;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0044050969;
            rise_capacitance : 0.0045495500;
            fall_capacitance : 0.0042606438;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0040977594;
            rise_capacitance : 0.0041728063;
            fall_capacitance : 0.0040227125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.1058290000;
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
                    values ("0.1711914000, 0.1884742000, 0.2536656000, 0.4941008000, 1.4134250000",  \
                        "0.1844945000, 0.2018217000, 0.2672145000, 0.5079173000, 1.4273760000",  \
                        "0.2419447000, 0.2593778000, 0.3251162000, 0.5667151000, 1.4869930000",  \
                        "0.4349846000, 0.4513638000, 0.5158563000, 0.7580166000, 1.6804390000",  \
                        "0.9212278000, 0.9484804000, 1.0427470000, 1.3101480000, 2.2330840000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1441307000, 0.1584942000, 0.2140204000, 0.4305513000, 1.2917150000",  \
                        "0.1542037000, 0.1688181000, 0.2249437000, 0.4420890000, 1.3035120000",  \
                        "0.1815873000, 0.1965489000, 0.2537034000, 0.4723172000, 1.3346190000",  \
                        "0.2371971000, 0.2538062000, 0.3158737000, 0.5399879000, 1.4041860000",  \
                        "0.3073802000, 0.3296724000, 0.4085015000, 0.6703890000, 1.5631860000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1692940000, 0.1886396000, 0.2649207000, 0.5672110000, 1.7804980000",  \
                        "0.1691053000, 0.1884771000, 0.2648197000, 0.5672251000, 1.7805290000",  \
                        "0.1673266000, 0.1871515000, 0.2643119000, 0.5671851000, 1.7805440000",  \
                        "0.1736554000, 0.1910578000, 0.2627399000, 0.5666780000, 1.7805410000",  \
                        "0.3114796000, 0.3306045000, 0.3944211000, 0.6182969000, 1.7805220000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0949759700, 0.1127476000, 0.1840055000, 0.4700663000, 1.6140120000",  \
                        "0.0951083100, 0.1128417000, 0.1840318000, 0.4700792000, 1.6140160000",  \
                        "0.0956170200, 0.1132411000, 0.1841907000, 0.4700866000, 1.6140240000",  \
                        "0.1094239000, 0.1270846000, 0.1965515000, 0.4736695000, 1.6140250000",  \
                        "0.1576799000, 0.1763306000, 0.2492920000, 0.5298833000, 1.6279940000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0312246400, 0.0333113600, 0.0414561600, 0.0728763200, 0.1959696000",  \
                        "0.0308459200, 0.0329371200, 0.0411024000, 0.0725451200, 0.1956496000",  \
                        "0.0305238400, 0.0326108800, 0.0407772800, 0.0723105600, 0.1955184000",  \
                        "0.0304360000, 0.0324768000, 0.0405483200, 0.0720904000, 0.1955680000",  \
                        "0.0310097600, 0.0329688000, 0.0408040000, 0.0720256000, 0.1956288000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055355200, 0.0036406400, -0.0039980640, -0.0346921120, -0.1575653280",  \
                        "0.0052704320, 0.0034154400, -0.0041346560, -0.0347397920, -0.1575736640",  \
                        "0.0047096480, 0.0028903520, -0.0045288000, -0.0349209920, -0.1576293440",  \
                        "0.0041058240, 0.0022662560, -0.0051541920, -0.0353513920, -0.1577940480",  \
                        "0.0037654240, 0.0018905280, -0.0056358720, -0.0359376160, -0.1581597760");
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
                    values ("0.1478065000, 0.1640341000, 0.2259606000, 0.4601456000, 1.3734740000",  \
                        "0.1617860000, 0.1781640000, 0.2404733000, 0.4751481000, 1.3887180000",  \
                        "0.2187297000, 0.2352178000, 0.2980976000, 0.5341646000, 1.4489440000",  \
                        "0.4110635000, 0.4266774000, 0.4880173000, 0.7247242000, 1.6421460000",  \
                        "0.8609365000, 0.8912757000, 0.9944900000, 1.2758830000, 2.1939890000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1321754000, 0.1465278000, 0.2020542000, 0.4186097000, 1.2797940000",  \
                        "0.1422664000, 0.1568795000, 0.2130036000, 0.4301805000, 1.2916160000",  \
                        "0.1718756000, 0.1868119000, 0.2439766000, 0.4626156000, 1.3249380000",  \
                        "0.2358107000, 0.2534382000, 0.3181577000, 0.5442297000, 1.4085540000",  \
                        "0.3220394000, 0.3501762000, 0.4454729000, 0.7303446000, 1.6302630000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1404016000, 0.1594392000, 0.2351172000, 0.5375723000, 1.7513540000",  \
                        "0.1403454000, 0.1593943000, 0.2350905000, 0.5375937000, 1.7513770000",  \
                        "0.1391732000, 0.1585408000, 0.2347954000, 0.5375811000, 1.7513830000",  \
                        "0.1578085000, 0.1732117000, 0.2394139000, 0.5373460000, 1.7513850000",  \
                        "0.3033972000, 0.3231365000, 0.3884163000, 0.6026150000, 1.7513800000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0946640900, 0.1124882000, 0.1838790000, 0.4700575000, 1.6140120000",  \
                        "0.0947569300, 0.1125506000, 0.1838927000, 0.4700694000, 1.6140170000",  \
                        "0.0952033800, 0.1128986000, 0.1840438000, 0.4700776000, 1.6140240000",  \
                        "0.1166854000, 0.1342831000, 0.2027288000, 0.4751708000, 1.6140230000",  \
                        "0.1973097000, 0.2169488000, 0.2894865000, 0.5554421000, 1.6296670000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0257812800, 0.0277801600, 0.0356630400, 0.0666388800, 0.1892832000",  \
                        "0.0254507200, 0.0274728000, 0.0354132800, 0.0664545600, 0.1891312000",  \
                        "0.0249632000, 0.0269937600, 0.0350009600, 0.0662281600, 0.1890768000",  \
                        "0.0246112000, 0.0266064000, 0.0345435200, 0.0658528000, 0.1890784000",  \
                        "0.0248217600, 0.0267625600, 0.0345316800, 0.0655819200, 0.1889920000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055455840, 0.0036518880, -0.0039839680, -0.0346772000, -0.1575499680",  \
                        "0.0052776000, 0.0034226400, -0.0041245120, -0.0347269120, -0.1575599520",  \
                        "0.0047085440, 0.0028905600, -0.0045245760, -0.0349106080, -0.1576151840",  \
                        "0.0041026560, 0.0022638560, -0.0051543200, -0.0353481760, -0.1577820320",  \
                        "0.0037686080, 0.0018933760, -0.0056337760, -0.0359347360, -0.1581508160");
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
                    values ("0.1218517000, 0.1372062000, 0.1966116000, 0.4266818000, 1.3365110000",  \
                        "0.1364745000, 0.1520910000, 0.2121928000, 0.4430793000, 1.3533010000",  \
                        "0.1934093000, 0.2091118000, 0.2698509000, 0.5025424000, 1.4143170000",  \
                        "0.3810643000, 0.3987973000, 0.4595455000, 0.6927250000, 1.6074370000",  \
                        "0.7907758000, 0.8259796000, 0.9421666000, 1.2431280000, 2.1587370000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1111151000, 0.1253533000, 0.1807329000, 0.3972995000, 1.2584990000",  \
                        "0.1211347000, 0.1356270000, 0.1915574000, 0.4087258000, 1.2701800000",  \
                        "0.1538508000, 0.1685699000, 0.2253941000, 0.4440081000, 1.3063440000",  \
                        "0.2320890000, 0.2516800000, 0.3205391000, 0.5481825000, 1.4127830000",  \
                        "0.3326544000, 0.3684846000, 0.4867916000, 0.8084546000, 1.7151090000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1145368000, 0.1334774000, 0.2092083000, 0.5123155000, 1.7259030000",  \
                        "0.1145047000, 0.1334526000, 0.2091928000, 0.5123307000, 1.7259140000",  \
                        "0.1137749000, 0.1329707000, 0.2090463000, 0.5123239000, 1.7259190000",  \
                        "0.1478261000, 0.1609823000, 0.2211581000, 0.5122233000, 1.7259180000",  \
                        "0.2984593000, 0.3187773000, 0.3851193000, 0.5908062000, 1.7259160000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0933141100, 0.1113594000, 0.1833226000, 0.4700182000, 1.6140120000",  \
                        "0.0932632000, 0.1113138000, 0.1832943000, 0.4700279000, 1.6140160000",  \
                        "0.0940428200, 0.1114657000, 0.1831159000, 0.4700196000, 1.6140260000",  \
                        "0.1293945000, 0.1463358000, 0.2109339000, 0.4757459000, 1.6140250000",  \
                        "0.2416779000, 0.2636856000, 0.3403422000, 0.5922017000, 1.6285400000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0204369600, 0.0224044800, 0.0301758400, 0.0609297600, 0.1833136000",  \
                        "0.0201620800, 0.0221688000, 0.0300528000, 0.0609240000, 0.1833648000",  \
                        "0.0196228800, 0.0216424000, 0.0296129600, 0.0607449600, 0.1834128000",  \
                        "0.0191936000, 0.0211721600, 0.0290588800, 0.0602833600, 0.1833920000",  \
                        "0.0192396800, 0.0211718400, 0.0289102400, 0.0598819200, 0.1832032000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055378720, 0.0036455520, -0.0039889280, -0.0346807680, -0.1575532640",  \
                        "0.0052671200, 0.0034130240, -0.0041308960, -0.0347318560, -0.1575636640",  \
                        "0.0046979680, 0.0028799200, -0.0045339680, -0.0349164320, -0.1576185920",  \
                        "0.0040928160, 0.0022540320, -0.0051633280, -0.0353556000, -0.1577868480",  \
                        "0.0037847520, 0.0019070720, -0.0056262400, -0.0359351360, -0.1581535040");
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
                    values ("0.0940792200, 0.1092590000, 0.1678221000, 0.3964255000, 1.3052880000",  \
                        "0.1081634000, 0.1237269000, 0.1834011000, 0.4132645000, 1.3227320000",  \
                        "0.1650595000, 0.1805140000, 0.2406373000, 0.4725716000, 1.3838600000",  \
                        "0.3415213000, 0.3630741000, 0.4303162000, 0.6623863000, 1.5767610000",  \
                        "0.7046616000, 0.7485045000, 0.8848095000, 1.2107730000, 2.1276090000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0825543900, 0.0962932600, 0.1509048000, 0.3673769000, 1.2286340000",  \
                        "0.0919894100, 0.1059646000, 0.1611572000, 0.3783004000, 1.2398550000",  \
                        "0.1321729000, 0.1455906000, 0.2007204000, 0.4192252000, 1.2817480000",  \
                        "0.2232422000, 0.2466321000, 0.3236849000, 0.5489695000, 1.4130770000",  \
                        "0.3242552000, 0.3678106000, 0.5094155000, 0.8790643000, 1.7886470000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0918986300, 0.1107873000, 0.1865537000, 0.4898249000, 1.7031070000",  \
                        "0.0918812100, 0.1107751000, 0.1865444000, 0.4898478000, 1.7031090000",  \
                        "0.0913642600, 0.1104438000, 0.1864942000, 0.4898443000, 1.7031050000",  \
                        "0.1441462000, 0.1550304000, 0.2074287000, 0.4898161000, 1.7031080000",  \
                        "0.2971633000, 0.3174276000, 0.3834099000, 0.5809749000, 1.7031040000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0880943000, 0.1068414000, 0.1808938000, 0.4698324000, 1.6140120000",  \
                        "0.0876422900, 0.1064967000, 0.1807505000, 0.4698370000, 1.6140170000",  \
                        "0.0893215700, 0.1063380000, 0.1783013000, 0.4696879000, 1.6140240000",  \
                        "0.1490711000, 0.1660746000, 0.2261050000, 0.4740940000, 1.6140240000",  \
                        "0.2894781000, 0.3155864000, 0.4017378000, 0.6520622000, 1.6272660000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0155062400, 0.0175067200, 0.0253040000, 0.0560003200, 0.1782656000",  \
                        "0.0151297440, 0.0171864000, 0.0251564800, 0.0560411200, 0.1783952000",  \
                        "0.0145628160, 0.0166065600, 0.0246406400, 0.0558307200, 0.1784528000",  \
                        "0.0141824480, 0.0161616000, 0.0240536000, 0.0552988800, 0.1783952000",  \
                        "0.0142098720, 0.0161350400, 0.0238574400, 0.0548092800, 0.1781280000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055024960, 0.0036157120, -0.0040100640, -0.0346946880, -0.1575647840",  \
                        "0.0051864800, 0.0033444000, -0.0041737120, -0.0347552480, -0.1575784160",  \
                        "0.0045463360, 0.0027428800, -0.0046343200, -0.0349662560, -0.1576412640",  \
                        "0.0039298400, 0.0020919520, -0.0053142560, -0.0354516320, -0.1578287520",  \
                        "0.0038013920, 0.0019028640, -0.0056800800, -0.0360309280, -0.1582194240");
                }
            }
        }
    }
}
