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
            capacitance : 0.0052851963;
            rise_capacitance : 0.0055646045;
            fall_capacitance : 0.0050057881;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048384114;
            rise_capacitance : 0.0050314659;
            fall_capacitance : 0.0046453568;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0044972503;
            rise_capacitance : 0.0046446227;
            fall_capacitance : 0.0043498778;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0041813517;
            rise_capacitance : 0.0042507790;
            fall_capacitance : 0.0041119244;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.1058340000;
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
                    values ("0.1715676000, 0.1888176000, 0.2540158000, 0.4948554000, 1.4151590000",  \
                        "0.1847171000, 0.2020498000, 0.2674455000, 0.5085262000, 1.4290210000",  \
                        "0.2419370000, 0.2593708000, 0.3251393000, 0.5669796000, 1.4882750000",  \
                        "0.4349596000, 0.4513347000, 0.5158211000, 0.7579856000, 1.6809910000",  \
                        "0.9211969000, 0.9484490000, 1.0427080000, 1.3101030000, 2.2330720000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1441120000, 0.1584758000, 0.2140075000, 0.4305464000, 1.2917280000",  \
                        "0.1541558000, 0.1687953000, 0.2249304000, 0.4420565000, 1.3034980000",  \
                        "0.1816036000, 0.1965674000, 0.2536851000, 0.4722827000, 1.3346000000",  \
                        "0.2372207000, 0.2538294000, 0.3158554000, 0.5399599000, 1.4041740000",  \
                        "0.3073987000, 0.3296916000, 0.4084960000, 0.6703707000, 1.5631890000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1693373000, 0.1886724000, 0.2649106000, 0.5671994000, 1.7805110000",  \
                        "0.1691362000, 0.1885014000, 0.2648082000, 0.5671791000, 1.7805070000",  \
                        "0.1673418000, 0.1871624000, 0.2642955000, 0.5671413000, 1.7805090000",  \
                        "0.1736825000, 0.1910870000, 0.2627377000, 0.5666367000, 1.7805090000",  \
                        "0.3115160000, 0.3306456000, 0.3944757000, 0.6182966000, 1.7804910000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0949793600, 0.1127505000, 0.1840039000, 0.4700757000, 1.6140360000",  \
                        "0.0951154300, 0.1128466000, 0.1840300000, 0.4700734000, 1.6140250000",  \
                        "0.0956218000, 0.1132458000, 0.1841909000, 0.4700793000, 1.6140190000",  \
                        "0.1094265000, 0.1270859000, 0.1965550000, 0.4736648000, 1.6140290000",  \
                        "0.1576822000, 0.1763336000, 0.2493058000, 0.5298879000, 1.6280240000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0324440000, 0.0344195200, 0.0422796800, 0.0734182400, 0.1965616000",  \
                        "0.0320137600, 0.0340000000, 0.0418864000, 0.0730560000, 0.1962272000",  \
                        "0.0315604800, 0.0335577600, 0.0414865600, 0.0727473600, 0.1960272000",  \
                        "0.0312470400, 0.0332286400, 0.0411284800, 0.0724264000, 0.1959392000",  \
                        "0.0314625600, 0.0334049600, 0.0411804800, 0.0722625600, 0.1958416000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055390080, 0.0036426240, -0.0039958720, -0.0346852640, -0.1575580960",  \
                        "0.0052748480, 0.0034167520, -0.0041348160, -0.0347370720, -0.1575711040",  \
                        "0.0047065120, 0.0028871200, -0.0045326720, -0.0349220160, -0.1576276160",  \
                        "0.0041002560, 0.0022604480, -0.0051605760, -0.0353562560, -0.1577939200",  \
                        "0.0037614560, 0.0018862080, -0.0056411840, -0.0359432640, -0.1581601120");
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
                    values ("0.1480684000, 0.1642786000, 0.2262335000, 0.4608335000, 1.3751650000",  \
                        "0.1619355000, 0.1783059000, 0.2406530000, 0.4757109000, 1.3903370000",  \
                        "0.2187203000, 0.2352100000, 0.2981088000, 0.5344165000, 1.4502240000",  \
                        "0.4110415000, 0.4266546000, 0.4879921000, 0.7247119000, 1.6427370000",  \
                        "0.8609092000, 0.8912468000, 0.9944596000, 1.2758550000, 2.1940200000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1321421000, 0.1464999000, 0.2020336000, 0.4186040000, 1.2798030000",  \
                        "0.1422348000, 0.1568612000, 0.2129913000, 0.4301507000, 1.2916130000",  \
                        "0.1718950000, 0.1868372000, 0.2439442000, 0.4625814000, 1.3249250000",  \
                        "0.2358235000, 0.2534515000, 0.3181427000, 0.5442188000, 1.4085440000",  \
                        "0.3220472000, 0.3501859000, 0.4454787000, 0.7303387000, 1.6302670000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1404349000, 0.1594673000, 0.2351070000, 0.5375787000, 1.7513730000",  \
                        "0.1403707000, 0.1594162000, 0.2350792000, 0.5375753000, 1.7513720000",  \
                        "0.1391902000, 0.1585574000, 0.2347790000, 0.5375511000, 1.7514010000",  \
                        "0.1578459000, 0.1732441000, 0.2394117000, 0.5373288000, 1.7513680000",  \
                        "0.3034318000, 0.3231645000, 0.3884772000, 0.6026295000, 1.7513990000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0946676300, 0.1124914000, 0.1838798000, 0.4700666000, 1.6140370000",  \
                        "0.0947613300, 0.1125536000, 0.1838928000, 0.4700651000, 1.6140270000",  \
                        "0.0952071000, 0.1129022000, 0.1840421000, 0.4700728000, 1.6140160000",  \
                        "0.1166861000, 0.1342858000, 0.2027364000, 0.4751743000, 1.6140310000",  \
                        "0.1973133000, 0.2169526000, 0.2894990000, 0.5554567000, 1.6296930000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0263211200, 0.0282769600, 0.0360579200, 0.0669804800, 0.1898064000",  \
                        "0.0259665600, 0.0279451200, 0.0357827200, 0.0667716800, 0.1896432000",  \
                        "0.0254192000, 0.0274145600, 0.0353264000, 0.0664843200, 0.1895248000",  \
                        "0.0249740800, 0.0269457600, 0.0348124800, 0.0660336000, 0.1893968000",  \
                        "0.0250344000, 0.0269681600, 0.0347120000, 0.0657025600, 0.1891616000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055469280, 0.0036521440, -0.0039835680, -0.0346708800, -0.1575428960",  \
                        "0.0052780320, 0.0034218560, -0.0041257760, -0.0347243680, -0.1575568320",  \
                        "0.0047054080, 0.0028876320, -0.0045278720, -0.0349116320, -0.1576141920",  \
                        "0.0040975040, 0.0022585280, -0.0051598080, -0.0353496960, -0.1577821920",  \
                        "0.0037654400, 0.0018899200, -0.0056378560, -0.0359385760, -0.1581509920");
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
                    values ("0.1219961000, 0.1373488000, 0.1968008000, 0.4272801000, 1.3381360000",  \
                        "0.1365596000, 0.1521845000, 0.2123198000, 0.4435794000, 1.3548740000",  \
                        "0.1933959000, 0.2091017000, 0.2698590000, 0.5027806000, 1.4155930000",  \
                        "0.3810457000, 0.3987786000, 0.4595269000, 0.6927327000, 1.6080740000",  \
                        "0.7907559000, 0.8259599000, 0.9421445000, 1.2431120000, 2.1588150000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1110615000, 0.1253143000, 0.1807066000, 0.3972838000, 1.2585050000",  \
                        "0.1210727000, 0.1355727000, 0.1915351000, 0.4086980000, 1.2701840000",  \
                        "0.1538326000, 0.1685498000, 0.2253663000, 0.4439746000, 1.3063370000",  \
                        "0.2320912000, 0.2516774000, 0.3205290000, 0.5481761000, 1.4127720000",  \
                        "0.3326263000, 0.3684701000, 0.4867835000, 0.8084547000, 1.7151100000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1145668000, 0.1335053000, 0.2092050000, 0.5123236000, 1.7259250000",  \
                        "0.1145294000, 0.1334780000, 0.2091873000, 0.5123217000, 1.7259240000",  \
                        "0.1137981000, 0.1329942000, 0.2090401000, 0.5123150000, 1.7259220000",  \
                        "0.1478718000, 0.1610259000, 0.2211678000, 0.5122143000, 1.7259230000",  \
                        "0.2984907000, 0.3188188000, 0.3851630000, 0.5908265000, 1.7259230000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0933162400, 0.1113613000, 0.1833205000, 0.4700277000, 1.6140360000",  \
                        "0.0932660500, 0.1113180000, 0.1832924000, 0.4700224000, 1.6140210000",  \
                        "0.0940477800, 0.1114703000, 0.1831144000, 0.4700163000, 1.6140240000",  \
                        "0.1294050000, 0.1463490000, 0.2109541000, 0.4757490000, 1.6140310000",  \
                        "0.2417082000, 0.2637128000, 0.3403581000, 0.5922430000, 1.6285640000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0206081600, 0.0225652800, 0.0303230400, 0.0611377600, 0.1837808000",  \
                        "0.0203297600, 0.0223262400, 0.0301835200, 0.0611124800, 0.1838224000",  \
                        "0.0197664000, 0.0217763200, 0.0297228800, 0.0608849600, 0.1838160000",  \
                        "0.0193115200, 0.0212828800, 0.0291484800, 0.0603665600, 0.1836752000",  \
                        "0.0193153600, 0.0212448000, 0.0289748800, 0.0599289600, 0.1833440000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0055354720, 0.0036421440, -0.0039908640, -0.0346759680, -0.1575470400",  \
                        "0.0052673600, 0.0034121600, -0.0041332800, -0.0347295040, -0.1575607520",  \
                        "0.0046950240, 0.0028779360, -0.0045357920, -0.0349171360, -0.1576182400",  \
                        "0.0040892320, 0.0022502880, -0.0051676320, -0.0353560160, -0.1577868320",  \
                        "0.0037823520, 0.0019045760, -0.0056288320, -0.0359371360, -0.1581538880");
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
                    values ("0.0941607600, 0.1093567000, 0.1679711000, 0.3969446000, 1.3068320000",  \
                        "0.1082228000, 0.1238028000, 0.1835016000, 0.4137099000, 1.3242500000",  \
                        "0.1650685000, 0.1805278000, 0.2406686000, 0.4728108000, 1.3851190000",  \
                        "0.3415224000, 0.3630763000, 0.4303222000, 0.6624281000, 1.5774360000",  \
                        "0.7046576000, 0.7485000000, 0.8848026000, 1.2107800000, 2.1277500000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0824842500, 0.0962348300, 0.1508691000, 0.3673611000, 1.2286360000",  \
                        "0.0919028200, 0.1058868000, 0.1611204000, 0.3782844000, 1.2398680000",  \
                        "0.1321342000, 0.1455506000, 0.2006909000, 0.4192063000, 1.2817520000",  \
                        "0.2232010000, 0.2465846000, 0.3236589000, 0.5489605000, 1.4130660000",  \
                        "0.3242152000, 0.3677611000, 0.5093655000, 0.8790510000, 1.7886400000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0919670100, 0.1108585000, 0.1866044000, 0.4898840000, 1.7031520000",  \
                        "0.0919483900, 0.1108452000, 0.1865903000, 0.4898845000, 1.7031830000",  \
                        "0.0914325500, 0.1105136000, 0.1865445000, 0.4898817000, 1.7031720000",  \
                        "0.1442226000, 0.1551032000, 0.2074850000, 0.4898429000, 1.7031630000",  \
                        "0.2972115000, 0.3174938000, 0.3834992000, 0.5810444000, 1.7031740000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0880870700, 0.1068382000, 0.1808898000, 0.4698388000, 1.6140400000",  \
                        "0.0876314200, 0.1064885000, 0.1807467000, 0.4698293000, 1.6140320000",  \
                        "0.0893374500, 0.1063478000, 0.1782993000, 0.4696812000, 1.6140230000",  \
                        "0.1490992000, 0.1661057000, 0.2261355000, 0.4740941000, 1.6140260000",  \
                        "0.2895005000, 0.3156185000, 0.4017742000, 0.6520808000, 1.6272930000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0155091200, 0.0175124800, 0.0253252800, 0.0561275200, 0.1786928000",  \
                        "0.0151383040, 0.0171980800, 0.0251699200, 0.0561520000, 0.1788112000",  \
                        "0.0145651520, 0.0166094400, 0.0246464000, 0.0559040000, 0.1788208000",  \
                        "0.0141861280, 0.0161656000, 0.0240561600, 0.0553284800, 0.1786528000",  \
                        "0.0142116960, 0.0161372800, 0.0238609600, 0.0548160000, 0.1782496000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0054965760, 0.0036094240, -0.0040132640, -0.0346910240, -0.1575594400",  \
                        "0.0051853920, 0.0033426880, -0.0041774560, -0.0347523040, -0.1575752160",  \
                        "0.0045429600, 0.0027397280, -0.0046352320, -0.0349656160, -0.1576404320",  \
                        "0.0039266560, 0.0020885120, -0.0053157440, -0.0354518240, -0.1578288800",  \
                        "0.0037996160, 0.0019008320, -0.0056824800, -0.0360317760, -0.1582199680");
                }
            }
        }
    }
}
