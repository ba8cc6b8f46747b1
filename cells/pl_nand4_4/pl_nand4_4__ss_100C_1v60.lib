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
        cell_leakage_power : 1.0115933e-02;
        leakage_power () {
            value : 5.4132802e-03;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 1.1445847e-02;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 5.4916539e-03;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 1.8631766e-02;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 5.4138113e-03;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 1.1606885e-02;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 5.5233356e-03;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 2.8608319e-02;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 5.4132950e-03;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 1.1450242e-02;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 5.4923605e-03;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 1.9435908e-02;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 5.4143292e-03;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 1.1797280e-02;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 5.5792009e-03;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 5.1374081e-03;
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
            capacitance : 0.0047203094;
            rise_capacitance : 0.0048851437;
            fall_capacitance : 0.0045554750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0044050906;
            rise_capacitance : 0.0045495438;
            fall_capacitance : 0.0042606375;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0040977656;
            rise_capacitance : 0.0041728125;
            fall_capacitance : 0.0040227187;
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
                    values ("0.1711917000, 0.1884745000, 0.2536658000, 0.4941007000, 1.4134240000",  \
                        "0.1844948000, 0.2018220000, 0.2672148000, 0.5079171000, 1.4273770000",  \
                        "0.2419444000, 0.2593771000, 0.3251142000, 0.5667154000, 1.4869930000",  \
                        "0.4349847000, 0.4513638000, 0.5158552000, 0.7580164000, 1.6804360000",  \
                        "0.9212283000, 0.9484808000, 1.0427470000, 1.3101470000, 2.2330850000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1441309000, 0.1584944000, 0.2140206000, 0.4305515000, 1.2917150000",  \
                        "0.1542039000, 0.1688184000, 0.2249439000, 0.4420892000, 1.3035120000",  \
                        "0.1815875000, 0.1965491000, 0.2537036000, 0.4723175000, 1.3346190000",  \
                        "0.2371974000, 0.2538065000, 0.3158740000, 0.5399881000, 1.4041870000",  \
                        "0.3073805000, 0.3296728000, 0.4085018000, 0.6703892000, 1.5631870000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1692943000, 0.1886399000, 0.2649209000, 0.5672113000, 1.7804980000",  \
                        "0.1691056000, 0.1884774000, 0.2648200000, 0.5672254000, 1.7805290000",  \
                        "0.1673267000, 0.1871516000, 0.2643120000, 0.5671854000, 1.7805440000",  \
                        "0.1736557000, 0.1910582000, 0.2627403000, 0.5666783000, 1.7805410000",  \
                        "0.3114799000, 0.3306048000, 0.3944214000, 0.6182983000, 1.7805220000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0949762500, 0.1127479000, 0.1840058000, 0.4700665000, 1.6140120000",  \
                        "0.0951085900, 0.1128420000, 0.1840321000, 0.4700795000, 1.6140170000",  \
                        "0.0956173000, 0.1132414000, 0.1841910000, 0.4700869000, 1.6140250000",  \
                        "0.1094242000, 0.1270849000, 0.1965518000, 0.4736697000, 1.6140250000",  \
                        "0.1576802000, 0.1763309000, 0.2492922000, 0.5298836000, 1.6279950000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0312246400, 0.0333113600, 0.0414561600, 0.0728763200, 0.1959696000",  \
                        "0.0308460800, 0.0329372800, 0.0411024000, 0.0725451200, 0.1956496000",  \
                        "0.0305238400, 0.0326107200, 0.0407772800, 0.0723105600, 0.1955184000",  \
                        "0.0304360000, 0.0324768000, 0.0405483200, 0.0720904000, 0.1955680000",  \
                        "0.0310099200, 0.0329688000, 0.0408040000, 0.0720256000, 0.1956288000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055355200, 0.0036406560, -0.0039980640, -0.0346921120, -0.1575653280",  \
                        "0.0052704480, 0.0034154400, -0.0041346560, -0.0347397920, -0.1575736640",  \
                        "0.0047096480, 0.0028903520, -0.0045288000, -0.0349209920, -0.1576293440",  \
                        "0.0041058240, 0.0022662560, -0.0051541760, -0.0353513920, -0.1577940480",  \
                        "0.0037654400, 0.0018905280, -0.0056358720, -0.0359376160, -0.1581597760");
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
                    values ("0.1478068000, 0.1640343000, 0.2259608000, 0.4601455000, 1.3734740000",  \
                        "0.1617862000, 0.1781643000, 0.2404735000, 0.4751482000, 1.3887180000",  \
                        "0.2187293000, 0.2352171000, 0.2980978000, 0.5341646000, 1.4489440000",  \
                        "0.4110637000, 0.4266775000, 0.4880175000, 0.7247244000, 1.6421450000",  \
                        "0.8609370000, 0.8912762000, 0.9944904000, 1.2758830000, 2.1939890000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1321756000, 0.1465280000, 0.2020544000, 0.4186099000, 1.2797940000",  \
                        "0.1422667000, 0.1568797000, 0.2130038000, 0.4301807000, 1.2916170000",  \
                        "0.1718759000, 0.1868121000, 0.2439769000, 0.4626158000, 1.3249390000",  \
                        "0.2358109000, 0.2534385000, 0.3181580000, 0.5442299000, 1.4085550000",  \
                        "0.3220398000, 0.3501766000, 0.4454732000, 0.7303449000, 1.6302630000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1404019000, 0.1594395000, 0.2351175000, 0.5375726000, 1.7513550000",  \
                        "0.1403457000, 0.1593946000, 0.2350908000, 0.5375940000, 1.7513770000",  \
                        "0.1391734000, 0.1585410000, 0.2347957000, 0.5375813000, 1.7513830000",  \
                        "0.1578088000, 0.1732120000, 0.2394141000, 0.5373463000, 1.7513860000",  \
                        "0.3033975000, 0.3231368000, 0.3884165000, 0.6026152000, 1.7513800000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0946643700, 0.1124884000, 0.1838793000, 0.4700578000, 1.6140120000",  \
                        "0.0947572100, 0.1125509000, 0.1838929000, 0.4700697000, 1.6140170000",  \
                        "0.0952036500, 0.1128989000, 0.1840441000, 0.4700779000, 1.6140240000",  \
                        "0.1166857000, 0.1342833000, 0.2027290000, 0.4751711000, 1.6140240000",  \
                        "0.1973100000, 0.2169491000, 0.2894868000, 0.5554423000, 1.6296670000");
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
                        "0.0246113600, 0.0266065600, 0.0345435200, 0.0658529600, 0.1890784000",  \
                        "0.0248219200, 0.0267627200, 0.0345316800, 0.0655820800, 0.1889920000");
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
                    values ("0.1218519000, 0.1372065000, 0.1966118000, 0.4266821000, 1.3365120000",  \
                        "0.1364747000, 0.1520912000, 0.2121930000, 0.4430795000, 1.3533010000",  \
                        "0.1934088000, 0.2091111000, 0.2698511000, 0.5025426000, 1.4143170000",  \
                        "0.3810645000, 0.3987974000, 0.4595457000, 0.6927252000, 1.6074370000",  \
                        "0.7907764000, 0.8259802000, 0.9421669000, 1.2431280000, 2.1587370000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1111154000, 0.1253536000, 0.1807331000, 0.3972998000, 1.2584990000",  \
                        "0.1211350000, 0.1356272000, 0.1915577000, 0.4087260000, 1.2701810000",  \
                        "0.1538511000, 0.1685701000, 0.2253943000, 0.4440083000, 1.3063440000",  \
                        "0.2320893000, 0.2516803000, 0.3205394000, 0.5481827000, 1.4127830000",  \
                        "0.3326550000, 0.3684852000, 0.4867920000, 0.8084549000, 1.7151090000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1145371000, 0.1334777000, 0.2092086000, 0.5123158000, 1.7259030000",  \
                        "0.1145050000, 0.1334528000, 0.2091931000, 0.5123310000, 1.7259150000",  \
                        "0.1137751000, 0.1329709000, 0.2090465000, 0.5123241000, 1.7259190000",  \
                        "0.1478264000, 0.1609826000, 0.2211584000, 0.5122235000, 1.7259180000",  \
                        "0.2984597000, 0.3187776000, 0.3851195000, 0.5908065000, 1.7259160000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0933144000, 0.1113597000, 0.1833229000, 0.4700185000, 1.6140120000",  \
                        "0.0932634800, 0.1113141000, 0.1832946000, 0.4700282000, 1.6140170000",  \
                        "0.0940430900, 0.1114660000, 0.1831162000, 0.4700199000, 1.6140260000",  \
                        "0.1293947000, 0.1463361000, 0.2109341000, 0.4757461000, 1.6140260000",  \
                        "0.2416782000, 0.2636860000, 0.3403425000, 0.5922020000, 1.6285410000");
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
                        "0.0196228800, 0.0216424000, 0.0296129600, 0.0607451200, 0.1834128000",  \
                        "0.0191937600, 0.0211721600, 0.0290588800, 0.0602835200, 0.1833920000",  \
                        "0.0192398400, 0.0211718400, 0.0289104000, 0.0598820800, 0.1832032000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055378720, 0.0036455520, -0.0039889280, -0.0346807680, -0.1575532640",  \
                        "0.0052671200, 0.0034130240, -0.0041308960, -0.0347318560, -0.1575636640",  \
                        "0.0046979680, 0.0028799200, -0.0045339680, -0.0349164320, -0.1576185920",  \
                        "0.0040928160, 0.0022540320, -0.0051633280, -0.0353556000, -0.1577868480",  \
                        "0.0037847520, 0.0019070880, -0.0056262400, -0.0359351360, -0.1581535040");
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
                    values ("0.0940833300, 0.1092723000, 0.1678248000, 0.3964257000, 1.3052880000",  \
                        "0.1081637000, 0.1237271000, 0.1834014000, 0.4132647000, 1.3227320000",  \
                        "0.1650584000, 0.1805140000, 0.2406375000, 0.4725718000, 1.3838610000",  \
                        "0.3415214000, 0.3630744000, 0.4303162000, 0.6623865000, 1.5767610000",  \
                        "0.7046623000, 0.7485051000, 0.8848099000, 1.2107730000, 2.1276070000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0825546000, 0.0962934800, 0.1509016000, 0.3673771000, 1.2286350000",  \
                        "0.0919896300, 0.1059648000, 0.1611574000, 0.3783006000, 1.2398550000",  \
                        "0.1321731000, 0.1455908000, 0.2007206000, 0.4192254000, 1.2817480000",  \
                        "0.2232426000, 0.2466325000, 0.3236852000, 0.5489698000, 1.4130780000",  \
                        "0.3242559000, 0.3678113000, 0.5094159000, 0.8790645000, 1.7886470000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0918989400, 0.1107876000, 0.1865540000, 0.4898252000, 1.7031080000",  \
                        "0.0918815000, 0.1107754000, 0.1865447000, 0.4898481000, 1.7031090000",  \
                        "0.0913645300, 0.1104441000, 0.1864945000, 0.4898446000, 1.7031060000",  \
                        "0.1441467000, 0.1550306000, 0.2074290000, 0.4898164000, 1.7031080000",  \
                        "0.2971636000, 0.3174279000, 0.3834101000, 0.5809752000, 1.7031040000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0880945900, 0.1068417000, 0.1808941000, 0.4698327000, 1.6140120000",  \
                        "0.0876425900, 0.1064970000, 0.1807508000, 0.4698373000, 1.6140170000",  \
                        "0.0893218300, 0.1063383000, 0.1783015000, 0.4696882000, 1.6140240000",  \
                        "0.1490714000, 0.1660748000, 0.2261052000, 0.4740943000, 1.6140250000",  \
                        "0.2894785000, 0.3155868000, 0.4017381000, 0.6520624000, 1.6272660000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0155060800, 0.0175038400, 0.0253009600, 0.0560003200, 0.1782672000",  \
                        "0.0151297920, 0.0171865600, 0.0251564800, 0.0560411200, 0.1783952000",  \
                        "0.0145627040, 0.0166065600, 0.0246406400, 0.0558307200, 0.1784528000",  \
                        "0.0141824960, 0.0161616000, 0.0240536000, 0.0552988800, 0.1783952000",  \
                        "0.0142099200, 0.0161352000, 0.0238576000, 0.0548092800, 0.1781280000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055024960, 0.0036157120, -0.0040108480, -0.0346946880, -0.1575647840",  \
                        "0.0051864800, 0.0033444000, -0.0041737120, -0.0347552480, -0.1575784160",  \
                        "0.0045463360, 0.0027428800, -0.0046343200, -0.0349662560, -0.1576412640",  \
                        "0.0039298400, 0.0020919520, -0.0053142400, -0.0354516320, -0.1578287520",  \
                        "0.0038013920, 0.0019028640, -0.0056800800, -0.0360309280, -0.1582194240");
                }
            }
        }
    }
}
