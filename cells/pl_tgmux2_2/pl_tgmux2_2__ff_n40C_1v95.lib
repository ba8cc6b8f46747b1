library ("pl_tgmux2_2__ff_n40C_1v95") {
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
    cell ("pl_tgmux2_2") {
        area : 35.0336000000;
        cell_footprint : "pl_tgmux2";
        cell_leakage_power : 1.6046925e-04;
        leakage_power () {
            value : 1.0624047e-07;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 1.0699702e-04;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 1.0674495e-07;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 3.2083220e-04;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 2.1394143e-04;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 1.0699752e-04;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 2.1394103e-04;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 3.2083181e-04;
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
            capacitance : 0.0086550559;
            rise_capacitance : 0.0086938322;
            fall_capacitance : 0.0086162797;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0074058858;
            rise_capacitance : 0.0071371096;
            fall_capacitance : 0.0076746620;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0064340606;
            rise_capacitance : 0.0064706340;
            fall_capacitance : 0.0063974872;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A0&!S)|(A1&S)))";
            max_capacitance : 0.2295360000;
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
                    values ("0.0960086200, 0.1048075000, 0.1355692000, 0.2478236000, 0.6857091000",  \
                        "0.1021646000, 0.1109662000, 0.1417004000, 0.2537426000, 0.6916819000",  \
                        "0.1416175000, 0.1504705000, 0.1810913000, 0.2925431000, 0.7305754000",  \
                        "0.2522699000, 0.2707106000, 0.3259969000, 0.4597418000, 0.8972425000",  \
                        "0.4661752000, 0.5031502000, 0.6150582000, 0.8779626000, 1.4059730000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0691312200, 0.0756158200, 0.0950267000, 0.1491118000, 0.3272815000",  \
                        "0.0729642000, 0.0794953100, 0.0990846100, 0.1534358000, 0.3316761000",  \
                        "0.1035761000, 0.1134110000, 0.1382576000, 0.1961114000, 0.3752390000",  \
                        "0.0989920100, 0.1221516000, 0.1918020000, 0.3137167000, 0.5181507000",  \
                        "0.0037629520, 0.0345777300, 0.1313238000, 0.3985145000, 0.8189806000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0323685200, 0.0415124600, 0.0782612700, 0.2303125000, 0.8461250000",  \
                        "0.0323505900, 0.0414946300, 0.0782526700, 0.2303135000, 0.8461278000",  \
                        "0.0335851700, 0.0424572800, 0.0787088600, 0.2303624000, 0.8461323000",  \
                        "0.0717822300, 0.0846903600, 0.1248457000, 0.2474690000, 0.8461374000",  \
                        "0.1560278000, 0.1810941000, 0.2534087000, 0.4190101000, 0.8936953000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0246754800, 0.0288463100, 0.0436050200, 0.0969570700, 0.3149696000",  \
                        "0.0250869100, 0.0292622600, 0.0439194200, 0.0970606300, 0.3149821000",  \
                        "0.0463678100, 0.0484748900, 0.0559722100, 0.1009173000, 0.3154517000",  \
                        "0.1119803000, 0.1282668000, 0.1610142000, 0.1798132000, 0.3310122000",  \
                        "0.1654376000, 0.1880631000, 0.2654205000, 0.4411136000, 0.5522088000");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0343428150, 0.0373703850, 0.0492831300, 0.0959483850, 0.2793238500",  \
                        "0.0343490550, 0.0373820850, 0.0492850800, 0.0958487400, 0.2792458500",  \
                        "0.0343301400, 0.0373122750, 0.0490715550, 0.0953405700, 0.2787739500",  \
                        "0.0344428500, 0.0373278750, 0.0488808450, 0.0948979200, 0.2780700000",  \
                        "0.0357643650, 0.0384510750, 0.0495746550, 0.0950174550, 0.2777014500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0198304860, -0.0222884610, -0.0328072485, -0.0776216220, -0.2598199695",  \
                        "-0.0201623565, -0.0226876845, -0.0332163390, -0.0778335870, -0.2598881415",  \
                        "-0.0202637760, -0.0229883745, -0.0338646360, -0.0783725865, -0.2600844870",  \
                        "-0.0194648805, -0.0224408730, -0.0339291030, -0.0790094565, -0.2604831255",  \
                        "-0.0168562095, -0.0199976010, -0.0321167925, -0.0785572515, -0.2608370310");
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
                    values ("0.0868183700, 0.0955730300, 0.1263663000, 0.2386573000, 0.6763487000",  \
                        "0.0946111800, 0.1033545000, 0.1340025000, 0.2460274000, 0.6839052000",  \
                        "0.1369536000, 0.1458123000, 0.1763611000, 0.2877846000, 0.7259736000",  \
                        "0.2486602000, 0.2673889000, 0.3233747000, 0.4579287000, 0.8954884000",  \
                        "0.4645014000, 0.5015459000, 0.6136385000, 0.8768524000, 1.4051290000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0784232100, 0.0849659900, 0.1045052000, 0.1589075000, 0.3373471000",  \
                        "0.0810272100, 0.0876034800, 0.1073364000, 0.1620000000, 0.3405286000",  \
                        "0.1106966000, 0.1201235000, 0.1441672000, 0.2019482000, 0.3813633000",  \
                        "0.1013392000, 0.1251026000, 0.1964358000, 0.3194170000, 0.5234386000",  \
                        "0.0028965120, 0.0338520100, 0.1310016000, 0.4008885000, 0.8272711000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0318764200, 0.0410361900, 0.0779126600, 0.2303031000, 0.8462175000",  \
                        "0.0318818200, 0.0410455500, 0.0779368600, 0.2303089000, 0.8462216000",  \
                        "0.0342714100, 0.0427991900, 0.0786823600, 0.2303721000, 0.8462275000",  \
                        "0.0734317200, 0.0863690400, 0.1263905000, 0.2482259000, 0.8462295000",  \
                        "0.1574549000, 0.1824177000, 0.2544853000, 0.4197050000, 0.8939759000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0250886000, 0.0292535700, 0.0440204800, 0.0973922700, 0.3152088000",  \
                        "0.0253930100, 0.0295681700, 0.0442602000, 0.0974666400, 0.3152241000",  \
                        "0.0433224600, 0.0454347700, 0.0537842300, 0.1005943000, 0.3156305000",  \
                        "0.1104056000, 0.1273249000, 0.1609584000, 0.1783547000, 0.3302811000",  \
                        "0.1626330000, 0.1853229000, 0.2628934000, 0.4447380000, 0.5530082000");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0290893200, 0.0321560850, 0.0441909000, 0.0909140700, 0.2741797500",  \
                        "0.0290906850, 0.0321510150, 0.0441146550, 0.0907145850, 0.2740666500",  \
                        "0.0289495050, 0.0319304700, 0.0436946250, 0.0899979600, 0.2734992000",  \
                        "0.0289976700, 0.0318789900, 0.0434266950, 0.0894484500, 0.2726626500",  \
                        "0.0303269850, 0.0330092100, 0.0441220650, 0.0895494600, 0.2722317000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0142905555, -0.0168135630, -0.0274333800, -0.0722884695, -0.2544835605",  \
                        "-0.0146010345, -0.0171739620, -0.0278061810, -0.0724886175, -0.2545524540",  \
                        "-0.0147239430, -0.0174689970, -0.0284088480, -0.0729976845, -0.2547441390",  \
                        "-0.0139599915, -0.0169255320, -0.0284137035, -0.0735447180, -0.2550968355",  \
                        "-0.0114074220, -0.0145439580, -0.0266432205, -0.0730734030, -0.2554067685");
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
                    values ("0.2008437000, 0.2096668000, 0.2402252000, 0.3512106000, 0.7883664000",  \
                        "0.2123000000, 0.2211203000, 0.2516669000, 0.3626332000, 0.7997624000",  \
                        "0.2672989000, 0.2761179000, 0.3066791000, 0.4176847000, 0.8546390000",  \
                        "0.4401091000, 0.4489890000, 0.4796840000, 0.5909383000, 1.0277550000",  \
                        "0.7901616000, 0.7993074000, 0.8304939000, 0.9422348000, 1.3792150000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0999792800, 0.1063560000, 0.1257093000, 0.1802575000, 0.3588075000",  \
                        "0.1109530000, 0.1173117000, 0.1366186000, 0.1911771000, 0.3697412000",  \
                        "0.1507283000, 0.1571596000, 0.1765081000, 0.2309930000, 0.4096350000",  \
                        "0.1905859000, 0.1970469000, 0.2165968000, 0.2711647000, 0.4492113000",  \
                        "0.1625591000, 0.1690582000, 0.1887622000, 0.2436570000, 0.4221250000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0331840100, 0.0422573200, 0.0787766500, 0.2304343000, 0.8461258000",  \
                        "0.0331800400, 0.0422538200, 0.0787747100, 0.2304337000, 0.8461268000",  \
                        "0.0331694900, 0.0422437500, 0.0787676400, 0.2304323000, 0.8461338000",  \
                        "0.0334071400, 0.0424656100, 0.0789110200, 0.2304639000, 0.8461337000",  \
                        "0.0351498900, 0.0439969200, 0.0799336100, 0.2308579000, 0.8460692000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0251426900, 0.0294361500, 0.0444141900, 0.0976754500, 0.3152520000",  \
                        "0.0251209500, 0.0294104000, 0.0444088000, 0.0976915500, 0.3152641000",  \
                        "0.0253215500, 0.0295526200, 0.0444603800, 0.0977392300, 0.3152899000",  \
                        "0.0254236700, 0.0295824900, 0.0443542400, 0.0974320500, 0.3146401000",  \
                        "0.0257240000, 0.0298841800, 0.0446309400, 0.0977800500, 0.3149420000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0582718500, 0.0612489150, 0.0729639300, 0.1189956300, 0.3020355000",  \
                        "0.0573522300, 0.0603341700, 0.0720458700, 0.1180719150, 0.3010956000",  \
                        "0.0568713600, 0.0598521300, 0.0715798200, 0.1176255600, 0.3005671500",  \
                        "0.0568645350, 0.0598486200, 0.0715942500, 0.1177435350, 0.3006276000",  \
                        "0.0576546750, 0.0606180900, 0.0723453900, 0.1185562950, 0.3015831000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0116749425, -0.0143613405, -0.0253859970, -0.0705113565, -0.2527433610",  \
                        "-0.0120600285, -0.0147430725, -0.0257854155, -0.0709458360, -0.2531751105",  \
                        "-0.0127342410, -0.0153769200, -0.0263660085, -0.0716227395, -0.2538730935",  \
                        "-0.0130670475, -0.0157151085, -0.0266446830, -0.0718854045, -0.2542424820",  \
                        "-0.0121933305, -0.0148582980, -0.0257771865, -0.0708983340, -0.2533451115");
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
                    values ("0.0929658800, 0.1017643000, 0.1326092000, 0.2438382000, 0.6797997000",  \
                        "0.1029593000, 0.1117503000, 0.1425118000, 0.2539122000, 0.6900048000",  \
                        "0.1388880000, 0.1475875000, 0.1780696000, 0.2896750000, 0.7267438000",  \
                        "0.1914140000, 0.2014217000, 0.2339867000, 0.3466036000, 0.7846267000",  \
                        "0.2025270000, 0.2164781000, 0.2564898000, 0.3723519000, 0.8104017000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1255385000, 0.1320101000, 0.1516380000, 0.2059678000, 0.3841728000",  \
                        "0.1388174000, 0.1452605000, 0.1648865000, 0.2192976000, 0.3975167000",  \
                        "0.1933364000, 0.1997080000, 0.2191920000, 0.2736423000, 0.4519458000",  \
                        "0.3588400000, 0.3661548000, 0.3875781000, 0.4444732000, 0.6236147000",  \
                        "0.6880834000, 0.6988059000, 0.7292469000, 0.7995453000, 0.9865125000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0319711600, 0.0411085900, 0.0779452700, 0.2303153000, 0.8462175000",  \
                        "0.0319545200, 0.0410958800, 0.0779501100, 0.2303140000, 0.8462206000",  \
                        "0.0328590000, 0.0417512100, 0.0782217700, 0.2303333000, 0.8462264000",  \
                        "0.0407171300, 0.0489313000, 0.0829490700, 0.2319836000, 0.8463640000",  \
                        "0.0600254300, 0.0683542600, 0.0981774500, 0.2359799000, 0.8479486000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0242981500, 0.0283336500, 0.0429262000, 0.0963460200, 0.3148263000",  \
                        "0.0243317600, 0.0283692200, 0.0429532800, 0.0963685400, 0.3148420000",  \
                        "0.0243444900, 0.0284118600, 0.0430355200, 0.0963766200, 0.3148551000",  \
                        "0.0309081600, 0.0348256000, 0.0484490100, 0.0993050100, 0.3151815000",  \
                        "0.0513210500, 0.0566318300, 0.0721045200, 0.1186225000, 0.3226504000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0258256050, 0.0289042650, 0.0409457100, 0.0871792350, 0.2696694000",  \
                        "0.0253934850, 0.0284692200, 0.0404761500, 0.0867865050, 0.2693184000",  \
                        "0.0245267100, 0.0275269800, 0.0393658200, 0.0857668500, 0.2687392500",  \
                        "0.0240647550, 0.0270055500, 0.0387125700, 0.0850332600, 0.2683395000",  \
                        "0.0250812900, 0.0279618300, 0.0395204550, 0.0856636950, 0.2690122500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0141957270, 0.0117112905, 0.0012371970, -0.0435454110, -0.2258165910",  \
                        "0.0133428555, 0.0108449250, 0.0003570255, -0.0443927250, -0.2266746885",  \
                        "0.0128908260, 0.0103446915, -0.0002313285, -0.0448849245, -0.2270592675",  \
                        "0.0125684130, 0.0099064485, -0.0008852610, -0.0453653265, -0.2271057555",  \
                        "0.0135484635, 0.0107678610, -0.0002964390, -0.0449597070, -0.2263770405");
                }
            }
        }
    }
}
