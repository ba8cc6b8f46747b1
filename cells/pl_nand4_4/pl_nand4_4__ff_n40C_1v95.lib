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
        cell_leakage_power : 0.0001959271;
        leakage_power () {
            value : -0.0000003078;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : -0.0000003078;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : -0.0000003095;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : -0.0000003078;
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
            value : -0.0000003078;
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
            capacitance : 0.0054941026;
            rise_capacitance : 0.0058241026;
            fall_capacitance : 0.0051641026;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0050291590;
            rise_capacitance : 0.0052739487;
            fall_capacitance : 0.0047843692;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0046585462;
            rise_capacitance : 0.0048417590;
            fall_capacitance : 0.0044753333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0043265179;
            rise_capacitance : 0.0044286000;
            fall_capacitance : 0.0042244359;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.2135250000;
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
                    values ("0.0862197700, 0.0949688000, 0.1280069000, 0.2504003000, 0.7214319000",  \
                        "0.0994947300, 0.1083199000, 0.1416029000, 0.2643865000, 0.7356241000",  \
                        "0.1548646000, 0.1635658000, 0.1967431000, 0.3199307000, 0.7918152000",  \
                        "0.3239149000, 0.3355638000, 0.3759663000, 0.5004874000, 0.9725146000",  \
                        "0.6691841000, 0.6901135000, 0.7636671000, 0.9764861000, 1.4920070000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0556187200, 0.0618173400, 0.0851123100, 0.1736494000, 0.5238202000",  \
                        "0.0610874900, 0.0674756700, 0.0912531000, 0.1802952000, 0.5307313000",  \
                        "0.0714338600, 0.0784177600, 0.1039302000, 0.1947224000, 0.5458426000",  \
                        "0.0722955300, 0.0822614800, 0.1157741000, 0.2201798000, 0.5794578000",  \
                        "-0.0114958200, 0.0071066370, 0.0683425700, 0.2316667000, 0.6504612000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0841485000, 0.0943202300, 0.1343031000, 0.2927276000, 0.9303265000",  \
                        "0.0838498700, 0.0940890200, 0.1341999000, 0.2927383000, 0.9303531000",  \
                        "0.0826308700, 0.0925103300, 0.1327279000, 0.2926369000, 0.9303631000",  \
                        "0.1297051000, 0.1385858000, 0.1686711000, 0.3006677000, 0.9303664000",  \
                        "0.2435348000, 0.2595193000, 0.3125754000, 0.4570643000, 0.9603524000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0358170000, 0.0431741200, 0.0724485100, 0.1897742000, 0.6605893000",  \
                        "0.0359157600, 0.0432549900, 0.0724838400, 0.1897747000, 0.6605940000",  \
                        "0.0405133000, 0.0476524300, 0.0757140000, 0.1904552000, 0.6606023000",  \
                        "0.0642271200, 0.0711021400, 0.0982669000, 0.2083764000, 0.6638891000",  \
                        "0.1382350000, 0.1475612000, 0.1813773000, 0.2918374000, 0.7192405000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0463335600, 0.0493141350, 0.0610751700, 0.1073106450, 0.2905071000",  \
                        "0.0455128050, 0.0485278950, 0.0603798000, 0.1067749800, 0.2900488500",  \
                        "0.0447998850, 0.0477872850, 0.0596247600, 0.1061687250, 0.2897076000",  \
                        "0.0447753150, 0.0476934900, 0.0593418150, 0.1056354000, 0.2892610500",  \
                        "0.0462658950, 0.0490932000, 0.0604422000, 0.1060895550, 0.2890621500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050404575, 0.0022746360, -0.0089850930, -0.0545136150, -0.2369998215",  \
                        "0.0042618420, 0.0015878070, -0.0094304340, -0.0546936585, -0.2370480840",  \
                        "0.0031535985, 0.0004743960, -0.0104233935, -0.0552424470, -0.2372278545",  \
                        "0.0024752325, -0.0002899845, -0.0113937915, -0.0562286400, -0.2377218480",  \
                        "0.0026355615, -0.0002073630, -0.0115506885, -0.0568572810, -0.2384834985");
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
                    values ("0.0733198300, 0.0816904800, 0.1134916000, 0.2334841000, 0.7023642000",  \
                        "0.0865939400, 0.0950603100, 0.1272336000, 0.2478674000, 0.7171193000",  \
                        "0.1419429000, 0.1501531000, 0.1820244000, 0.3031343000, 0.7733417000",  \
                        "0.2992599000, 0.3121954000, 0.3562166000, 0.4832724000, 0.9536344000",  \
                        "0.6160537000, 0.6397398000, 0.7213153000, 0.9482245000, 1.4726000000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505218500, 0.0566543700, 0.0798343500, 0.1683279000, 0.5185021000",  \
                        "0.0566757500, 0.0629838400, 0.0866240800, 0.1756221000, 0.5260597000",  \
                        "0.0705730200, 0.0778645000, 0.1040917000, 0.1952838000, 0.5464395000",  \
                        "0.0776104800, 0.0896871800, 0.1295615000, 0.2430425000, 0.6045813000",  \
                        "0.0042924370, 0.0269349500, 0.1008574000, 0.2947673000, 0.7483177000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0682585700, 0.0783211600, 0.1181750000, 0.2770769000, 0.9152924000",  \
                        "0.0680281900, 0.0781474300, 0.1181023000, 0.2770830000, 0.9153098000",  \
                        "0.0700031600, 0.0791157600, 0.1172540000, 0.2770179000, 0.9153176000",  \
                        "0.1219410000, 0.1311983000, 0.1623481000, 0.2884804000, 0.9153178000",  \
                        "0.2322203000, 0.2492896000, 0.3049756000, 0.4523340000, 0.9485848000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0352331400, 0.0426498700, 0.0721145800, 0.1897150000, 0.6605894000",  \
                        "0.0352747300, 0.0426788100, 0.0721276300, 0.1897153000, 0.6605962000",  \
                        "0.0427020600, 0.0496978000, 0.0770628400, 0.1906506000, 0.6606002000",  \
                        "0.0767791700, 0.0843797200, 0.1125249000, 0.2174930000, 0.6642026000",  \
                        "0.1611820000, 0.1727224000, 0.2129454000, 0.3337485000, 0.7422772000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0375573900, 0.0405141750, 0.0521901900, 0.0982008300, 0.2810886000",  \
                        "0.0366711150, 0.0396819150, 0.0515131500, 0.0977967900, 0.2808370500",  \
                        "0.0358084350, 0.0387730200, 0.0505660350, 0.0970555950, 0.2804958000",  \
                        "0.0356883150, 0.0385795800, 0.0501438600, 0.0963038700, 0.2798718000",  \
                        "0.0369840900, 0.0397887750, 0.0510722550, 0.0965881800, 0.2794291500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050461710, 0.0022842495, -0.0089688690, -0.0544931400, -0.2369772015",  \
                        "0.0042638700, 0.0015863835, -0.0094222830, -0.0546776100, -0.2370206670",  \
                        "0.0031468320, 0.0004692480, -0.0104259090, -0.0552298305, -0.2372113380",  \
                        "0.0024824865, -0.0002823600, -0.0113903205, -0.0562194360, -0.2377057605",  \
                        "0.0027326130, -0.0001192035, -0.0114834915, -0.0568256520, -0.2384646030");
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
                    values ("0.0601316900, 0.0682267900, 0.0991263500, 0.2175834000, 0.6852892000",  \
                        "0.0735285300, 0.0817128500, 0.1130760000, 0.2324224000, 0.7006651000",  \
                        "0.1291591000, 0.1369284000, 0.1677651000, 0.2875568000, 0.7569769000",  \
                        "0.2714513000, 0.2863615000, 0.3354833000, 0.4674522000, 0.9370012000",  \
                        "0.5583997000, 0.5860953000, 0.6783913000, 0.9215584000, 1.4555580000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428949900, 0.0488541300, 0.0717153800, 0.1600647000, 0.5102529000",  \
                        "0.0500254000, 0.0561201600, 0.0793904200, 0.1682291000, 0.5186606000",  \
                        "0.0691177000, 0.0770434100, 0.1043425000, 0.1956723000, 0.5469405000",  \
                        "0.0816779700, 0.0962059600, 0.1436656000, 0.2710981000, 0.6352611000",  \
                        "0.0211266800, 0.0479627100, 0.1349548000, 0.3609252000, 0.8634101000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0543687300, 0.0643927600, 0.1043402000, 0.2638133000, 0.9022217000",  \
                        "0.0542118200, 0.0642837100, 0.1043009000, 0.2638069000, 0.9022322000",  \
                        "0.0603519700, 0.0685995700, 0.1046937000, 0.2637738000, 0.9022372000",  \
                        "0.1150619000, 0.1248241000, 0.1572949000, 0.2786296000, 0.9022375000",  \
                        "0.2219015000, 0.2402976000, 0.2987947000, 0.4485190000, 0.9384253000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0339041700, 0.0414355900, 0.0713114600, 0.1895672000, 0.6605891000",  \
                        "0.0338200000, 0.0413197200, 0.0712425300, 0.1895601000, 0.6605955000",  \
                        "0.0459559100, 0.0527640700, 0.0786197000, 0.1903852000, 0.6605972000",  \
                        "0.0875972600, 0.0965140600, 0.1276647000, 0.2305409000, 0.6637250000",  \
                        "0.1761929000, 0.1907745000, 0.2396685000, 0.3767196000, 0.7764746000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0295526400, 0.0325435500, 0.0442404300, 0.0901683900, 0.2728830000",  \
                        "0.0286583700, 0.0317062200, 0.0436113600, 0.0899137200, 0.2728557000",  \
                        "0.0278343000, 0.0307957650, 0.0425841000, 0.0891019350, 0.2725398000",  \
                        "0.0277295850, 0.0306031050, 0.0421313100, 0.0882197550, 0.2718007500",  \
                        "0.0289323450, 0.0317142150, 0.0429425100, 0.0883749750, 0.2711689500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050275680, 0.0022681425, -0.0089816805, -0.0545016810, -0.2369836755",  \
                        "0.0042322995, 0.0015663960, -0.0094367910, -0.0546864630, -0.2370324255",  \
                        "0.0031302960, 0.0004465695, -0.0104428155, -0.0552398925, -0.2372141265",  \
                        "0.0025158900, -0.0002556840, -0.0113789325, -0.0562186755, -0.2377095825",  \
                        "0.0029506815, 0.0000795015, -0.0113342580, -0.0567506550, -0.2384458830");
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
                    values ("0.0463629700, 0.0546231400, 0.0855748400, 0.2037336000, 0.6713290000",  \
                        "0.0597454300, 0.0679492800, 0.0993114100, 0.2185888000, 0.6868689000",  \
                        "0.1141387000, 0.1232762000, 0.1539482000, 0.2735109000, 0.7431410000",  \
                        "0.2388617000, 0.2571340000, 0.3138049000, 0.4531993000, 0.9229180000",  \
                        "0.4936258000, 0.5277257000, 0.6349977000, 0.8968897000, 1.4410920000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0332675400, 0.0389103400, 0.0610882500, 0.1491210000, 0.4993444000",  \
                        "0.0419593600, 0.0475799000, 0.0699991500, 0.1585072000, 0.5089900000",  \
                        "0.0655143800, 0.0745385100, 0.1039395000, 0.1934614000, 0.5445199000",  \
                        "0.0791830100, 0.0960019700, 0.1504677000, 0.2933707000, 0.6575683000",  \
                        "0.0247727900, 0.0546119500, 0.1515205000, 0.4041455000, 0.9593843000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0425480900, 0.0525969400, 0.0926578100, 0.2523966000, 0.8909964000",  \
                        "0.0424280900, 0.0525275700, 0.0926380500, 0.2524065000, 0.8910029000",  \
                        "0.0542404400, 0.0612746700, 0.0947380800, 0.2523921000, 0.8910064000",  \
                        "0.1094733000, 0.1197134000, 0.1531326000, 0.2704569000, 0.8910074000",  \
                        "0.2126946000, 0.2324583000, 0.2935639000, 0.4451071000, 0.9297229000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0313436000, 0.0390096800, 0.0695556200, 0.1892066000, 0.6605886000",  \
                        "0.0310795300, 0.0383746100, 0.0691621200, 0.1891593000, 0.6605953000",  \
                        "0.0497740700, 0.0569504200, 0.0817835200, 0.1890050000, 0.6606005000",  \
                        "0.0974443300, 0.1084644000, 0.1445544000, 0.2501702000, 0.6631601000",  \
                        "0.1880144000, 0.2078055000, 0.2702514000, 0.4304805000, 0.8329400000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0223684500, 0.0254997600, 0.0373935900, 0.0833954550, 0.2660580000",  \
                        "0.0214264050, 0.0245497200, 0.0366387450, 0.0831208950, 0.2660716500",  \
                        "0.0207606750, 0.0237350100, 0.0355699500, 0.0822133650, 0.2657362500",  \
                        "0.0207575550, 0.0236213250, 0.0351239850, 0.0812241300, 0.2648899500",  \
                        "0.0219394500, 0.0246951900, 0.0358741500, 0.0812728800, 0.2640943500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0049168860, 0.0021782280, -0.0090410970, -0.0545309895, -0.2370028830",  \
                        "0.0040398930, 0.0013903890, -0.0095568720, -0.0547395810, -0.2370576780",  \
                        "0.0029187210, 0.0002348580, -0.0106382835, -0.0553526025, -0.2372627010",  \
                        "0.0025226175, -0.0002802735, -0.0114697830, -0.0563497935, -0.2377883040",  \
                        "0.0035869860, 0.0006538545, -0.0109356780, -0.0566351760, -0.2384911620");
                }
            }
        }
    }
}
