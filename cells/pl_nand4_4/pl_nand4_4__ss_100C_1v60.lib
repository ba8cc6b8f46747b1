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
            capacitance : 0.0052853699;
            rise_capacitance : 0.0055649409;
            fall_capacitance : 0.0050057989;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048390088;
            rise_capacitance : 0.0050318028;
            fall_capacitance : 0.0046462148;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0044981222;
            rise_capacitance : 0.0046455574;
            fall_capacitance : 0.0043506869;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0041822000;
            rise_capacitance : 0.0042518455;
            fall_capacitance : 0.0041125545;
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
                    values ("0.1716048000, 0.1888617000, 0.2540618000, 0.4948941000, 1.4151750000",  \
                        "0.1847343000, 0.2020548000, 0.2674837000, 0.5085841000, 1.4290370000",  \
                        "0.2419716000, 0.2594079000, 0.3251726000, 0.5670425000, 1.4883280000",  \
                        "0.4349847000, 0.4513639000, 0.5158555000, 0.7580454000, 1.6810680000",  \
                        "0.9212283000, 0.9484808000, 1.0427470000, 1.3101470000, 2.2331550000");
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
                    values ("0.1693293000, 0.1886664000, 0.2649327000, 0.5672124000, 1.7804980000",  \
                        "0.1691275000, 0.1884947000, 0.2648294000, 0.5672276000, 1.7805300000",  \
                        "0.1673309000, 0.1871553000, 0.2643147000, 0.5671864000, 1.7805450000",  \
                        "0.1736557000, 0.1910582000, 0.2627403000, 0.5666787000, 1.7805430000",  \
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
                    values ("0.0324532800, 0.0344267200, 0.0422862400, 0.0734219200, 0.1965632000",  \
                        "0.0320124800, 0.0339982400, 0.0418955200, 0.0730638400, 0.1962272000",  \
                        "0.0315636800, 0.0335611200, 0.0414899200, 0.0727569600, 0.1960352000",  \
                        "0.0312497600, 0.0332320000, 0.0411334400, 0.0724353600, 0.1959504000",  \
                        "0.0314635200, 0.0334060800, 0.0411822400, 0.0722688000, 0.1958528000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055473280, 0.0036512640, -0.0039890560, -0.0346830560, -0.1575590400",  \
                        "0.0052799360, 0.0034241280, -0.0041268800, -0.0347312960, -0.1575675040",  \
                        "0.0047133760, 0.0028939840, -0.0045247680, -0.0349147200, -0.1576237120",  \
                        "0.0041059840, 0.0022664320, -0.0051537920, -0.0353492960, -0.1577900320",  \
                        "0.0037654400, 0.0018905440, -0.0056358560, -0.0359375360, -0.1581583200");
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
                    values ("0.1480970000, 0.1643148000, 0.2262775000, 0.4608671000, 1.3751750000",  \
                        "0.1619508000, 0.1783305000, 0.2406876000, 0.4757528000, 1.3903320000",  \
                        "0.2187477000, 0.2352388000, 0.2981440000, 0.5344638000, 1.4502480000",  \
                        "0.4110637000, 0.4266775000, 0.4880178000, 0.7247532000, 1.6427810000",  \
                        "0.8609370000, 0.8912762000, 0.9944904000, 1.2758830000, 2.1940690000");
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
                    values ("0.1404237000, 0.1594556000, 0.2351236000, 0.5375731000, 1.7513550000",  \
                        "0.1403575000, 0.1594037000, 0.2350954000, 0.5375954000, 1.7513770000",  \
                        "0.1391755000, 0.1585428000, 0.2347971000, 0.5375812000, 1.7513850000",  \
                        "0.1578088000, 0.1732120000, 0.2394141000, 0.5373465000, 1.7513850000",  \
                        "0.3033975000, 0.3231368000, 0.3884165000, 0.6026157000, 1.7513800000");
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
                    values ("0.0263315200, 0.0282873600, 0.0360646400, 0.0669833600, 0.1898064000",  \
                        "0.0259692800, 0.0279512000, 0.0357923200, 0.0667771200, 0.1896400000",  \
                        "0.0254225600, 0.0274184000, 0.0353337600, 0.0664916800, 0.1895296000",  \
                        "0.0249760000, 0.0269481600, 0.0348164800, 0.0660400000, 0.1894048000",  \
                        "0.0250350400, 0.0269689600, 0.0347126400, 0.0657067200, 0.1891680000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055554880, 0.0036608960, -0.0039760160, -0.0346686400, -0.1575438080",  \
                        "0.0052855680, 0.0034300000, -0.0041176480, -0.0347189120, -0.1575539040",  \
                        "0.0047117600, 0.0028937280, -0.0045209280, -0.0349046080, -0.1576096480",  \
                        "0.0041028160, 0.0022640480, -0.0051539040, -0.0353460320, -0.1577779840",  \
                        "0.0037686240, 0.0018933920, -0.0056337600, -0.0359346240, -0.1581492000");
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
                    values ("0.1220099000, 0.1373680000, 0.1968291000, 0.4272949000, 1.3381360000",  \
                        "0.1365618000, 0.1521851000, 0.2123388000, 0.4435962000, 1.3548430000",  \
                        "0.1934183000, 0.2091235000, 0.2698830000, 0.5028029000, 1.4155730000",  \
                        "0.3810645000, 0.3987974000, 0.4595460000, 0.6927537000, 1.6080790000",  \
                        "0.7907764000, 0.8259802000, 0.9421669000, 1.2431280000, 2.1588320000");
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
                    values ("0.1145471000, 0.1334855000, 0.2092123000, 0.5123163000, 1.7259030000",  \
                        "0.1145099000, 0.1334565000, 0.2091950000, 0.5123320000, 1.7259150000",  \
                        "0.1137758000, 0.1329715000, 0.2090472000, 0.5123247000, 1.7259180000",  \
                        "0.1478264000, 0.1609826000, 0.2211583000, 0.5122236000, 1.7259190000",  \
                        "0.2984597000, 0.3187776000, 0.3851195000, 0.5908063000, 1.7259160000");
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
                    values ("0.0206172800, 0.0225755200, 0.0303273600, 0.0611376000, 0.1837792000",  \
                        "0.0203292800, 0.0223264000, 0.0301915200, 0.0611147200, 0.1838160000",  \
                        "0.0197692800, 0.0217795200, 0.0297281600, 0.0608891200, 0.1838128000",  \
                        "0.0193120000, 0.0212840000, 0.0291516800, 0.0603702400, 0.1836768000",  \
                        "0.0193155200, 0.0212449600, 0.0289742400, 0.0599312000, 0.1833472000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055451040, 0.0036522720, -0.0039825760, -0.0346730560, -0.1575472960",  \
                        "0.0052729280, 0.0034185120, -0.0041254240, -0.0347246400, -0.1575577920",  \
                        "0.0047004160, 0.0028823840, -0.0045309920, -0.0349109600, -0.1576132000",  \
                        "0.0040929920, 0.0022542240, -0.0051629120, -0.0353534080, -0.1577827680",  \
                        "0.0037847680, 0.0019070880, -0.0056262240, -0.0359349760, -0.1581516800");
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
                    values ("0.0941449100, 0.1093447000, 0.1679519000, 0.3969213000, 1.3068140000",  \
                        "0.1081949000, 0.1237659000, 0.1834857000, 0.4136820000, 1.3241830000",  \
                        "0.1650617000, 0.1805193000, 0.2406567000, 0.4727907000, 1.3850590000",  \
                        "0.3415214000, 0.3630744000, 0.4303164000, 0.6624143000, 1.5774080000",  \
                        "0.7046623000, 0.7485051000, 0.8848099000, 1.2107730000, 2.1277180000");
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
                    values ("0.0919015700, 0.1107898000, 0.1865554000, 0.4898255000, 1.7031080000",  \
                        "0.0918827900, 0.1107764000, 0.1865453000, 0.4898479000, 1.7031080000",  \
                        "0.0913645300, 0.1104443000, 0.1864946000, 0.4898447000, 1.7031070000",  \
                        "0.1441467000, 0.1550306000, 0.2074289000, 0.4898164000, 1.7031080000",  \
                        "0.2971636000, 0.3174279000, 0.3834101000, 0.5809749000, 1.7031040000");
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
                    values ("0.0155115200, 0.0175121600, 0.0253225600, 0.0561217600, 0.1786880000",  \
                        "0.0151315840, 0.0171902400, 0.0251718400, 0.0561494400, 0.1788032000",  \
                        "0.0145619520, 0.0166065600, 0.0246459200, 0.0559035200, 0.1788160000",  \
                        "0.0141824320, 0.0161616000, 0.0240547200, 0.0553280000, 0.1786528000",  \
                        "0.0142099200, 0.0161352000, 0.0238576000, 0.0548153600, 0.1782496000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055071040, 0.0036201440, -0.0040062080, -0.0346880320, -0.1575590560",  \
                        "0.0051901440, 0.0033480000, -0.0041697440, -0.0347490400, -0.1575728160",  \
                        "0.0045480000, 0.0027446080, -0.0046320160, -0.0349614240, -0.1576360640",  \
                        "0.0039299840, 0.0020921280, -0.0053138400, -0.0354494400, -0.1578246720",  \
                        "0.0038014080, 0.0019028800, -0.0056800640, -0.0360307040, -0.1582173760");
                }
            }
        }
    }
}
