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
            capacitance : 0.0054941026;
            rise_capacitance : 0.0058241026;
            fall_capacitance : 0.0051641026;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0050291538;
            rise_capacitance : 0.0052739487;
            fall_capacitance : 0.0047843590;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0046585410;
            rise_capacitance : 0.0048417538;
            fall_capacitance : 0.0044753282;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0043265231;
            rise_capacitance : 0.0044286051;
            fall_capacitance : 0.0042244410;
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
                    values ("0.0862199400, 0.0949689700, 0.1280071000, 0.2504004000, 0.7214319000",  \
                        "0.0994948900, 0.1083200000, 0.1416031000, 0.2643867000, 0.7356242000",  \
                        "0.1548601000, 0.1635616000, 0.1967417000, 0.3199278000, 0.7918153000",  \
                        "0.3239150000, 0.3355638000, 0.3759646000, 0.5004857000, 0.9725046000",  \
                        "0.6691844000, 0.6901139000, 0.7636673000, 0.9764862000, 1.4920060000");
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
                    values ("0.0841486500, 0.0943203800, 0.1343033000, 0.2927278000, 0.9303266000",  \
                        "0.0838500100, 0.0940891500, 0.1342000000, 0.2927384000, 0.9303533000",  \
                        "0.0826314200, 0.0925106800, 0.1327279000, 0.2926366000, 0.9303633000",  \
                        "0.1297054000, 0.1385861000, 0.1686727000, 0.3006685000, 0.9303665000",  \
                        "0.2435351000, 0.2595196000, 0.3125756000, 0.4570645000, 0.9603530000");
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
                    values ("0.0463335600, 0.0493141350, 0.0610751700, 0.1073106450, 0.2905071000",  \
                        "0.0455128050, 0.0485278950, 0.0603799950, 0.1067749800, 0.2900508000",  \
                        "0.0447981300, 0.0477857250, 0.0596243700, 0.1061675550, 0.2897076000",  \
                        "0.0447755100, 0.0476934900, 0.0593414250, 0.1056348150, 0.2892571500",  \
                        "0.0462660900, 0.0490933950, 0.0604423950, 0.1060895550, 0.2890621500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050404575, 0.0022746360, -0.0089850930, -0.0545136150, -0.2369998215",  \
                        "0.0042618420, 0.0015878265, -0.0094304340, -0.0546936585, -0.2370480840",  \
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
                    values ("0.0733200600, 0.0816907100, 0.1134918000, 0.2334842000, 0.7023643000",  \
                        "0.0865940700, 0.0950604400, 0.1272338000, 0.2478675000, 0.7171194000",  \
                        "0.1419418000, 0.1501522000, 0.1820245000, 0.3031338000, 0.7733418000",  \
                        "0.2992600000, 0.3121954000, 0.3562168000, 0.4832726000, 0.9536340000",  \
                        "0.6160541000, 0.6397402000, 0.7213156000, 0.9482247000, 1.4726000000");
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
                    values ("0.0682587000, 0.0783212900, 0.1181751000, 0.2770770000, 0.9152926000",  \
                        "0.0680283500, 0.0781475900, 0.1181024000, 0.2770831000, 0.9153100000",  \
                        "0.0700036400, 0.0791161200, 0.1172541000, 0.2770180000, 0.9153177000",  \
                        "0.1219412000, 0.1311985000, 0.1623482000, 0.2884805000, 0.9153179000",  \
                        "0.2322206000, 0.2492898000, 0.3049758000, 0.4523341000, 0.9485849000");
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
                    values ("0.0375573900, 0.0405141750, 0.0521901900, 0.0982010250, 0.2810886000",  \
                        "0.0366713100, 0.0396819150, 0.0515131500, 0.0977967900, 0.2808370500",  \
                        "0.0358080450, 0.0387726300, 0.0505660350, 0.0970555950, 0.2804958000",  \
                        "0.0356885100, 0.0385795800, 0.0501440550, 0.0963040650, 0.2798718000",  \
                        "0.0369840900, 0.0397887750, 0.0510724500, 0.0965881800, 0.2794291500");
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
                    values ("0.0601319000, 0.0682269700, 0.0991264700, 0.2175835000, 0.6852893000",  \
                        "0.0735286600, 0.0817129800, 0.1130762000, 0.2324225000, 0.7006652000",  \
                        "0.1291576000, 0.1369268000, 0.1677652000, 0.2875569000, 0.7569770000",  \
                        "0.2714515000, 0.2863616000, 0.3354826000, 0.4674523000, 0.9370014000",  \
                        "0.5584002000, 0.5860957000, 0.6783916000, 0.9215586000, 1.4555580000");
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
                    values ("0.0543688600, 0.0643929000, 0.1043404000, 0.2638135000, 0.9022219000",  \
                        "0.0542118000, 0.0642838700, 0.1043010000, 0.2638071000, 0.9022323000",  \
                        "0.0603530600, 0.0686004600, 0.1046938000, 0.2637740000, 0.9022374000",  \
                        "0.1150621000, 0.1248243000, 0.1572958000, 0.2786298000, 0.9022377000",  \
                        "0.2219018000, 0.2402979000, 0.2987949000, 0.4485191000, 0.9384255000");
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
                    values ("0.0295526400, 0.0325435500, 0.0442404300, 0.0901683900, 0.2728830000",  \
                        "0.0286583700, 0.0317062200, 0.0436113600, 0.0899139150, 0.2728557000",  \
                        "0.0278337150, 0.0307951800, 0.0425842950, 0.0891021300, 0.2725417500",  \
                        "0.0277297800, 0.0306033000, 0.0421311150, 0.0882197550, 0.2718007500",  \
                        "0.0289323450, 0.0317142150, 0.0429425100, 0.0883751700, 0.2711689500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050275680, 0.0022681425, -0.0089816805, -0.0545016810, -0.2369836755",  \
                        "0.0042322995, 0.0015663960, -0.0094367910, -0.0546864630, -0.2370324255",  \
                        "0.0031302960, 0.0004465695, -0.0104428155, -0.0552398925, -0.2372141265",  \
                        "0.0025158900, -0.0002556840, -0.0113789325, -0.0562186755, -0.2377095825",  \
                        "0.0029506815, 0.0000795015, -0.0113342580, -0.0567506355, -0.2384458830");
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
                    values ("0.0463631400, 0.0546285400, 0.0855749600, 0.2037337000, 0.6713291000",  \
                        "0.0597455900, 0.0679494100, 0.0993115300, 0.2185890000, 0.6868690000",  \
                        "0.1141377000, 0.1232759000, 0.1539483000, 0.2735111000, 0.7431411000",  \
                        "0.2388620000, 0.2571342000, 0.3138021000, 0.4531994000, 0.9229181000",  \
                        "0.4936264000, 0.5277262000, 0.6349981000, 0.8968899000, 1.4410910000");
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
                    values ("0.0425482500, 0.0525972900, 0.0926579700, 0.2523967000, 0.8909965000",  \
                        "0.0424282400, 0.0525277200, 0.0926382000, 0.2524067000, 0.8910031000",  \
                        "0.0542415700, 0.0612751000, 0.0947382200, 0.2523922000, 0.8910066000",  \
                        "0.1094735000, 0.1197136000, 0.1531357000, 0.2704571000, 0.8910076000",  \
                        "0.2126949000, 0.2324586000, 0.2935641000, 0.4451072000, 0.9297233000");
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
                    values ("0.0223684500, 0.0254915700, 0.0373937850, 0.0833954550, 0.2660580000",  \
                        "0.0214264050, 0.0245499150, 0.0366389400, 0.0831208950, 0.2660716500",  \
                        "0.0207604800, 0.0237350100, 0.0355699500, 0.0822133650, 0.2657362500",  \
                        "0.0207577500, 0.0236213250, 0.0351234000, 0.0812243250, 0.2648919000",  \
                        "0.0219394500, 0.0246953850, 0.0358741500, 0.0812728800, 0.2640943500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0049168860, 0.0021782475, -0.0090410970, -0.0545309895, -0.2370028830",  \
                        "0.0040398930, 0.0013904085, -0.0095568720, -0.0547395810, -0.2370576780",  \
                        "0.0029187210, 0.0002348580, -0.0106382835, -0.0553526025, -0.2372627010",  \
                        "0.0025226175, -0.0002802735, -0.0114697830, -0.0563497935, -0.2377883040",  \
                        "0.0035869860, 0.0006538350, -0.0109356780, -0.0566351760, -0.2384911620");
                }
            }
        }
    }
}
