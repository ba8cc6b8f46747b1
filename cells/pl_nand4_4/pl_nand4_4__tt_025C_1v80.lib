library ("pl_nand4_4__tt_025C_1v80") {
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
    cell ("pl_nand4_4") {
        area : 25.0240000000;
        cell_footprint : "pl_nand4";
        cell_leakage_power : 0.0000860365;
        leakage_power () {
            value : 0.0000024043;
            when : "!A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0000151941;
            when : "!A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "!A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0000215890;
            when : "!A&!B&C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "!A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0000215890;
            when : "!A&B&!C&D";
        }
        leakage_power () {
            value : 0.0000087992;
            when : "!A&B&C&!D";
        }
        leakage_power () {
            value : 0.0001111158;
            when : "!A&B&C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "A&!B&!C&!D";
        }
        leakage_power () {
            value : 0.0000151941;
            when : "A&!B&!C&D";
        }
        leakage_power () {
            value : 0.0000024043;
            when : "A&!B&C&!D";
        }
        leakage_power () {
            value : 0.0000727481;
            when : "A&!B&C&D";
        }
        leakage_power () {
            value : 0.0000024028;
            when : "A&B&!C&!D";
        }
        leakage_power () {
            value : 0.0000343772;
            when : "A&B&!C&D";
        }
        leakage_power () {
            value : 0.0000154517;
            when : "A&B&C&!D";
        }
        leakage_power () {
            value : 0.0010461023;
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
            capacitance : 0.0053334750;
            rise_capacitance : 0.0056195000;
            fall_capacitance : 0.0050474500;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048888944;
            rise_capacitance : 0.0050963222;
            fall_capacitance : 0.0046814667;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0045437083;
            rise_capacitance : 0.0047090222;
            fall_capacitance : 0.0043783944;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0042135722;
            rise_capacitance : 0.0042963722;
            fall_capacitance : 0.0041307722;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C&D))";
            max_capacitance : 0.1576010000;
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
                    values ("0.1166099000, 0.1284979000, 0.1732663000, 0.3383105000, 0.9706627000",  \
                        "0.1298643000, 0.1418565000, 0.1868795000, 0.3522643000, 0.9847735000",  \
                        "0.1861610000, 0.1981382000, 0.2433230000, 0.4093679000, 1.0425510000",  \
                        "0.3725973000, 0.3856089000, 0.4303755000, 0.5951566000, 1.2290810000",  \
                        "0.7783763000, 0.8021643000, 0.8850027000, 1.1211170000, 1.7647280000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0864861000, 0.0956952700, 0.1306511000, 0.2647857000, 0.7966275000",  \
                        "0.0942173300, 0.1036822000, 0.1392001000, 0.2739008000, 0.8060012000",  \
                        "0.1131243000, 0.1231041000, 0.1595744000, 0.2955170000, 0.8283858000",  \
                        "0.1393157000, 0.1511437000, 0.1937037000, 0.3408011000, 0.8770010000",  \
                        "0.1268623000, 0.1471428000, 0.2147137000, 0.4062707000, 0.9922902000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1145251000, 0.1280364000, 0.1812156000, 0.3917936000, 1.2385760000",  \
                        "0.1142885000, 0.1278502000, 0.1811223000, 0.3918053000, 1.2386040000",  \
                        "0.1109218000, 0.1253454000, 0.1802053000, 0.3917414000, 1.2386180000",  \
                        "0.1438102000, 0.1536112000, 0.1960292000, 0.3911403000, 1.2386160000",  \
                        "0.2731228000, 0.2904297000, 0.3479402000, 0.5075803000, 1.2418870000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0565498000, 0.0675788700, 0.1117885000, 0.2897304000, 1.0029660000",  \
                        "0.0566761600, 0.0676737500, 0.1118178000, 0.2897388000, 1.0029720000",  \
                        "0.0592742000, 0.0698695300, 0.1129127000, 0.2898124000, 1.0029790000",  \
                        "0.0758973900, 0.0867929000, 0.1303112000, 0.3011718000, 1.0030830000",  \
                        "0.1430869000, 0.1552295000, 0.2005806000, 0.3681735000, 1.0403920000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0400125600, 0.0425872800, 0.0527189400, 0.0923063400, 0.2485782000",  \
                        "0.0393753600, 0.0419830200, 0.0521713800, 0.0918374400, 0.2481444000",  \
                        "0.0387808200, 0.0413703000, 0.0515761200, 0.0913811400, 0.2478510000",  \
                        "0.0386226000, 0.0411517800, 0.0512085600, 0.0909001800, 0.2475324000",  \
                        "0.0394702200, 0.0419153400, 0.0517084200, 0.0909138600, 0.2472372000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0054421740, 0.0030601080, -0.0065825460, -0.0454137660, -0.2009189700",  \
                        "0.0049359420, 0.0026250840, -0.0068532660, -0.0455139360, -0.2009459160",  \
                        "0.0040627260, 0.0017781660, -0.0075384000, -0.0458603460, -0.2010593520",  \
                        "0.0033643260, 0.0010246680, -0.0083939580, -0.0465730200, -0.2013659100",  \
                        "0.0031137480, 0.0007245360, -0.0088493040, -0.0472938660, -0.2019578040");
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
                    values ("0.0997451500, 0.1110057000, 0.1537793000, 0.3149650000, 0.9437518000",  \
                        "0.1132793000, 0.1246997000, 0.1679144000, 0.3296941000, 0.9587699000",  \
                        "0.1693111000, 0.1806425000, 0.2239814000, 0.3867139000, 1.0168190000",  \
                        "0.3476751000, 0.3619358000, 0.4102152000, 0.5719144000, 1.2030210000",  \
                        "0.7207139000, 0.7475117000, 0.8390506000, 1.0903700000, 1.7379950000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0784013300, 0.0875672500, 0.1224472000, 0.2565774000, 0.7884287000",  \
                        "0.0864856000, 0.0958973600, 0.1313489000, 0.2660379000, 0.7981401000",  \
                        "0.1081138000, 0.1183031000, 0.1549830000, 0.2909599000, 0.8238468000",  \
                        "0.1424670000, 0.1561692000, 0.2032856000, 0.3556434000, 0.8923701000",  \
                        "0.1377877000, 0.1634460000, 0.2478293000, 0.4736251000, 1.0793870000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0936494300, 0.1069996000, 0.1598663000, 0.3708517000, 1.2182610000",  \
                        "0.0935039000, 0.1068911000, 0.1598203000, 0.3708663000, 1.2182810000",  \
                        "0.0915730500, 0.1050816000, 0.1591956000, 0.3708321000, 1.2182880000",  \
                        "0.1359333000, 0.1460096000, 0.1840579000, 0.3718852000, 1.2182900000",  \
                        "0.2633715000, 0.2815333000, 0.3410828000, 0.5017132000, 1.2230490000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0560099000, 0.0671102100, 0.1115235000, 0.2896978000, 1.0029650000",  \
                        "0.0560553700, 0.0671431300, 0.1115278000, 0.2897046000, 1.0029730000",  \
                        "0.0602728800, 0.0706631600, 0.1133199000, 0.2897930000, 1.0029800000",  \
                        "0.0880088300, 0.0988173400, 0.1409315000, 0.3056295000, 1.0030500000",  \
                        "0.1773438000, 0.1917934000, 0.2426295000, 0.4085850000, 1.0492240000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A&C&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0325362600, 0.0350555400, 0.0450027000, 0.0842468400, 0.2401398000",  \
                        "0.0319172400, 0.0344883600, 0.0445537800, 0.0839550600, 0.2399220000",  \
                        "0.0311562000, 0.0337102200, 0.0438210000, 0.0834580800, 0.2396898000",  \
                        "0.0308268000, 0.0333196200, 0.0432685800, 0.0827834400, 0.2392776000",  \
                        "0.0314037000, 0.0338304600, 0.0435618000, 0.0826169400, 0.2387844000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0054433260, 0.0030640860, -0.0065740500, -0.0454026600, -0.2009063880",  \
                        "0.0049346640, 0.0026239680, -0.0068498460, -0.0455053140, -0.2009350980",  \
                        "0.0040509540, 0.0017685360, -0.0075429540, -0.0458553600, -0.2010471660",  \
                        "0.0033540300, 0.0010148580, -0.0084022380, -0.0465736860, -0.2013582960",  \
                        "0.0031408740, 0.0007487460, -0.0088322220, -0.0472873140, -0.2019497580");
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
                    values ("0.0818675300, 0.0926252500, 0.1338620000, 0.2924969000, 0.9192481000",  \
                        "0.0956956600, 0.1066655000, 0.1485499000, 0.3080834000, 0.9352810000",  \
                        "0.1518709000, 0.1626508000, 0.2045222000, 0.3651690000, 0.9936782000",  \
                        "0.3181681000, 0.3344509000, 0.3880030000, 0.5500501000, 1.1796960000",  \
                        "0.6559798000, 0.6873465000, 0.7909946000, 1.0605280000, 1.7141870000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0656430100, 0.0746353400, 0.1092187000, 0.2432643000, 0.7751296000",  \
                        "0.0741005700, 0.0833040600, 0.1183873000, 0.2529690000, 0.7850803000",  \
                        "0.1004953000, 0.1107998000, 0.1474975000, 0.2833251000, 0.8162460000",  \
                        "0.1436413000, 0.1603588000, 0.2156168000, 0.3756727000, 0.9125470000",  \
                        "0.1478816000, 0.1795035000, 0.2820951000, 0.5490540000, 1.1841890000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0751963800, 0.0884581000, 0.1413909000, 0.3530343000, 1.2005640000",  \
                        "0.0751068100, 0.0883964300, 0.1413642000, 0.3530442000, 1.2005760000",  \
                        "0.0757518700, 0.0881803800, 0.1410164000, 0.3530268000, 1.2005770000",  \
                        "0.1289748000, 0.1395250000, 0.1756842000, 0.3560038000, 1.2005800000",  \
                        "0.2552462000, 0.2744224000, 0.3360166000, 0.4978080000, 1.2068000000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0543947900, 0.0656918300, 0.1106970000, 0.2895932000, 1.0029650000",  \
                        "0.0542417500, 0.0655770100, 0.1106440000, 0.2895957000, 1.0029730000",  \
                        "0.0612234400, 0.0710420800, 0.1130436000, 0.2895848000, 1.0029760000",  \
                        "0.1028370000, 0.1143724000, 0.1564005000, 0.3107507000, 1.0029920000",  \
                        "0.2062334000, 0.2236738000, 0.2825308000, 0.4575065000, 1.0608370000");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "A&B&D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0255540600, 0.0280769400, 0.0379670400, 0.0770439600, 0.2327130000",  \
                        "0.0249696000, 0.0275533200, 0.0376345800, 0.0769512600, 0.2327382000",  \
                        "0.0241979400, 0.0267433200, 0.0368418600, 0.0764575200, 0.2325888000",  \
                        "0.0238496400, 0.0263260800, 0.0362284200, 0.0756721800, 0.2321226000",  \
                        "0.0243059400, 0.0267188400, 0.0364100400, 0.0753861600, 0.2314872000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0054281340, 0.0030507840, -0.0065841840, -0.0454107420, -0.2009129040",  \
                        "0.0049172400, 0.0026081460, -0.0068605740, -0.0455147640, -0.2009407500",  \
                        "0.0040377600, 0.0017563860, -0.0075579120, -0.0458627220, -0.2010514140",  \
                        "0.0033557040, 0.0010145520, -0.0084066300, -0.0465791220, -0.2013625800",  \
                        "0.0032369580, 0.0008362440, -0.0087674580, -0.0472566240, -0.2019419460");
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
                    values ("0.0628832100, 0.0737234100, 0.1146929000, 0.2725615000, 0.8988835000",  \
                        "0.0764216200, 0.0874177800, 0.1291883000, 0.2882890000, 0.9152343000",  \
                        "0.1330696000, 0.1435905000, 0.1849814000, 0.3452038000, 0.9736699000",  \
                        "0.2815661000, 0.3015575000, 0.3635167000, 0.5298251000, 1.1595000000",  \
                        "0.5798574000, 0.6189632000, 0.7404824000, 1.0319950000, 1.6935720000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0494199300, 0.0579477700, 0.0916414100, 0.2253898000, 0.7572987000",  \
                        "0.0583576500, 0.0670067200, 0.1011531000, 0.2354895000, 0.7676714000",  \
                        "0.0927426300, 0.1033475000, 0.1384029000, 0.2730069000, 0.8059852000",  \
                        "0.1376768000, 0.1576134000, 0.2223694000, 0.3937166000, 0.9268900000",  \
                        "0.1439134000, 0.1804728000, 0.2985066000, 0.6033907000, 1.2751010000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0592734600, 0.0725155100, 0.1255243000, 0.3374663000, 1.1850860000",  \
                        "0.0592137100, 0.0724835300, 0.1255156000, 0.3374766000, 1.1850910000",  \
                        "0.0642283800, 0.0753162900, 0.1253319000, 0.3374715000, 1.1850920000",  \
                        "0.1238619000, 0.1347213000, 0.1703294000, 0.3425232000, 1.1850880000",  \
                        "0.2490494000, 0.2690517000, 0.3320470000, 0.4948230000, 1.1926750000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0503521600, 0.0620014400, 0.1083343000, 0.2892588000, 1.0029650000",  \
                        "0.0495436200, 0.0613972800, 0.1080867000, 0.2892436000, 1.0029730000",  \
                        "0.0640237500, 0.0724726900, 0.1112555000, 0.2886695000, 1.0029770000",  \
                        "0.1180320000, 0.1312355000, 0.1762651000, 0.3213355000, 1.0029160000",  \
                        "0.2321462000, 0.2546836000, 0.3265075000, 0.5201466000, 1.0899810000");
                }
            }
            internal_power () {
                related_pin : "D";
                when : "A&B&C";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0192499200, 0.0218604600, 0.0318587400, 0.0709322400, 0.2265066000",  \
                        "0.0185549400, 0.0212131800, 0.0314490600, 0.0708539400, 0.2265930000",  \
                        "0.0178651800, 0.0204310800, 0.0305920800, 0.0703067400, 0.2264508000",  \
                        "0.0176130000, 0.0200847600, 0.0299791800, 0.0694396800, 0.2259324000",  \
                        "0.0180649800, 0.0204624000, 0.0301206600, 0.0690649200, 0.2251836000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0053610660, 0.0029970360, -0.0066135420, -0.0454314420, -0.2009288160",  \
                        "0.0047759400, 0.0024890760, -0.0069362820, -0.0455537160, -0.2009618280",  \
                        "0.0038331360, 0.0015616260, -0.0077105160, -0.0459418500, -0.2010845340",  \
                        "0.0032502960, 0.0008941680, -0.0085509720, -0.0467037360, -0.2014220520",  \
                        "0.0035495460, 0.0011037420, -0.0086196240, -0.0472700520, -0.2020030200");
                }
            }
        }
    }
}
