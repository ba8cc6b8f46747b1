library ("pl_tgmux2_2__ss_100C_1v60") {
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
    cell ("pl_tgmux2_2") {
        area : 35.0336000000;
        cell_footprint : "pl_tgmux2";
        cell_leakage_power : 1.2677891e-02;
        leakage_power () {
            value : 1.1158400e-02;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 9.1074285e-03;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 1.3725404e-02;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 1.1630376e-02;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 1.3681348e-02;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 1.1674432e-02;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 1.6248355e-02;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 1.4197382e-02;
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
            capacitance : 0.0066020384;
            rise_capacitance : 0.0069789375;
            fall_capacitance : 0.0062251392;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0053716648;
            rise_capacitance : 0.0054199574;
            fall_capacitance : 0.0053233722;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0061894267;
            rise_capacitance : 0.0062371705;
            fall_capacitance : 0.0061416830;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A0&!S)|(A1&S)))";
            max_capacitance : 0.1120890000;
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
                    values ("0.2341928000, 0.2529151000, 0.3181925000, 0.5534023000, 1.4698770000",  \
                        "0.2386990000, 0.2573951000, 0.3226253000, 0.5577224000, 1.4742290000",  \
                        "0.2745143000, 0.2931630000, 0.3580722000, 0.5923047000, 1.5090870000",  \
                        "0.4372085000, 0.4565383000, 0.5221582000, 0.7557618000, 1.6723710000",  \
                        "0.8180455000, 0.8577394000, 0.9799770000, 1.2832980000, 2.2001700000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1879256000, 0.2007041000, 0.2395778000, 0.3480630000, 0.7026719000",  \
                        "0.1901066000, 0.2028906000, 0.2418746000, 0.3505353000, 0.7052050000",  \
                        "0.2273619000, 0.2402393000, 0.2797807000, 0.3894559000, 0.7445871000",  \
                        "0.3981586000, 0.4138385000, 0.4577463000, 0.5713909000, 0.9281275000",  \
                        "0.7089197000, 0.7509004000, 0.8501851000, 1.0361000000, 1.4363470000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0744603800, 0.0927329700, 0.1656846000, 0.4689904000, 1.7046570000",  \
                        "0.0744316600, 0.0927058200, 0.1656694000, 0.4689904000, 1.7046580000",  \
                        "0.0743518700, 0.0926424200, 0.1656749000, 0.4690032000, 1.7046600000",  \
                        "0.0812410300, 0.0980517000, 0.1681682000, 0.4692873000, 1.7046600000",  \
                        "0.1667336000, 0.1941223000, 0.2816049000, 0.5275998000, 1.7047330000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0545026000, 0.0626684000, 0.0922034900, 0.1994308000, 0.6397481000",  \
                        "0.0546580000, 0.0628485400, 0.0923642600, 0.1994846000, 0.6397542000",  \
                        "0.0558765400, 0.0641181700, 0.0934115600, 0.1998061000, 0.6397787000",  \
                        "0.0810754100, 0.0856937100, 0.1066956000, 0.2046010000, 0.6403319000",  \
                        "0.2920607000, 0.2781384000, 0.2552811000, 0.3071420000, 0.6686932000");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0241411200, 0.0261731200, 0.0341632000, 0.0654768000, 0.1884896000",  \
                        "0.0241467200, 0.0261779200, 0.0341652800, 0.0654593600, 0.1884832000",  \
                        "0.0241452800, 0.0261734400, 0.0341246400, 0.0652969600, 0.1883824000",  \
                        "0.0240801600, 0.0260702400, 0.0339339200, 0.0649628800, 0.1880688000",  \
                        "0.0241012800, 0.0260497600, 0.0338238400, 0.0647425600, 0.1877664000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0132326880, -0.0149094240, -0.0220048000, -0.0521398240, -0.1747795360",  \
                        "-0.0132872160, -0.0149807360, -0.0220912800, -0.0521912960, -0.1747963520",  \
                        "-0.0135738080, -0.0153405120, -0.0225349920, -0.0524743360, -0.1748915520",  \
                        "-0.0135750720, -0.0154634560, -0.0229490240, -0.0529875520, -0.1751239520",  \
                        "-0.0126057280, -0.0146119040, -0.0224473120, -0.0531259200, -0.1754215520");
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
                    values ("0.2085968000, 0.2271285000, 0.2921360000, 0.5268688000, 1.4426240000",  \
                        "0.2160670000, 0.2345977000, 0.2995320000, 0.5341180000, 1.4499790000",  \
                        "0.2584624000, 0.2768634000, 0.3412696000, 0.5751010000, 1.4915990000",  \
                        "0.4275910000, 0.4470778000, 0.5126466000, 0.7459531000, 1.6624840000",  \
                        "0.8086860000, 0.8489316000, 0.9727365000, 1.2785090000, 2.1952990000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2070561000, 0.2198466000, 0.2589187000, 0.3679914000, 0.7231420000",  \
                        "0.2080128000, 0.2208103000, 0.2599795000, 0.3692181000, 0.7244315000",  \
                        "0.2399385000, 0.2527970000, 0.2924205000, 0.4025858000, 0.7582424000",  \
                        "0.4062738000, 0.4215684000, 0.4650907000, 0.5789339000, 0.9361749000",  \
                        "0.7186842000, 0.7601267000, 0.8585916000, 1.0440090000, 1.4435160000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0731666500, 0.0914790000, 0.1647487000, 0.4688626000, 1.7047540000",  \
                        "0.0731696500, 0.0914825300, 0.1647633000, 0.4688688000, 1.7047640000",  \
                        "0.0732747300, 0.0916148000, 0.1649225000, 0.4688982000, 1.7047670000",  \
                        "0.0829900500, 0.0994698300, 0.1683956000, 0.4692433000, 1.7047640000",  \
                        "0.1701666000, 0.1977704000, 0.2855162000, 0.5301266000, 1.7048220000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0543031600, 0.0626299900, 0.0924695800, 0.1999668000, 0.6400936000",  \
                        "0.0544394400, 0.0627867400, 0.0926107800, 0.2000103000, 0.6401015000",  \
                        "0.0554932000, 0.0638904800, 0.0935400400, 0.2003074000, 0.6401250000",  \
                        "0.0773552400, 0.0826174200, 0.1050914000, 0.2045784000, 0.6406317000",  \
                        "0.2805401000, 0.2681238000, 0.2493899000, 0.3047296000, 0.6678247000");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0207486400, 0.0227969600, 0.0308337600, 0.0621238400, 0.1850352000",  \
                        "0.0207492800, 0.0227974400, 0.0308236800, 0.0620916800, 0.1850272000",  \
                        "0.0207174400, 0.0227465600, 0.0306931200, 0.0618512000, 0.1849008000",  \
                        "0.0205769600, 0.0225662400, 0.0304267200, 0.0614486400, 0.1845504000",  \
                        "0.0205672000, 0.0225152000, 0.0302875200, 0.0612019200, 0.1842192000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0096210400, -0.0113334240, -0.0184973920, -0.0486686720, -0.1713091200",  \
                        "-0.0096655520, -0.0113915840, -0.0185696960, -0.0487120640, -0.1713239840",  \
                        "-0.0099291200, -0.0117162400, -0.0189696480, -0.0489777280, -0.1714165600",  \
                        "-0.0099908160, -0.0118839200, -0.0193909760, -0.0494746880, -0.1716414240",  \
                        "-0.0090194400, -0.0110261440, -0.0188708800, -0.0495807840, -0.1719176000");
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
                    values ("0.4764533000, 0.4952090000, 0.5600573000, 0.7926456000, 1.7071530000",  \
                        "0.4858157000, 0.5045387000, 0.5693055000, 0.8018487000, 1.7163290000",  \
                        "0.5387430000, 0.5574629000, 0.6222540000, 0.8547766000, 1.7690940000",  \
                        "0.7268301000, 0.7455462000, 0.8103529000, 1.0430570000, 1.9570820000",  \
                        "1.2318680000, 1.2507250000, 1.3158160000, 1.5491600000, 2.4633100000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2478432000, 0.2604308000, 0.2992529000, 0.4085769000, 0.7639128000",  \
                        "0.2610873000, 0.2736570000, 0.3124656000, 0.4218572000, 0.7772382000",  \
                        "0.3103933000, 0.3229362000, 0.3615745000, 0.4707954000, 0.8262347000",  \
                        "0.4394735000, 0.4522088000, 0.4912714000, 0.6005151000, 0.9559701000",  \
                        "0.5848115000, 0.5976512000, 0.6369934000, 0.7464416000, 1.1006000000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0759800500, 0.0941521400, 0.1667179000, 0.4692308000, 1.7046580000",  \
                        "0.0759766900, 0.0941490400, 0.1667152000, 0.4692318000, 1.7046600000",  \
                        "0.0759684200, 0.0941410700, 0.1667094000, 0.4692296000, 1.7046610000",  \
                        "0.0759396300, 0.0941139600, 0.1666886000, 0.4692233000, 1.7046610000",  \
                        "0.0765860100, 0.0946860500, 0.1670772000, 0.4693519000, 1.7046610000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0547452400, 0.0632883000, 0.0934853900, 0.2006680000, 0.6401969000",  \
                        "0.0547282400, 0.0632773500, 0.0935061000, 0.2006911000, 0.6402041000",  \
                        "0.0546207000, 0.0631391100, 0.0933954200, 0.2006943000, 0.6402054000",  \
                        "0.0542644100, 0.0628245600, 0.0931397600, 0.2006048000, 0.6402099000",  \
                        "0.0546766900, 0.0631213600, 0.0931274900, 0.2001935000, 0.6383905000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0405369600, 0.0425409600, 0.0503993600, 0.0812753600, 0.2038720000",  \
                        "0.0400337600, 0.0420348800, 0.0498979200, 0.0807704000, 0.2033696000",  \
                        "0.0395201600, 0.0415201600, 0.0493848000, 0.0802697600, 0.2028688000",  \
                        "0.0392774400, 0.0412776000, 0.0491457600, 0.0800672000, 0.2026864000",  \
                        "0.0392742400, 0.0412763200, 0.0491595200, 0.0801627200, 0.2029472000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0069756480, -0.0087824800, -0.0162094880, -0.0466104320, -0.1693084000",  \
                        "-0.0071222400, -0.0089288320, -0.0163637120, -0.0467740160, -0.1694595040",  \
                        "-0.0074357760, -0.0092290240, -0.0166613760, -0.0471267840, -0.1698172480",  \
                        "-0.0078518400, -0.0096271680, -0.0170022400, -0.0474922880, -0.1702509280",  \
                        "-0.0079593280, -0.0097387360, -0.0170851200, -0.0475200960, -0.1703590240");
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
                    values ("0.2212439000, 0.2400307000, 0.3059597000, 0.5408247000, 1.4551130000",  \
                        "0.2339223000, 0.2526904000, 0.3186408000, 0.5538358000, 1.4681100000",  \
                        "0.2806159000, 0.2992975000, 0.3647645000, 0.6000831000, 1.5151980000",  \
                        "0.4224296000, 0.4413527000, 0.5066632000, 0.7419017000, 1.6591390000",  \
                        "0.6698085000, 0.6923792000, 0.7649686000, 1.0044590000, 1.9231230000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2820796000, 0.2948806000, 0.3340579000, 0.4425150000, 0.7960945000",  \
                        "0.2959890000, 0.3088396000, 0.3481756000, 0.4568369000, 0.8105015000",  \
                        "0.3518352000, 0.3646111000, 0.4038727000, 0.5127264000, 0.8666354000",  \
                        "0.5380935000, 0.5507124000, 0.5896739000, 0.6987612000, 1.0534280000",  \
                        "1.0184880000, 1.0339500000, 1.0793230000, 1.1971230000, 1.5561680000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0731484100, 0.0913859600, 0.1645564000, 0.4688386000, 1.7047540000",  \
                        "0.0731494700, 0.0913879800, 0.1645545000, 0.4688357000, 1.7047630000",  \
                        "0.0731379700, 0.0914093200, 0.1646404000, 0.4688426000, 1.7047650000",  \
                        "0.0769217000, 0.0946762800, 0.1662786000, 0.4689977000, 1.7047650000",  \
                        "0.0982730400, 0.1152246000, 0.1825920000, 0.4751372000, 1.7055180000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0518768700, 0.0601193400, 0.0898096000, 0.1976788000, 0.6394062000",  \
                        "0.0519746400, 0.0602175200, 0.0898900800, 0.1977408000, 0.6394287000",  \
                        "0.0520316600, 0.0602834900, 0.0899567700, 0.1977504000, 0.6394343000",  \
                        "0.0522730200, 0.0606094300, 0.0903778700, 0.1978839000, 0.6394123000",  \
                        "0.0714803500, 0.0794717500, 0.1072576000, 0.2095422000, 0.6415213000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188078400, 0.0208881600, 0.0290497600, 0.0603536000, 0.1830480000",  \
                        "0.0186448000, 0.0207246400, 0.0288923200, 0.0602435200, 0.1829440000",  \
                        "0.0182729600, 0.0203401600, 0.0284393600, 0.0598091200, 0.1826496000",  \
                        "0.0176595200, 0.0196756800, 0.0276465600, 0.0589801600, 0.1821776000",  \
                        "0.0174196800, 0.0193982400, 0.0272678400, 0.0584712000, 0.1819392000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0108561440, 0.0091820800, 0.0021281920, -0.0279980800, -0.1506479360",  \
                        "0.0103013120, 0.0086304640, 0.0015878080, -0.0285161760, -0.1511580000",  \
                        "0.0098147520, 0.0081348640, 0.0010867840, -0.0289713440, -0.1515622240",  \
                        "0.0094928160, 0.0077658400, 0.0006126560, -0.0293707520, -0.1517397120",  \
                        "0.0092379360, 0.0074457280, 0.0001623520, -0.0297919840, -0.1519195680");
                }
            }
        }
    }
}
