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
            capacitance : 0.0056332424;
            rise_capacitance : 0.0059802797;
            fall_capacitance : 0.0052862051;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0051782862;
            rise_capacitance : 0.0054425828;
            fall_capacitance : 0.0049139897;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0048033727;
            rise_capacitance : 0.0050013823;
            fall_capacitance : 0.0046053632;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0045033333;
            rise_capacitance : 0.0046492779;
            fall_capacitance : 0.0043573888;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.2135290000;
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
                    values ("0.0862026500, 0.0949486400, 0.1279784000, 0.2503779000, 0.7214275000",  \
                        "0.0994839400, 0.1083047000, 0.1415734000, 0.2643443000, 0.7356210000",  \
                        "0.1548462000, 0.1635473000, 0.1967208000, 0.3198873000, 0.7917784000",  \
                        "0.3238959000, 0.3355426000, 0.3759394000, 0.5004536000, 0.9724644000",  \
                        "0.6691635000, 0.6900905000, 0.7636372000, 0.9764437000, 1.4919620000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0555993500, 0.0617892400, 0.0850900500, 0.1736476000, 0.5238259000",  \
                        "0.0610779100, 0.0674542900, 0.0912276300, 0.1802916000, 0.5307026000",  \
                        "0.0714422600, 0.0784105100, 0.1039119000, 0.1947182000, 0.5458319000",  \
                        "0.0722798600, 0.0822540800, 0.1157561000, 0.2201807000, 0.5794562000",  \
                        "-0.0114991100, 0.0071012510, 0.0683165300, 0.2316498000, 0.6504651000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0841445800, 0.0943082000, 0.1342756000, 0.2927129000, 0.9303375000",  \
                        "0.0838477200, 0.0940779600, 0.1341730000, 0.2926965000, 0.9303370000",  \
                        "0.0826386600, 0.0925080900, 0.1327086000, 0.2925986000, 0.9303369000",  \
                        "0.1297514000, 0.1386351000, 0.1686888000, 0.3006458000, 0.9303359000",  \
                        "0.2435542000, 0.2595381000, 0.3126075000, 0.4570853000, 0.9603521000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0358110000, 0.0431676000, 0.0724423700, 0.1897732000, 0.6606028000",  \
                        "0.0359097500, 0.0432466100, 0.0724767600, 0.1897762000, 0.6606040000",  \
                        "0.0405098300, 0.0476498000, 0.0757086200, 0.1904551000, 0.6606016000",  \
                        "0.0642500000, 0.0711111300, 0.0982780300, 0.2083812000, 0.6638896000",  \
                        "0.1382505000, 0.1475794000, 0.1814058000, 0.2918550000, 0.7192263000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0469575600, 0.0498800250, 0.0614807700, 0.1074958950, 0.2905617000",  \
                        "0.0461253000, 0.0490779900, 0.0607772100, 0.1069463850, 0.2901054000",  \
                        "0.0453683100, 0.0483054000, 0.0600048150, 0.1063340850, 0.2897427000",  \
                        "0.0452345400, 0.0481211250, 0.0596711700, 0.1057910100, 0.2892903000",  \
                        "0.0465519600, 0.0493662000, 0.0606724950, 0.1062190350, 0.2890914000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050111685, 0.0022467510, -0.0090079665, -0.0545237745, -0.2370008550",  \
                        "0.0042380130, 0.0015640170, -0.0094517865, -0.0546966615, -0.2370466605",  \
                        "0.0031346250, 0.0004546620, -0.0104419770, -0.0552481410, -0.2372310330",  \
                        "0.0024629280, -0.0003017040, -0.0114067005, -0.0562320525, -0.2377227645",  \
                        "0.0026287755, -0.0002147535, -0.0115589175, -0.0568662510, -0.2384838495");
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
                    values ("0.0733108800, 0.0816771200, 0.1134727000, 0.2334728000, 0.7023671000",  \
                        "0.0865823400, 0.0950455900, 0.1272128000, 0.2478464000, 0.7171336000",  \
                        "0.1419339000, 0.1501441000, 0.1820080000, 0.3031097000, 0.7733357000",  \
                        "0.2992436000, 0.3121775000, 0.3561989000, 0.4832545000, 0.9536149000",  \
                        "0.6160367000, 0.6397213000, 0.7212922000, 0.9482031000, 1.4725790000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0504920300, 0.0566195700, 0.0798030700, 0.1683160000, 0.5185040000",  \
                        "0.0566561900, 0.0629561800, 0.0865977200, 0.1756189000, 0.5260426000",  \
                        "0.0705760600, 0.0778549200, 0.1040805000, 0.1952782000, 0.5464380000",  \
                        "0.0775866800, 0.0896648400, 0.1295505000, 0.2430434000, 0.6045818000",  \
                        "0.0042769730, 0.0269173200, 0.1008274000, 0.2947662000, 0.7483209000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0682500000, 0.0783103200, 0.1181537000, 0.2770709000, 0.9152986000",  \
                        "0.0680202000, 0.0781368300, 0.1180826000, 0.2770627000, 0.9153193000",  \
                        "0.0700043100, 0.0791137200, 0.1172407000, 0.2769985000, 0.9152984000",  \
                        "0.1219817000, 0.1312406000, 0.1623801000, 0.2884778000, 0.9153160000",  \
                        "0.2322270000, 0.2493065000, 0.3050020000, 0.4523553000, 0.9486029000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0352251600, 0.0426409600, 0.0721061300, 0.1897140000, 0.6606036000",  \
                        "0.0352664500, 0.0426679600, 0.0721181600, 0.1897156000, 0.6606042000",  \
                        "0.0427027200, 0.0497018800, 0.0770582100, 0.1906449000, 0.6606043000",  \
                        "0.0768085400, 0.0844045800, 0.1125367000, 0.2174977000, 0.6642098000",  \
                        "0.1612074000, 0.1727525000, 0.2129803000, 0.3337634000, 0.7422818000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0378399450, 0.0407801550, 0.0523859700, 0.0982936500, 0.2811178500",  \
                        "0.0369550350, 0.0399381450, 0.0517044450, 0.0978806400, 0.2808702000",  \
                        "0.0360812400, 0.0390239850, 0.0507469950, 0.0971347650, 0.2805153000",  \
                        "0.0359131500, 0.0387895950, 0.0503088300, 0.0963787500, 0.2798874000",  \
                        "0.0371354100, 0.0399324900, 0.0511914000, 0.0966511650, 0.2794408500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0050150490, 0.0022548435, -0.0089926005, -0.0545029680, -0.2369780400",  \
                        "0.0042346785, 0.0015644460, -0.0094430700, -0.0546796575, -0.2370259320",  \
                        "0.0031290285, 0.0004508595, -0.0104401440, -0.0552363240, -0.2372123715",  \
                        "0.0024724440, -0.0002932020, -0.0113998170, -0.0562232775, -0.2377071450",  \
                        "0.0027270555, -0.0001253070, -0.0114902385, -0.0568272705, -0.2384651880");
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
                    values ("0.0601304200, 0.0682249600, 0.0991224500, 0.2175870000, 0.6852992000",  \
                        "0.0735280500, 0.0817073400, 0.1130693000, 0.2324261000, 0.7006979000",  \
                        "0.1291533000, 0.1369239000, 0.1677609000, 0.2875553000, 0.7570022000",  \
                        "0.2714401000, 0.2863494000, 0.3354692000, 0.4674475000, 0.9370043000",  \
                        "0.5583884000, 0.5860833000, 0.6783770000, 0.9215485000, 1.4555530000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428517300, 0.0488142300, 0.0716778400, 0.1600496000, 0.5102505000",  \
                        "0.0500014500, 0.0560986000, 0.0793656900, 0.1682277000, 0.5186617000",  \
                        "0.0691045400, 0.0770406500, 0.1043410000, 0.1956667000, 0.5469441000",  \
                        "0.0816341600, 0.0961873500, 0.1436634000, 0.2710985000, 0.6352627000",  \
                        "0.0210958700, 0.0479288600, 0.1349393000, 0.3609245000, 0.8634130000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0543744700, 0.0643976500, 0.1043334000, 0.2638131000, 0.9022340000",  \
                        "0.0542186800, 0.0642887800, 0.1042939000, 0.2638089000, 0.9022405000",  \
                        "0.0603629500, 0.0686059400, 0.1046929000, 0.2637723000, 0.9022344000",  \
                        "0.1150936000, 0.1248720000, 0.1573071000, 0.2786294000, 0.9022380000",  \
                        "0.2219117000, 0.2403124000, 0.2988248000, 0.4485324000, 0.9384560000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0338904600, 0.0414232900, 0.0712991700, 0.1895636000, 0.6606012000",  \
                        "0.0338085800, 0.0413077900, 0.0712309200, 0.1895612000, 0.6606036000",  \
                        "0.0459755700, 0.0527755300, 0.0786244800, 0.1903816000, 0.6606001000",  \
                        "0.0876424400, 0.0965440600, 0.1276788000, 0.2305458000, 0.6637242000",  \
                        "0.1762359000, 0.1908225000, 0.2396862000, 0.3767320000, 0.7764840000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0296312250, 0.0326242800, 0.0443080950, 0.0902034900, 0.2728966500",  \
                        "0.0287552850, 0.0317879250, 0.0436747350, 0.0899497950, 0.2728791000",  \
                        "0.0279263400, 0.0308805900, 0.0426453300, 0.0891337200, 0.2725573500",  \
                        "0.0278083650, 0.0306783750, 0.0421831800, 0.0882443250, 0.2718085500",  \
                        "0.0289910400, 0.0317695950, 0.0429867750, 0.0883954500, 0.2711728500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0049926630, 0.0022355970, -0.0090058020, -0.0545110995, -0.2369841630",  \
                        "0.0042173625, 0.0015486900, -0.0094551600, -0.0546873990, -0.2370314115",  \
                        "0.0031150470, 0.0004368390, -0.0104529360, -0.0552453135, -0.2372182800",  \
                        "0.0025075830, -0.0002636010, -0.0113830470, -0.0562211520, -0.2377109085",  \
                        "0.0029462745, 0.0000746850, -0.0113392305, -0.0567516690, -0.2384468190");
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
                    values ("0.0463792300, 0.0546395700, 0.0855920200, 0.2037528000, 0.6713504000",  \
                        "0.0597640500, 0.0679632300, 0.0993249800, 0.2186057000, 0.6869246000",  \
                        "0.1141332000, 0.1232736000, 0.1539581000, 0.2735266000, 0.7431875000",  \
                        "0.2388606000, 0.2571335000, 0.3138053000, 0.4532102000, 0.9229422000",  \
                        "0.4936267000, 0.5277279000, 0.6349988000, 0.8968817000, 1.4411020000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0332242500, 0.0388711200, 0.0610604100, 0.1491117000, 0.4993503000",  \
                        "0.0419356700, 0.0475685800, 0.0699846000, 0.1585085000, 0.5090082000",  \
                        "0.0654870000, 0.0745233600, 0.1039356000, 0.1934600000, 0.5445329000",  \
                        "0.0791513100, 0.0959697100, 0.1504342000, 0.2933707000, 0.6575715000",  \
                        "0.0247290800, 0.0545718900, 0.1514803000, 0.4041439000, 0.9593866000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0425810900, 0.0526259200, 0.0926709900, 0.2524222000, 0.8910349000",  \
                        "0.0424613200, 0.0525564900, 0.0926573100, 0.2524206000, 0.8910374000",  \
                        "0.0542655200, 0.0612966700, 0.0947590300, 0.2524059000, 0.8910322000",  \
                        "0.1095311000, 0.1197778000, 0.1531945000, 0.2704788000, 0.8910334000",  \
                        "0.2127320000, 0.2324989000, 0.2936221000, 0.4451615000, 0.9297477000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0313263300, 0.0389950800, 0.0695448100, 0.1892060000, 0.6606036000",  \
                        "0.0310744600, 0.0383665600, 0.0691534700, 0.1891610000, 0.6605971000",  \
                        "0.0497769100, 0.0569556700, 0.0817875400, 0.1890063000, 0.6605981000",  \
                        "0.0974450200, 0.1084642000, 0.1445699000, 0.2501712000, 0.6631652000",  \
                        "0.1880267000, 0.2078170000, 0.2702641000, 0.4304838000, 0.8329371000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0223514850, 0.0254859150, 0.0373953450, 0.0834034500, 0.2660658000",  \
                        "0.0214293300, 0.0245452350, 0.0366389400, 0.0831249900, 0.2660911500",  \
                        "0.0207651600, 0.0237387150, 0.0355699500, 0.0822125850, 0.2657460000",  \
                        "0.0207643800, 0.0236295150, 0.0351310050, 0.0812231550, 0.2648919000",  \
                        "0.0219427650, 0.0246990900, 0.0358801950, 0.0812711250, 0.2640943500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0048812205, 0.0021448440, -0.0090606555, -0.0545406420, -0.2370048135",  \
                        "0.0040268085, 0.0013788450, -0.0095690595, -0.0547404195, -0.2370584775",  \
                        "0.0029085420, 0.0002295345, -0.0106392585, -0.0553556640, -0.2372659185",  \
                        "0.0025162020, -0.0002867670, -0.0114750870, -0.0563509830, -0.2377899225",  \
                        "0.0035833200, 0.0006497790, -0.0109400265, -0.0566373210, -0.2384919420");
                }
            }
        }
    }
}
