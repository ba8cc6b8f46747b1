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
        cell_leakage_power : 1.9629563e-04;
        leakage_power () {
            value : 3.5203306e-09;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 8.3454785e-09;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 7.4327006e-09;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 2.4417717e-08;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 4.8610074e-09;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 2.0757216e-08;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 1.6559380e-08;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 4.6475036e-07;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 4.2077622e-09;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 1.2879128e-08;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 1.0911023e-08;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 2.3482777e-07;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 6.2538020e-09;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 1.0704139e-07;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 5.3120236e-08;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 3.1397501e-03;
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
            capacitance : 0.0056331538;
            rise_capacitance : 0.0059803543;
            fall_capacitance : 0.0052859534;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0051784974;
            rise_capacitance : 0.0054426760;
            fall_capacitance : 0.0049143189;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0048036359;
            rise_capacitance : 0.0050014406;
            fall_capacitance : 0.0046058312;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0045040555;
            rise_capacitance : 0.0046502695;
            fall_capacitance : 0.0043578415;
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
                    values ("0.0862199700, 0.0949702100, 0.1280071000, 0.2504004000, 0.7214319000",  \
                        "0.0994949000, 0.1083200000, 0.1416033000, 0.2643867000, 0.7356242000",  \
                        "0.1548601000, 0.1635617000, 0.1967417000, 0.3199278000, 0.7918153000",  \
                        "0.3239150000, 0.3355638000, 0.3759646000, 0.5004858000, 0.9725046000",  \
                        "0.6691844000, 0.6901139000, 0.7636673000, 0.9764863000, 1.4920060000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0556188200, 0.0618174400, 0.0851124000, 0.1736495000, 0.5238203000",  \
                        "0.0610875900, 0.0674757700, 0.0912531900, 0.1802953000, 0.5307314000",  \
                        "0.0714339700, 0.0784178700, 0.1039303000, 0.1947225000, 0.5458427000",  \
                        "0.0722956900, 0.0822616300, 0.1157742000, 0.2201799000, 0.5794579000",  \
                        "-0.0114955200, 0.0071069140, 0.0683427800, 0.2316668000, 0.6504613000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0841486600, 0.0943206700, 0.1343038000, 0.2927278000, 0.9303266000",  \
                        "0.0838500100, 0.0940891500, 0.1342006000, 0.2927384000, 0.9303533000",  \
                        "0.0826313800, 0.0925105400, 0.1327279000, 0.2926366000, 0.9303633000",  \
                        "0.1297054000, 0.1385861000, 0.1686727000, 0.3006673000, 0.9303665000",  \
                        "0.2435351000, 0.2595196000, 0.3125756000, 0.4570640000, 0.9603530000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0358171200, 0.0431742300, 0.0724486200, 0.1897743000, 0.6605894000",  \
                        "0.0359158800, 0.0432551100, 0.0724839500, 0.1897749000, 0.6605942000",  \
                        "0.0405134200, 0.0476525400, 0.0757141100, 0.1904553000, 0.6606024000",  \
                        "0.0642272300, 0.0711022500, 0.0982670000, 0.2083765000, 0.6638892000",  \
                        "0.1382351000, 0.1475613000, 0.1813774000, 0.2918375000, 0.7192406000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0469737450, 0.0498948450, 0.0614946150, 0.1075044750, 0.2905636500",  \
                        "0.0461370000, 0.0490943700, 0.0607926150, 0.1069672500, 0.2901054000",  \
                        "0.0453765000, 0.0483141750, 0.0600159300, 0.1063545600, 0.2897622000",  \
                        "0.0452368800, 0.0481238550, 0.0596779950, 0.1058077800, 0.2893117500",  \
                        "0.0465539100, 0.0493683450, 0.0606752250, 0.1062299550, 0.2891109000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050404770, 0.0022746555, -0.0089850735, -0.0545135955, -0.2369998215",  \
                        "0.0042618615, 0.0015878265, -0.0094304340, -0.0546936585, -0.2370480840",  \
                        "0.0031536180, 0.0004744155, -0.0104233935, -0.0552424275, -0.2372278350",  \
                        "0.0024752520, -0.0002899845, -0.0113937915, -0.0562286400, -0.2377218480",  \
                        "0.0026355810, -0.0002073630, -0.0115506885, -0.0568572810, -0.2384834985");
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
                    values ("0.0733200800, 0.0816906900, 0.1134918000, 0.2334842000, 0.7023643000",  \
                        "0.0865940700, 0.0950604400, 0.1272340000, 0.2478675000, 0.7171194000",  \
                        "0.1419418000, 0.1501522000, 0.1820245000, 0.3031338000, 0.7733418000",  \
                        "0.2992600000, 0.3121954000, 0.3562168000, 0.4832726000, 0.9536340000",  \
                        "0.6160541000, 0.6397402000, 0.7213156000, 0.9482245000, 1.4726000000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505219400, 0.0566544700, 0.0798344400, 0.1683280000, 0.5185021000",  \
                        "0.0566758500, 0.0629839300, 0.0866241700, 0.1756222000, 0.5260598000",  \
                        "0.0705731400, 0.0778646100, 0.1040918000, 0.1952839000, 0.5464395000",  \
                        "0.0776106800, 0.0896873600, 0.1295617000, 0.2430426000, 0.6045814000",  \
                        "0.0042928080, 0.0269352800, 0.1008576000, 0.2947675000, 0.7483178000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0682587000, 0.0783220700, 0.1181751000, 0.2770770000, 0.9152926000",  \
                        "0.0680283500, 0.0781475900, 0.1181024000, 0.2770831000, 0.9153100000",  \
                        "0.0700036100, 0.0791161700, 0.1172541000, 0.2770180000, 0.9153177000",  \
                        "0.1219412000, 0.1311985000, 0.1623482000, 0.2884805000, 0.9153179000",  \
                        "0.2322206000, 0.2492898000, 0.3049758000, 0.4523340000, 0.9485849000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0352332600, 0.0426499900, 0.0721147000, 0.1897151000, 0.6605895000",  \
                        "0.0352748400, 0.0426789300, 0.0721277500, 0.1897154000, 0.6605963000",  \
                        "0.0427021700, 0.0496979100, 0.0770629500, 0.1906507000, 0.6606003000",  \
                        "0.0767792900, 0.0843798400, 0.1125250000, 0.2174931000, 0.6642027000",  \
                        "0.1611822000, 0.1727226000, 0.2129456000, 0.3337486000, 0.7422773000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0378668550, 0.0407982900, 0.0523970850, 0.0982983300, 0.2811159000",  \
                        "0.0369731700, 0.0399574500, 0.0517169250, 0.0978933150, 0.2808643500",  \
                        "0.0360882600, 0.0390302250, 0.0507594750, 0.0971491950, 0.2805231000",  \
                        "0.0359139300, 0.0387903750, 0.0503103900, 0.0963906450, 0.2798991000",  \
                        "0.0371367750, 0.0399338550, 0.0511929600, 0.0966587700, 0.2794545000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050461905, 0.0022842495, -0.0089688690, -0.0544931400, -0.2369771820",  \
                        "0.0042638700, 0.0015864030, -0.0094222830, -0.0546775905, -0.2370206670",  \
                        "0.0031468515, 0.0004692675, -0.0104259090, -0.0552298305, -0.2372113185",  \
                        "0.0024824865, -0.0002823600, -0.0113903010, -0.0562194165, -0.2377057410",  \
                        "0.0027326130, -0.0001192035, -0.0114834720, -0.0568256325, -0.2384645835");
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
                    values ("0.0601319100, 0.0682261700, 0.0991264700, 0.2175835000, 0.6852894000",  \
                        "0.0735286600, 0.0817129800, 0.1130763000, 0.2324225000, 0.7006653000",  \
                        "0.1291576000, 0.1369269000, 0.1677652000, 0.2875569000, 0.7569770000",  \
                        "0.2714515000, 0.2863616000, 0.3354826000, 0.4674523000, 0.9370014000",  \
                        "0.5584002000, 0.5860957000, 0.6783916000, 0.9215587000, 1.4555580000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428950900, 0.0488542200, 0.0717154700, 0.1600648000, 0.5102530000",  \
                        "0.0500255000, 0.0561202600, 0.0793905000, 0.1682292000, 0.5186606000",  \
                        "0.0691178300, 0.0770435200, 0.1043426000, 0.1956724000, 0.5469406000",  \
                        "0.0816782100, 0.0962061800, 0.1436658000, 0.2710982000, 0.6352612000",  \
                        "0.0211271200, 0.0479631100, 0.1349551000, 0.3609254000, 0.8634102000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0543688600, 0.0643932700, 0.1043404000, 0.2638135000, 0.9022219000",  \
                        "0.0542118000, 0.0642838700, 0.1043012000, 0.2638071000, 0.9022323000",  \
                        "0.0603531600, 0.0686004800, 0.1046938000, 0.2637740000, 0.9022374000",  \
                        "0.1150621000, 0.1248243000, 0.1572958000, 0.2786305000, 0.9022377000",  \
                        "0.2219018000, 0.2402979000, 0.2987949000, 0.4485188000, 0.9384255000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0339042800, 0.0414357100, 0.0713115700, 0.1895673000, 0.6605892000",  \
                        "0.0338201200, 0.0413198400, 0.0712426500, 0.1895602000, 0.6605956000",  \
                        "0.0459560200, 0.0527641800, 0.0786198000, 0.1903853000, 0.6605973000",  \
                        "0.0875974000, 0.0965142000, 0.1276648000, 0.2305410000, 0.6637251000",  \
                        "0.1761932000, 0.1907747000, 0.2396687000, 0.3767197000, 0.7764747000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0296569650, 0.0326385150, 0.0443114100, 0.0902025150, 0.2728927500",  \
                        "0.0287601600, 0.0317996250, 0.0436811700, 0.0899476500, 0.2728674000",  \
                        "0.0279282900, 0.0308823450, 0.0426504000, 0.0891346950, 0.2725515000",  \
                        "0.0278073900, 0.0306756450, 0.0421882500, 0.0882501750, 0.2718105000",  \
                        "0.0289910400, 0.0317695950, 0.0429871650, 0.0884001300, 0.2711787000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050275875, 0.0022681620, -0.0089816805, -0.0545016810, -0.2369836560",  \
                        "0.0042323190, 0.0015663960, -0.0094367715, -0.0546864630, -0.2370324060",  \
                        "0.0031303155, 0.0004465695, -0.0104427960, -0.0552398925, -0.2372141070",  \
                        "0.0025159095, -0.0002556840, -0.0113789130, -0.0562186560, -0.2377095825",  \
                        "0.0029506815, 0.0000795210, -0.0113342385, -0.0567506355, -0.2384458635");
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
                    values ("0.0463631500, 0.0546288100, 0.0855749600, 0.2037337000, 0.6713291000",  \
                        "0.0597455900, 0.0679494100, 0.0993114000, 0.2185890000, 0.6868690000",  \
                        "0.1141376000, 0.1232762000, 0.1539483000, 0.2735111000, 0.7431412000",  \
                        "0.2388620000, 0.2571342000, 0.3138021000, 0.4531994000, 0.9229181000",  \
                        "0.4936264000, 0.5277262000, 0.6349981000, 0.8968900000, 1.4410910000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0332676300, 0.0389104300, 0.0610883400, 0.1491211000, 0.4993445000",  \
                        "0.0419594400, 0.0475799800, 0.0699992300, 0.1585073000, 0.5089901000",  \
                        "0.0655145300, 0.0745386400, 0.1039396000, 0.1934615000, 0.5445200000",  \
                        "0.0791832800, 0.0960022200, 0.1504679000, 0.2933708000, 0.6575684000",  \
                        "0.0247732900, 0.0546123900, 0.1515208000, 0.4041457000, 0.9593844000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0425482500, 0.0525976200, 0.0926570300, 0.2523967000, 0.8909965000",  \
                        "0.0424282400, 0.0525277200, 0.0926377400, 0.2524067000, 0.8910031000",  \
                        "0.0542409500, 0.0612748000, 0.0947382200, 0.2523922000, 0.8910066000",  \
                        "0.1094735000, 0.1197136000, 0.1531357000, 0.2704561000, 0.8910076000",  \
                        "0.2126949000, 0.2324586000, 0.2935641000, 0.4451069000, 0.9297233000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0313437300, 0.0390098000, 0.0695557400, 0.1892067000, 0.6605887000",  \
                        "0.0310796400, 0.0383747300, 0.0691622400, 0.1891595000, 0.6605954000",  \
                        "0.0497741800, 0.0569505300, 0.0817836100, 0.1890051000, 0.6606006000",  \
                        "0.0974445100, 0.1084646000, 0.1445546000, 0.2501703000, 0.6631602000",  \
                        "0.1880147000, 0.2078058000, 0.2702516000, 0.4304807000, 0.8329401000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0223684500, 0.0254917650, 0.0373935900, 0.0833956500, 0.2660580000",  \
                        "0.0214264050, 0.0245499150, 0.0366389400, 0.0831210900, 0.2660716500",  \
                        "0.0207602850, 0.0237350100, 0.0355699500, 0.0822131700, 0.2657362500",  \
                        "0.0207577500, 0.0236213250, 0.0351234000, 0.0812243250, 0.2648919000",  \
                        "0.0219394500, 0.0246953850, 0.0358741500, 0.0812728800, 0.2640943500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0049169055, 0.0021782475, -0.0090410775, -0.0545309700, -0.2370028635",  \
                        "0.0040398930, 0.0013904085, -0.0095568720, -0.0547395810, -0.2370576780",  \
                        "0.0029187405, 0.0002348580, -0.0106382835, -0.0553525830, -0.2372627010",  \
                        "0.0025226175, -0.0002802735, -0.0114697635, -0.0563497740, -0.2377882845",  \
                        "0.0035870055, 0.0006538545, -0.0109356585, -0.0566351565, -0.2384911425");
                }
            }
        }
    }
}
