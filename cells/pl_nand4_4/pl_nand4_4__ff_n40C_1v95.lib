library ("pl_nand4_4__ff_n40C_1v95") {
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
    nom_temperature : -40.0000000000;
    nom_voltage : 1.9500000000;
    operating_conditions ("ff_n40C_1v95") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.9500000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.9500000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.9500000000);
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
        cell_leakage_power : 0.0001959267;
        leakage_power () {
            value : -0.0000003095;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.0031394600;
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
            capacitance : 0.0054752051;
            rise_capacitance : 0.0057945128;
            fall_capacitance : 0.0051558974;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0050228385;
            rise_capacitance : 0.0052617949;
            fall_capacitance : 0.0047838821;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0046542103;
            rise_capacitance : 0.0048346308;
            fall_capacitance : 0.0044737897;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0043212513;
            rise_capacitance : 0.0044223846;
            fall_capacitance : 0.0042201179;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.2119120000;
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
                    values ("0.0862431100, 0.0950652100, 0.1282971000, 0.2511217000, 0.7234421000",  \
                        "0.0994316000, 0.1083342000, 0.1418218000, 0.2650505000, 0.7375811000",  \
                        "0.1547024000, 0.1634769000, 0.1968590000, 0.3205139000, 0.7937157000",  \
                        "0.3234670000, 0.3352177000, 0.3758984000, 0.5009448000, 0.9743152000",  \
                        "0.6680793000, 0.6891447000, 0.7630779000, 0.9766184000, 1.4935640000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0559904400, 0.0623113300, 0.0859721600, 0.1757149000, 0.5305453000",  \
                        "0.0615082700, 0.0680358400, 0.0921876500, 0.1824291000, 0.5375110000",  \
                        "0.0720135300, 0.0791449600, 0.1050861000, 0.1970951000, 0.5528481000",  \
                        "0.0731613100, 0.0833476500, 0.1174662000, 0.2232812000, 0.5871224000",  \
                        "-0.0105483400, 0.0084222430, 0.0707249600, 0.2364705000, 0.6604500000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0836631000, 0.0939061400, 0.1341598000, 0.2937522000, 0.9364379000",  \
                        "0.0833634900, 0.0936747400, 0.1340572000, 0.2937648000, 0.9364633000",  \
                        "0.0821568700, 0.0921067500, 0.1326038000, 0.2936665000, 0.9364787000",  \
                        "0.1291190000, 0.1381216000, 0.1685869000, 0.3017239000, 0.9364766000",  \
                        "0.2423684000, 0.2585004000, 0.3119511000, 0.4577268000, 0.9663631000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0359728200, 0.0434101400, 0.0730909800, 0.1922165000, 0.6703057000",  \
                        "0.0360763600, 0.0434938000, 0.0731270600, 0.1922194000, 0.6703136000",  \
                        "0.0407469100, 0.0479650900, 0.0763909500, 0.1928953000, 0.6703167000",  \
                        "0.0647353800, 0.0716847600, 0.0992056100, 0.2108860000, 0.6735116000",  \
                        "0.1392983000, 0.1487619000, 0.1831293000, 0.2953022000, 0.7287952000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0462479550, 0.0492300900, 0.0609913200, 0.1072252350, 0.2904193500",  \
                        "0.0453995100, 0.0484185000, 0.0602760600, 0.1066751400, 0.2899513500",  \
                        "0.0446532450, 0.0476435700, 0.0594880650, 0.1060456800, 0.2895945000",  \
                        "0.0446142450, 0.0475326150, 0.0591840600, 0.1054868100, 0.2891343000",  \
                        "0.0461001450, 0.0489272550, 0.0602764500, 0.1059298500, 0.2889217500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0048076665, 0.0020388615, -0.0092331915, -0.0547780545, -0.2372711640",  \
                        "0.0040282710, 0.0013530465, -0.0096733260, -0.0549548805, -0.2373247305",  \
                        "0.0029273985, 0.0002484690, -0.0106518555, -0.0554896095, -0.2375021805",  \
                        "0.0022549215, -0.0005097105, -0.0116134590, -0.0564540600, -0.2379762840",  \
                        "0.0024139440, -0.0004289220, -0.0117713505, -0.0570756030, -0.2387098155");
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
                    values ("0.0731846100, 0.0816248800, 0.1136069000, 0.2340009000, 0.7041490000",  \
                        "0.0864372800, 0.0949773000, 0.1273406000, 0.2483819000, 0.7189033000",  \
                        "0.1417412000, 0.1500170000, 0.1820749000, 0.3036167000, 0.7750995000",  \
                        "0.2986866000, 0.3117372000, 0.3560611000, 0.4836527000, 0.9553266000",  \
                        "0.6147325000, 0.6385812000, 0.7205958000, 0.9482745000, 1.4740600000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0506679400, 0.0569223200, 0.0804656400, 0.1701635000, 0.5249980000",  \
                        "0.0568225300, 0.0632559100, 0.0872708600, 0.1774711000, 0.5325547000",  \
                        "0.0707674100, 0.0782069900, 0.1048593000, 0.1972544000, 0.5530459000",  \
                        "0.0778712400, 0.0901744300, 0.1306874000, 0.2455561000, 0.6116002000",  \
                        "0.0044177920, 0.0274382600, 0.1024179000, 0.2985911000, 0.7570500000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0677403600, 0.0778755600, 0.1180162000, 0.2781374000, 0.9214847000",  \
                        "0.0675080700, 0.0777017400, 0.1179438000, 0.2781431000, 0.9215016000",  \
                        "0.0695225100, 0.0787002100, 0.1171075000, 0.2780824000, 0.9215113000",  \
                        "0.1213160000, 0.1306955000, 0.1622572000, 0.2895665000, 0.9215125000",  \
                        "0.2310095000, 0.2482376000, 0.3043380000, 0.4530001000, 0.9546593000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0353764100, 0.0428762800, 0.0727531700, 0.1921581000, 0.6703057000",  \
                        "0.0354186100, 0.0429054300, 0.0727660700, 0.1921617000, 0.6703140000",  \
                        "0.0428852000, 0.0499656600, 0.0777018500, 0.1930723000, 0.6703175000",  \
                        "0.0770826800, 0.0847795100, 0.1133173000, 0.2198948000, 0.6737958000",  \
                        "0.1617260000, 0.1734211000, 0.2142035000, 0.3367187000, 0.7514657000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0374312250, 0.0403907400, 0.0520665600, 0.0980736900, 0.2809579500",  \
                        "0.0365422200, 0.0395577000, 0.0513942000, 0.0976760850, 0.2807142000",  \
                        "0.0356668650, 0.0386335950, 0.0504324600, 0.0969323550, 0.2803729500",  \
                        "0.0355397250, 0.0384313800, 0.0499972200, 0.0961663950, 0.2797509000",  \
                        "0.0368337450, 0.0396384300, 0.0509209350, 0.0964411500, 0.2793024000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0048060675, 0.0020412600, -0.0092246310, -0.0547651065, -0.2372558565",  \
                        "0.0040231425, 0.0013457145, -0.0096724290, -0.0549454230, -0.2373071610",  \
                        "0.0029119740, 0.0002348190, -0.0106615665, -0.0554848515, -0.2374910070",  \
                        "0.0022527765, -0.0005118360, -0.0116174760, -0.0564531240, -0.2379669045",  \
                        "0.0025044630, -0.0003475095, -0.0117111540, -0.0570504090, -0.2386974135");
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
                    values ("0.0598848900, 0.0680516500, 0.0991179800, 0.2179481000, 0.6868997000",  \
                        "0.0732789000, 0.0815326900, 0.1130702000, 0.2327952000, 0.7022786000",  \
                        "0.1288990000, 0.1367295000, 0.1677337000, 0.2879225000, 0.7585873000",  \
                        "0.2706720000, 0.2857269000, 0.3352027000, 0.4677363000, 0.9385628000",  \
                        "0.5567278000, 0.5846402000, 0.6774827000, 0.9214980000, 1.4569020000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428209000, 0.0488940000, 0.0721043900, 0.1616542000, 0.5165014000",  \
                        "0.0499279700, 0.0561419700, 0.0797705600, 0.1698073000, 0.5248849000",  \
                        "0.0690142300, 0.0770944600, 0.1047817000, 0.1972892000, 0.5531894000",  \
                        "0.0814788700, 0.0962464800, 0.1443364000, 0.2730691000, 0.6416328000",  \
                        "0.0205777200, 0.0478080600, 0.1358614000, 0.3639683000, 0.8708425000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0538301900, 0.0639278900, 0.1041733000, 0.2649094000, 0.9084771000",  \
                        "0.0536708000, 0.0638176400, 0.1041337000, 0.2649088000, 0.9084880000",  \
                        "0.0599099600, 0.0682080700, 0.1045513000, 0.2648766000, 0.9084928000",  \
                        "0.1144074000, 0.1242956000, 0.1571676000, 0.2797572000, 0.9084902000",  \
                        "0.2206251000, 0.2392014000, 0.2981565000, 0.4491965000, 0.9445629000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0339997900, 0.0416212200, 0.0719270300, 0.1920086000, 0.6703054000",  \
                        "0.0339012900, 0.0414940900, 0.0718551500, 0.1920048000, 0.6703111000",  \
                        "0.0460241800, 0.0529253600, 0.0791746100, 0.1927882000, 0.6703174000",  \
                        "0.0876238500, 0.0966542000, 0.1282356000, 0.2327162000, 0.6732659000",  \
                        "0.1762256000, 0.1909940000, 0.2404804000, 0.3791617000, 0.7849197000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0293964450, 0.0323904750, 0.0440879400, 0.0900086850, 0.2727192000",  \
                        "0.0285070500, 0.0315580200, 0.0434660850, 0.0897664950, 0.2727016500",  \
                        "0.0276820050, 0.0306450300, 0.0424372650, 0.0889623150, 0.2723955000",  \
                        "0.0275767050, 0.0304506150, 0.0419764800, 0.0880760400, 0.2716642500",  \
                        "0.0287808300, 0.0315623100, 0.0427876800, 0.0882269700, 0.2710363500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0047877180, 0.0020251335, -0.0092375400, -0.0547742520, -0.2372629545",  \
                        "0.0039931320, 0.0013274625, -0.0096861180, -0.0549545295, -0.2373166185",  \
                        "0.0028990650, 0.0002179905, -0.0106773030, -0.0554935290, -0.2374958235",  \
                        "0.0022907430, -0.0004804605, -0.0116028120, -0.0564496140, -0.2379691665",  \
                        "0.0027284400, -0.0001433445, -0.0115571820, -0.0569717265, -0.2386755150");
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
                    values ("0.0459763600, 0.0543214900, 0.0854422700, 0.2039441000, 0.6727661000",  \
                        "0.0593696200, 0.0676477500, 0.0991806700, 0.2188112000, 0.6883080000",  \
                        "0.1136479000, 0.1229248000, 0.1538109000, 0.2737451000, 0.7445837000",  \
                        "0.2377003000, 0.2561968000, 0.3133408000, 0.4533632000, 0.9243305000",  \
                        "0.4913041000, 0.5257550000, 0.6337967000, 0.8966761000, 1.4423000000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0330289800, 0.0387690100, 0.0612586800, 0.1504738000, 0.5053569000",  \
                        "0.0417118200, 0.0474210700, 0.0701528300, 0.1598383000, 0.5149682000",  \
                        "0.0651565500, 0.0743396200, 0.1041154000, 0.1947551000, 0.5504471000",  \
                        "0.0785842300, 0.0956539600, 0.1507524000, 0.2949202000, 0.6633215000",  \
                        "0.0237180000, 0.0539520800, 0.1519204000, 0.4066102000, 0.9658129000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0419879400, 0.0521097000, 0.0924915700, 0.2535198000, 0.8972918000",  \
                        "0.0418666600, 0.0520398900, 0.0924724500, 0.2535336000, 0.8972988000",  \
                        "0.0538881400, 0.0609438000, 0.0946225400, 0.2535212000, 0.8973017000",  \
                        "0.1087927000, 0.1191612000, 0.1529977000, 0.2716204000, 0.8973008000",  \
                        "0.2113197000, 0.2312920000, 0.2929127000, 0.4457908000, 0.9358978000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0313368600, 0.0390990200, 0.0701080700, 0.1916410000, 0.6703047000",  \
                        "0.0310615500, 0.0384450800, 0.0696959300, 0.1915941000, 0.6703103000",  \
                        "0.0496577800, 0.0569486400, 0.0822075100, 0.1913559000, 0.6703165000",  \
                        "0.0971545700, 0.1083263000, 0.1448781000, 0.2520183000, 0.6726033000",  \
                        "0.1873845000, 0.2074540000, 0.2706038000, 0.4323922000, 0.8404647000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0221705250, 0.0253076850, 0.0372038550, 0.0831951900, 0.2658513000",  \
                        "0.0212372550, 0.0243636900, 0.0364585650, 0.0829331100, 0.2658747000",  \
                        "0.0205806900, 0.0235575600, 0.0353960100, 0.0820402050, 0.2655510000",  \
                        "0.0205828350, 0.0234464100, 0.0349488750, 0.0810554550, 0.2647242000",  \
                        "0.0217694100, 0.0245237850, 0.0357011850, 0.0811022550, 0.2639364000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0046809165, 0.0019403280, -0.0092943045, -0.0548036775, -0.2372831370",  \
                        "0.0038093445, 0.0011561355, -0.0098019285, -0.0550078815, -0.2373426705",  \
                        "0.0026933010, 0.0000116415, -0.0108663750, -0.0556010910, -0.2375402835",  \
                        "0.0023060310, -0.0004974840, -0.0116874225, -0.0565734780, -0.2380421355",  \
                        "0.0033767370, 0.0004417920, -0.0111500025, -0.0568487205, -0.2387118825");
                }
            }
        }
    }
}
