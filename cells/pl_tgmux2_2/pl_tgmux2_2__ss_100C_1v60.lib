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
            capacitance : 0.0066020724;
            rise_capacitance : 0.0069794886;
            fall_capacitance : 0.0062246563;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0053717784;
            rise_capacitance : 0.0054199375;
            fall_capacitance : 0.0053236193;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0061902185;
            rise_capacitance : 0.0062371619;
            fall_capacitance : 0.0061432750;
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
                    values ("0.2342152000, 0.2529248000, 0.3181799000, 0.5533883000, 1.4698670000",  \
                        "0.2387160000, 0.2574156000, 0.3226410000, 0.5577239000, 1.4742500000",  \
                        "0.2745173000, 0.2931663000, 0.3580769000, 0.5923085000, 1.5091100000",  \
                        "0.4371999000, 0.4565338000, 0.5221610000, 0.7557644000, 1.6723890000",  \
                        "0.8180188000, 0.8577178000, 0.9799675000, 1.2832980000, 2.2001780000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1879241000, 0.2006975000, 0.2395768000, 0.3480681000, 0.7026852000",  \
                        "0.1901069000, 0.2028884000, 0.2418709000, 0.3505394000, 0.7052295000",  \
                        "0.2273564000, 0.2402299000, 0.2797693000, 0.3894584000, 0.7446171000",  \
                        "0.3980984000, 0.4137868000, 0.4577120000, 0.5713846000, 0.9281366000",  \
                        "0.7088561000, 0.7508380000, 0.8501038000, 1.0360850000, 1.4363520000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0744636100, 0.0927350800, 0.1656878000, 0.4689986000, 1.7046860000",  \
                        "0.0744350700, 0.0927082700, 0.1656722000, 0.4689984000, 1.7046850000",  \
                        "0.0743545600, 0.0926449200, 0.1656772000, 0.4690084000, 1.7046860000",  \
                        "0.0812500300, 0.0980596600, 0.1681739000, 0.4692938000, 1.7046880000",  \
                        "0.1667538000, 0.1941414000, 0.2816210000, 0.5276223000, 1.7047440000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0545036100, 0.0626689800, 0.0922044800, 0.1994422000, 0.6397589000",  \
                        "0.0546590100, 0.0628500700, 0.0923664900, 0.1994846000, 0.6397565000",  \
                        "0.0558778300, 0.0641204200, 0.0934141600, 0.1998078000, 0.6397770000",  \
                        "0.0810929800, 0.0857023600, 0.1067032000, 0.2046039000, 0.6403317000",  \
                        "0.2921251000, 0.2781966000, 0.2553193000, 0.3071726000, 0.6686972000");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0241417600, 0.0261728000, 0.0341630400, 0.0654777600, 0.1884896000",  \
                        "0.0241436800, 0.0261752000, 0.0341640000, 0.0654611200, 0.1884880000",  \
                        "0.0241433600, 0.0261708800, 0.0341204800, 0.0652974400, 0.1883856000",  \
                        "0.0240788800, 0.0260692800, 0.0339321600, 0.0649601600, 0.1880704000",  \
                        "0.0241008000, 0.0260492800, 0.0338232000, 0.0647408000, 0.1877632000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0132342720, -0.0149120320, -0.0220046240, -0.0521408320, -0.1747806400",  \
                        "-0.0132888480, -0.0149832000, -0.0220912160, -0.0521913600, -0.1747969760",  \
                        "-0.0135740640, -0.0153416160, -0.0225352160, -0.0524747520, -0.1748920480",  \
                        "-0.0135758720, -0.0154638400, -0.0229489760, -0.0529875520, -0.1751241760",  \
                        "-0.0126060480, -0.0146124160, -0.0224479680, -0.0531269760, -0.1754223840");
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
                    values ("0.2085828000, 0.2271228000, 0.2921340000, 0.5268719000, 1.4426330000",  \
                        "0.2160559000, 0.2345918000, 0.2995288000, 0.5341207000, 1.4500050000",  \
                        "0.2584548000, 0.2768602000, 0.3412679000, 0.5751020000, 1.4916240000",  \
                        "0.4275811000, 0.4470705000, 0.5126433000, 0.7459543000, 1.6625020000",  \
                        "0.8086609000, 0.8489104000, 0.9727271000, 1.2785060000, 2.1953080000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2070268000, 0.2198127000, 0.2588955000, 0.3679904000, 0.7231466000",  \
                        "0.2079900000, 0.2207855000, 0.2599612000, 0.3692204000, 0.7244452000",  \
                        "0.2399269000, 0.2527856000, 0.2924108000, 0.4025860000, 0.7582664000",  \
                        "0.4062347000, 0.4215346000, 0.4650689000, 0.5789308000, 0.9361829000",  \
                        "0.7186432000, 0.7600857000, 0.8585346000, 1.0439990000, 1.4435120000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0731779300, 0.0914869900, 0.1647564000, 0.4688676000, 1.7047760000",  \
                        "0.0731811300, 0.0914923500, 0.1647684000, 0.4688779000, 1.7047900000",  \
                        "0.0732861500, 0.0916233200, 0.1649283000, 0.4689013000, 1.7047920000",  \
                        "0.0830060800, 0.0994836900, 0.1684045000, 0.4692491000, 1.7047940000",  \
                        "0.1701867000, 0.1977881000, 0.2855336000, 0.5301498000, 1.7048440000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0543103500, 0.0626358800, 0.0924752900, 0.1999715000, 0.6401009000",  \
                        "0.0544468500, 0.0627930700, 0.0926157600, 0.2000137000, 0.6401063000",  \
                        "0.0555003600, 0.0638953700, 0.0935453200, 0.2003094000, 0.6401249000",  \
                        "0.0773698500, 0.0826312600, 0.1051050000, 0.2045804000, 0.6406294000",  \
                        "0.2805672000, 0.2681478000, 0.2494092000, 0.3047425000, 0.6678181000");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0207464000, 0.0227953600, 0.0308331200, 0.0621243200, 0.1850352000",  \
                        "0.0207456000, 0.0227940800, 0.0308209600, 0.0620912000, 0.1850288000",  \
                        "0.0207152000, 0.0227444800, 0.0306913600, 0.0618502400, 0.1849008000",  \
                        "0.0205761600, 0.0225651200, 0.0304246400, 0.0614464000, 0.1845504000",  \
                        "0.0205665600, 0.0225144000, 0.0302870400, 0.0612004800, 0.1842160000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0096234080, -0.0113359200, -0.0184980320, -0.0486692160, -0.1713101440",  \
                        "-0.0096684800, -0.0113941920, -0.0185701600, -0.0487130880, -0.1713247360",  \
                        "-0.0099316800, -0.0117185760, -0.0189713920, -0.0489780000, -0.1714163840",  \
                        "-0.0099922400, -0.0118853440, -0.0193914400, -0.0494747520, -0.1716417280",  \
                        "-0.0090198720, -0.0110267200, -0.0188714720, -0.0495804480, -0.1719171200");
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
                    values ("0.4764059000, 0.4951559000, 0.5600054000, 0.7926022000, 1.7071120000",  \
                        "0.4857381000, 0.5044560000, 0.5692569000, 0.8018377000, 1.7163700000",  \
                        "0.5386929000, 0.5574074000, 0.6221957000, 0.8547597000, 1.7691230000",  \
                        "0.7267962000, 0.7455117000, 0.8103153000, 1.0430170000, 1.9570860000",  \
                        "1.2318380000, 1.2506920000, 1.3157870000, 1.5491130000, 2.4632590000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2478137000, 0.2604046000, 0.2992372000, 0.4085849000, 0.7639254000",  \
                        "0.2610465000, 0.2736224000, 0.3124462000, 0.4218641000, 0.7772714000",  \
                        "0.3103684000, 0.3229096000, 0.3615530000, 0.4707970000, 0.8262555000",  \
                        "0.4394409000, 0.4521674000, 0.4912071000, 0.6005077000, 0.9559570000",  \
                        "0.5847963000, 0.5976343000, 0.6369823000, 0.7464350000, 1.1005890000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0759832200, 0.0941546400, 0.1667214000, 0.4692344000, 1.7046870000",  \
                        "0.0759801200, 0.0941524000, 0.1667187000, 0.4692338000, 1.7046720000",  \
                        "0.0759706200, 0.0941443400, 0.1667123000, 0.4692320000, 1.7046840000",  \
                        "0.0759413000, 0.0941170200, 0.1666914000, 0.4692299000, 1.7046780000",  \
                        "0.0765921900, 0.0946930400, 0.1670808000, 0.4693573000, 1.7046920000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0547524800, 0.0632950700, 0.0934914500, 0.2006717000, 0.6402096000",  \
                        "0.0547349700, 0.0632837800, 0.0935109100, 0.2006906000, 0.6402096000",  \
                        "0.0546276400, 0.0631455200, 0.0934006400, 0.2006941000, 0.6402105000",  \
                        "0.0542713700, 0.0628298300, 0.0931461100, 0.2006053000, 0.6402051000",  \
                        "0.0546832200, 0.0631279200, 0.0931301300, 0.2001951000, 0.6383858000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0405297600, 0.0425316800, 0.0503993600, 0.0812787200, 0.2038752000",  \
                        "0.0400270400, 0.0420265600, 0.0498907200, 0.0807723200, 0.2033808000",  \
                        "0.0395158400, 0.0415153600, 0.0493793600, 0.0802673600, 0.2028752000",  \
                        "0.0392744000, 0.0412745600, 0.0491419200, 0.0800622400, 0.2026864000",  \
                        "0.0392731200, 0.0412748800, 0.0491574400, 0.0801590400, 0.2029440000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0069833120, -0.0087881280, -0.0162095040, -0.0466100160, -0.1693081760",  \
                        "-0.0071241760, -0.0089306080, -0.0163646560, -0.0467733760, -0.1694591840",  \
                        "-0.0074382720, -0.0092312800, -0.0166629440, -0.0471268320, -0.1698184480",  \
                        "-0.0078551840, -0.0096301600, -0.0170024320, -0.0474929600, -0.1702515680",  \
                        "-0.0079617920, -0.0097401760, -0.0170862720, -0.0475205920, -0.1703594080");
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
                    values ("0.2212262000, 0.2400258000, 0.3059512000, 0.5408328000, 1.4551270000",  \
                        "0.2338881000, 0.2526809000, 0.3186244000, 0.5538418000, 1.4681460000",  \
                        "0.2805952000, 0.2992850000, 0.3647454000, 0.6000847000, 1.5152230000",  \
                        "0.4224087000, 0.4413322000, 0.5066366000, 0.7418900000, 1.6591450000",  \
                        "0.6697891000, 0.6923662000, 0.7649554000, 1.0044230000, 1.9231260000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2820393000, 0.2948255000, 0.3340252000, 0.4425136000, 0.7960860000",  \
                        "0.2959712000, 0.3087979000, 0.3481481000, 0.4568504000, 0.8105452000",  \
                        "0.3517990000, 0.3645719000, 0.4038670000, 0.5127329000, 0.8666631000",  \
                        "0.5380469000, 0.5506622000, 0.5896448000, 0.6987480000, 1.0534340000",  \
                        "1.0184350000, 1.0338940000, 1.0792610000, 1.1970800000, 1.5561410000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0731595800, 0.0913948300, 0.1645624000, 0.4688467000, 1.7047920000",  \
                        "0.0731603500, 0.0913966800, 0.1645611000, 0.4688439000, 1.7047910000",  \
                        "0.0731487300, 0.0914175200, 0.1646453000, 0.4688470000, 1.7047930000",  \
                        "0.0769339000, 0.0946881500, 0.1662878000, 0.4690014000, 1.7047950000",  \
                        "0.0983000000, 0.1152477000, 0.1826131000, 0.4751540000, 1.7055340000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0518795800, 0.0601241600, 0.0898189400, 0.1976923000, 0.6394133000",  \
                        "0.0519775200, 0.0602226300, 0.0898977700, 0.1977493000, 0.6394281000",  \
                        "0.0520339500, 0.0602884500, 0.0899639100, 0.1977583000, 0.6394304000",  \
                        "0.0522753400, 0.0606136300, 0.0903870500, 0.1978914000, 0.6394126000",  \
                        "0.0714851800, 0.0794772100, 0.1072736000, 0.2095676000, 0.6415195000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0187974400, 0.0208796800, 0.0290457600, 0.0603556800, 0.1830512000",  \
                        "0.0186366400, 0.0207177600, 0.0288859200, 0.0602443200, 0.1829472000",  \
                        "0.0182667200, 0.0203348800, 0.0284345600, 0.0598088000, 0.1826496000",  \
                        "0.0176555200, 0.0196710400, 0.0276404800, 0.0589764800, 0.1821760000",  \
                        "0.0174187200, 0.0193972800, 0.0272659200, 0.0584660800, 0.1819360000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0108489440, 0.0091792320, 0.0021288800, -0.0279947360, -0.1506436160",  \
                        "0.0102974080, 0.0086246080, 0.0015834400, -0.0285145440, -0.1511492640",  \
                        "0.0098127360, 0.0081325760, 0.0010820960, -0.0289739520, -0.1515580800",  \
                        "0.0094914880, 0.0077645440, 0.0006096640, -0.0293759680, -0.1517397920",  \
                        "0.0092364320, 0.0074442240, 0.0001603840, -0.0297953760, -0.1519220320");
                }
            }
        }
    }
}
