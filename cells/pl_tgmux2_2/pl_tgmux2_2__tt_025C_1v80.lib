library ("pl_tgmux2_2__tt_025C_1v80") {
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
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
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
        cell_leakage_power : 7.9500896e-05;
        leakage_power () {
            value : 3.8322546e-05;
            when : "!A0&!A1&!S";
        }
        leakage_power () {
            value : 5.8550517e-05;
            when : "!A0&!A1&S";
        }
        leakage_power () {
            value : 3.9744768e-05;
            when : "!A0&A1&!S";
        }
        leakage_power () {
            value : 1.1925993e-04;
            when : "!A0&A1&S";
        }
        leakage_power () {
            value : 9.9031959e-05;
            when : "A0&!A1&!S";
        }
        leakage_power () {
            value : 5.9972738e-05;
            when : "A0&!A1&S";
        }
        leakage_power () {
            value : 1.0044837e-04;
            when : "A0&A1&!S";
        }
        leakage_power () {
            value : 1.2067634e-04;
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
            capacitance : 0.0076630909;
            rise_capacitance : 0.0078763081;
            fall_capacitance : 0.0074498737;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0064680379;
            rise_capacitance : 0.0063182020;
            fall_capacitance : 0.0066178737;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0063332904;
            rise_capacitance : 0.0063871061;
            fall_capacitance : 0.0062794747;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A0&!S)|(A1&S)))";
            max_capacitance : 0.1667870000;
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
                    values ("0.1428809000, 0.1552404000, 0.1984484000, 0.3555147000, 0.9682402000",  \
                        "0.1484209000, 0.1607726000, 0.2039548000, 0.3608557000, 0.9736214000",  \
                        "0.1873091000, 0.1995926000, 0.2424624000, 0.3986058000, 1.0115820000",  \
                        "0.3283959000, 0.3470690000, 0.4038178000, 0.5640990000, 1.1765390000",  \
                        "0.6010349000, 0.6409128000, 0.7616267000, 1.0481630000, 1.6957550000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1096314000, 0.1183970000, 0.1447721000, 0.2182387000, 0.4590808000",  \
                        "0.1124590000, 0.1212532000, 0.1477735000, 0.2214614000, 0.4623717000",  \
                        "0.1532237000, 0.1624874000, 0.1901579000, 0.2653296000, 0.5067997000",  \
                        "0.2473746000, 0.2708499000, 0.3259832000, 0.4262561000, 0.6729665000",  \
                        "0.2086356000, 0.2641994000, 0.4357998000, 0.7180950000, 1.0937060000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0471127800, 0.0595775300, 0.1095848000, 0.3170650000, 1.1592050000",  \
                        "0.0470866600, 0.0595524500, 0.1095708000, 0.3170648000, 1.1592070000",  \
                        "0.0471585800, 0.0596309000, 0.1096522000, 0.3170809000, 1.1592090000",  \
                        "0.0750187100, 0.0886129000, 0.1326784000, 0.3197439000, 1.1592110000",  \
                        "0.1639945000, 0.1908101000, 0.2705105000, 0.4599724000, 1.1674130000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0355090000, 0.0410146300, 0.0608901700, 0.1331950000, 0.4294268000",  \
                        "0.0357472800, 0.0412722500, 0.0610965800, 0.1332536000, 0.4294368000",  \
                        "0.0405805200, 0.0454840100, 0.0639442500, 0.1343652000, 0.4295653000",  \
                        "0.1350877000, 0.1341010000, 0.1298817000, 0.1629115000, 0.4325449000",  \
                        "0.2994642000, 0.3408960000, 0.4193606000, 0.4083468000, 0.5501843000");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0299219400, 0.0325000800, 0.0426346200, 0.0823383000, 0.2385270000",  \
                        "0.0299273400, 0.0325069200, 0.0426385800, 0.0822931200, 0.2384892000",  \
                        "0.0299077200, 0.0324684000, 0.0425169000, 0.0819594000, 0.2382084000",  \
                        "0.0298715400, 0.0323674200, 0.0422857800, 0.0815455800, 0.2376540000",  \
                        "0.0301665600, 0.0325814400, 0.0423149400, 0.0813520800, 0.2372058000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0168519420, -0.0189570240, -0.0279184680, -0.0660770640, -0.2213066520",  \
                        "-0.0170169660, -0.0191602620, -0.0281382660, -0.0661963320, -0.2213466660",  \
                        "-0.0173392560, -0.0196202520, -0.0287932140, -0.0666493200, -0.2215022400",  \
                        "-0.0168532560, -0.0193012380, -0.0289179360, -0.0671601600, -0.2217964140",  \
                        "-0.0151310160, -0.0177877800, -0.0279781020, -0.0670938300, -0.2220858000");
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
                    values ("0.1283113000, 0.1405796000, 0.1837272000, 0.3406682000, 0.9530027000",  \
                        "0.1360294000, 0.1482928000, 0.1913338000, 0.3480638000, 0.9605449000",  \
                        "0.1789060000, 0.1910342000, 0.2336278000, 0.3896506000, 1.0026530000",  \
                        "0.3223569000, 0.3414223000, 0.3992187000, 0.5600691000, 1.1725380000",  \
                        "0.5962347000, 0.6364888000, 0.7581220000, 1.0458380000, 1.6938870000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1227361000, 0.1315126000, 0.1580184000, 0.2319149000, 0.4731456000",  \
                        "0.1243218000, 0.1331190000, 0.1597755000, 0.2338887000, 0.4751943000",  \
                        "0.1611580000, 0.1703194000, 0.1979154000, 0.2733295000, 0.5151765000",  \
                        "0.2559189000, 0.2789518000, 0.3330628000, 0.4323565000, 0.6792723000",  \
                        "0.2096148000, 0.2660284000, 0.4405293000, 0.7259582000, 1.1013980000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0463455700, 0.0588341000, 0.1090394000, 0.3170212000, 1.1593030000",  \
                        "0.0463502000, 0.0588396400, 0.1090580000, 0.3170268000, 1.1593080000",  \
                        "0.0466509700, 0.0591331300, 0.1092698000, 0.3170540000, 1.1593100000",  \
                        "0.0769343000, 0.0906634900, 0.1348533000, 0.3201492000, 1.1593120000",  \
                        "0.1667973000, 0.1935932000, 0.2729833000, 0.4616049000, 1.1677090000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0355483800, 0.0411425400, 0.0611879500, 0.1336491000, 0.4297141000",  \
                        "0.0357536900, 0.0413669100, 0.0613719900, 0.1337048000, 0.4297252000",  \
                        "0.0392376800, 0.0444707800, 0.0635354600, 0.1345494000, 0.4298320000",  \
                        "0.1289903000, 0.1280157000, 0.1250506000, 0.1609275000, 0.4326382000",  \
                        "0.2940368000, 0.3369358000, 0.4184960000, 0.4069681000, 0.5477449000");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0255263400, 0.0281318400, 0.0383475600, 0.0780615000, 0.2341278000",  \
                        "0.0255276000, 0.0281311200, 0.0383148000, 0.0779698800, 0.2340774000",  \
                        "0.0254329200, 0.0279916200, 0.0380379600, 0.0774927000, 0.2337444000",  \
                        "0.0253218600, 0.0278163000, 0.0377312400, 0.0769915800, 0.2331180000",  \
                        "0.0255927600, 0.0280054800, 0.0377359200, 0.0767682000, 0.2326230000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0122055480, -0.0143614800, -0.0234095040, -0.0616032360, -0.2168312220",  \
                        "-0.0123440580, -0.0145298700, -0.0235981440, -0.0617101920, -0.2168684100",  \
                        "-0.0127063980, -0.0150078600, -0.0242375040, -0.0621543240, -0.2170253520",  \
                        "-0.0122050260, -0.0146570940, -0.0242978220, -0.0626039460, -0.2172939660",  \
                        "-0.0105443460, -0.0131874660, -0.0233593740, -0.0624875040, -0.2175354720");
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
                    values ("0.2971499000, 0.3095424000, 0.3524941000, 0.5077848000, 1.1193110000",  \
                        "0.3074912000, 0.3198488000, 0.3627633000, 0.5180234000, 1.1295290000",  \
                        "0.3620898000, 0.3744660000, 0.4173893000, 0.5726688000, 1.1840060000",  \
                        "0.5471064000, 0.5594827000, 0.6024321000, 0.7579461000, 1.3690860000",  \
                        "0.9694904000, 0.9821210000, 1.0255550000, 1.1815170000, 1.7927890000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1508378000, 0.1594433000, 0.1857648000, 0.2598845000, 0.5012680000",  \
                        "0.1628491000, 0.1714312000, 0.1977150000, 0.2718725000, 0.5132939000",  \
                        "0.2072284000, 0.2158121000, 0.2419727000, 0.3159113000, 0.5573523000",  \
                        "0.2887982000, 0.2975251000, 0.3240511000, 0.3979492000, 0.6391229000",  \
                        "0.3293428000, 0.3381472000, 0.3649661000, 0.4394335000, 0.6804733000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0481948600, 0.0605762300, 0.1102842000, 0.3172214000, 1.1592060000",  \
                        "0.0481912700, 0.0605730100, 0.1102817000, 0.3172218000, 1.1592060000",  \
                        "0.0481827100, 0.0605648300, 0.1102760000, 0.3172210000, 1.1592080000",  \
                        "0.0481675700, 0.0605510400, 0.1102630000, 0.3172142000, 1.1592080000",  \
                        "0.0495820100, 0.0618431000, 0.1111424000, 0.3173128000, 1.1592340000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0357729800, 0.0415307000, 0.0618375900, 0.1340979000, 0.4297812000",  \
                        "0.0357497200, 0.0415089100, 0.0618418600, 0.1341156000, 0.4297856000",  \
                        "0.0356788500, 0.0413965700, 0.0617251000, 0.1341064000, 0.4298045000",  \
                        "0.0356309700, 0.0412899000, 0.0614146200, 0.1334434000, 0.4296145000",  \
                        "0.0359893700, 0.0416637000, 0.0618072800, 0.1340255000, 0.4290085000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0505375200, 0.0530704800, 0.0630459000, 0.1022212800, 0.2580714000",  \
                        "0.0497698200, 0.0523056600, 0.0622783800, 0.1014478200, 0.2572902000",  \
                        "0.0492238800, 0.0517611600, 0.0617405400, 0.1009206000, 0.2567178000",  \
                        "0.0490595400, 0.0515975400, 0.0615832200, 0.1008298800, 0.2565810000",  \
                        "0.0493250400, 0.0518592600, 0.0618525000, 0.1011733200, 0.2570058000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0094267800, -0.0117112500, -0.0210999960, -0.0595547640, -0.2148330060",  \
                        "-0.0096850800, -0.0119695680, -0.0213727860, -0.0598465980, -0.2151104040",  \
                        "-0.0101666160, -0.0124211520, -0.0218018160, -0.0603693360, -0.2156576220",  \
                        "-0.0106469280, -0.0128960460, -0.0222048180, -0.0607628160, -0.2161331460",  \
                        "-0.0104230440, -0.0126816480, -0.0219741660, -0.0604422900, -0.2159011980");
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
                    values ("0.1365691000, 0.1489629000, 0.1924848000, 0.3487821000, 0.9594434000",  \
                        "0.1477843000, 0.1601692000, 0.2036616000, 0.3602067000, 0.9709308000",  \
                        "0.1896545000, 0.2018556000, 0.2448109000, 0.4014718000, 1.0132450000",  \
                        "0.2855998000, 0.2988465000, 0.3435259000, 0.5012123000, 1.1140820000",  \
                        "0.3956219000, 0.4125997000, 0.4641011000, 0.6250909000, 1.2393950000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1816920000, 0.1904680000, 0.2171389000, 0.2908687000, 0.5317068000",  \
                        "0.1951633000, 0.2039376000, 0.2306903000, 0.3045674000, 0.5454350000",  \
                        "0.2503071000, 0.2590048000, 0.2856258000, 0.3595584000, 0.6004900000",  \
                        "0.4315630000, 0.4403159000, 0.4670329000, 0.5414585000, 0.7829035000",  \
                        "0.8275919000, 0.8402849000, 0.8765435000, 0.9635050000, 1.2124600000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0464141800, 0.0588602300, 0.1090027000, 0.3170238000, 1.1593030000",  \
                        "0.0464093800, 0.0588565000, 0.1090048000, 0.3170227000, 1.1593090000",  \
                        "0.0464557100, 0.0589491900, 0.1091234000, 0.3170311000, 1.1593110000",  \
                        "0.0533516200, 0.0652379900, 0.1133790000, 0.3181941000, 1.1593120000",  \
                        "0.0741401000, 0.0851297300, 0.1283067000, 0.3230609000, 1.1611910000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0340871300, 0.0396049000, 0.0595173400, 0.1321382000, 0.4291945000",  \
                        "0.0341507000, 0.0396694700, 0.0595697300, 0.1321798000, 0.4292137000",  \
                        "0.0341705200, 0.0397078800, 0.0596324400, 0.1321837000, 0.4292244000",  \
                        "0.0362924800, 0.0415706600, 0.0608979400, 0.1326624000, 0.4292601000",  \
                        "0.0597830500, 0.0658824700, 0.0848908600, 0.1502948000, 0.4356106000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0229010400, 0.0255339000, 0.0358414200, 0.0753744600, 0.2309850000",  \
                        "0.0226094400, 0.0252396000, 0.0355428000, 0.0751437000, 0.2307762000",  \
                        "0.0219862800, 0.0245682000, 0.0347212800, 0.0743509800, 0.2302650000",  \
                        "0.0213195600, 0.0238494600, 0.0338812200, 0.0734515200, 0.2296944000",  \
                        "0.0215094600, 0.0239887800, 0.0338932800, 0.0732945600, 0.2296296000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0128927700, 0.0107818380, 0.0018655200, -0.0362633040, -0.1915585020",  \
                        "0.0121192920, 0.0100024740, 0.0010861560, -0.0370143720, -0.1923169320",  \
                        "0.0116257860, 0.0094868460, 0.0005359140, -0.0375061140, -0.1927675260",  \
                        "0.0112121820, 0.0089869320, -0.0001271520, -0.0380199600, -0.1929654540",  \
                        "0.0113956380, 0.0090776340, -0.0002426220, -0.0382069440, -0.1928093940");
                }
            }
        }
    }
}
