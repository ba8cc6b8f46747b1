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
            capacitance : 0.0086544965;
            rise_capacitance : 0.0086938228;
            fall_capacitance : 0.0086151702;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0074054988;
            rise_capacitance : 0.0071367040;
            fall_capacitance : 0.0076742937;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0064344662;
            rise_capacitance : 0.0064706713;
            fall_capacitance : 0.0063982611;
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
                    values ("0.0960017600, 0.1048037000, 0.1355702000, 0.2478241000, 0.6857163000",  \
                        "0.1021660000, 0.1109665000, 0.1416997000, 0.2537430000, 0.6916909000",  \
                        "0.1416199000, 0.1504723000, 0.1810921000, 0.2925434000, 0.7306006000",  \
                        "0.2522696000, 0.2707090000, 0.3259961000, 0.4597420000, 0.8972546000",  \
                        "0.4661648000, 0.5031397000, 0.6150497000, 0.8779596000, 1.4059750000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0691233100, 0.0756182500, 0.0950269000, 0.1491138000, 0.3272837000",  \
                        "0.0729577800, 0.0794870200, 0.0990853600, 0.1534408000, 0.3317015000",  \
                        "0.1035640000, 0.1134031000, 0.1382566000, 0.1961130000, 0.3752660000",  \
                        "0.0989771400, 0.1221342000, 0.1917848000, 0.3137154000, 0.5181549000",  \
                        "0.0037447640, 0.0345577300, 0.1313080000, 0.3984986000, 0.8189839000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0323687100, 0.0415131100, 0.0782632300, 0.2303175000, 0.8461493000",  \
                        "0.0323506200, 0.0414957200, 0.0782547100, 0.2303179000, 0.8461361000",  \
                        "0.0335860700, 0.0424583000, 0.0787104500, 0.2303664000, 0.8461405000",  \
                        "0.0717824900, 0.0846934500, 0.1248500000, 0.2474813000, 0.8461575000",  \
                        "0.1560436000, 0.1811057000, 0.2534194000, 0.4190374000, 0.8937294000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0246757600, 0.0288461200, 0.0436035700, 0.0969585100, 0.3149744000",  \
                        "0.0250878900, 0.0292626500, 0.0439185200, 0.0970527200, 0.3149785000",  \
                        "0.0463636300, 0.0484747300, 0.0559720100, 0.1009115000, 0.3154392000",  \
                        "0.1119873000, 0.1282733000, 0.1610084000, 0.1798086000, 0.3309934000",  \
                        "0.1654540000, 0.1880774000, 0.2654255000, 0.4411006000, 0.5521796000");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0343389150, 0.0373698000, 0.0492882000, 0.0959536500, 0.2793297000",  \
                        "0.0343410600, 0.0373740900, 0.0492827400, 0.0958503000, 0.2792497500",  \
                        "0.0343276050, 0.0373083750, 0.0490657050, 0.0953395950, 0.2787837000",  \
                        "0.0344428500, 0.0373269000, 0.0488779200, 0.0948914850, 0.2780700000",  \
                        "0.0357637800, 0.0384504900, 0.0495736800, 0.0950147250, 0.2776936500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0198305445, -0.0222910155, -0.0328079700, -0.0776217195, -0.2598196770",  \
                        "-0.0201651645, -0.0226896735, -0.0332174505, -0.0778332555, -0.2598862500",  \
                        "-0.0202679685, -0.0229919625, -0.0338664495, -0.0783720795, -0.2600835315",  \
                        "-0.0194660115, -0.0224427645, -0.0339332760, -0.0790104510, -0.2604825210",  \
                        "-0.0168559560, -0.0199980300, -0.0321175725, -0.0785597475, -0.2608374405");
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
                    values ("0.0868177600, 0.0955736100, 0.1263685000, 0.2386607000, 0.6763549000",  \
                        "0.0946073500, 0.1033510000, 0.1340043000, 0.2460293000, 0.6839166000",  \
                        "0.1369533000, 0.1458128000, 0.1763620000, 0.2877864000, 0.7259996000",  \
                        "0.2486522000, 0.2673843000, 0.3233729000, 0.4579286000, 0.8955006000",  \
                        "0.4644904000, 0.5015381000, 0.6136312000, 0.8768468000, 1.4051300000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0784225100, 0.0849649700, 0.1045044000, 0.1589066000, 0.3373519000",  \
                        "0.0810243100, 0.0876024100, 0.1073341000, 0.1620035000, 0.3405461000",  \
                        "0.1106970000, 0.1201240000, 0.1441670000, 0.2019499000, 0.3813886000",  \
                        "0.1013368000, 0.1251005000, 0.1964285000, 0.3194173000, 0.5234425000",  \
                        "0.0028799410, 0.0338390900, 0.1309965000, 0.4008808000, 0.8272700000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0318813800, 0.0410401900, 0.0779161300, 0.2303053000, 0.8462275000",  \
                        "0.0318876000, 0.0410495200, 0.0779404100, 0.2303133000, 0.8462324000",  \
                        "0.0342774500, 0.0428030000, 0.0786850200, 0.2303758000, 0.8462432000",  \
                        "0.0734395100, 0.0863754000, 0.1263965000, 0.2482309000, 0.8462480000",  \
                        "0.1574724000, 0.1824290000, 0.2544995000, 0.4197182000, 0.8940103000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0250880200, 0.0292530300, 0.0440181300, 0.0973906100, 0.3152133000",  \
                        "0.0253939700, 0.0295685800, 0.0442587400, 0.0974581400, 0.3152173000",  \
                        "0.0433229000, 0.0454349300, 0.0537829300, 0.1005885000, 0.3156104000",  \
                        "0.1104074000, 0.1273220000, 0.1609510000, 0.1783524000, 0.3302592000",  \
                        "0.1626433000, 0.1853293000, 0.2628986000, 0.4447382000, 0.5529879000");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0290883450, 0.0321549150, 0.0441909000, 0.0909150450, 0.2741797500",  \
                        "0.0290844450, 0.0321449700, 0.0441136800, 0.0907136100, 0.2740666500",  \
                        "0.0289467750, 0.0319271550, 0.0436897500, 0.0899960100, 0.2735050500",  \
                        "0.0289957200, 0.0318772350, 0.0434245500, 0.0894435750, 0.2726646000",  \
                        "0.0303262050, 0.0330082350, 0.0441207000, 0.0895475100, 0.2722258500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0142946505, -0.0168168585, -0.0274344525, -0.0722872215, -0.2544854715",  \
                        "-0.0146054025, -0.0171785640, -0.0278078580, -0.0724869210, -0.2545498410",  \
                        "-0.0147274725, -0.0174729750, -0.0284109735, -0.0729976065, -0.2547426960",  \
                        "-0.0139618245, -0.0169275600, -0.0284173695, -0.0735447765, -0.2550962895",  \
                        "-0.0114081240, -0.0145447965, -0.0266440785, -0.0730755285, -0.2554063785");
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
                    values ("0.2008243000, 0.2096491000, 0.2402241000, 0.3512180000, 0.7883787000",  \
                        "0.2122806000, 0.2211034000, 0.2516664000, 0.3626413000, 0.7997964000",  \
                        "0.2672831000, 0.2761063000, 0.3066754000, 0.4176853000, 0.8546344000",  \
                        "0.4400923000, 0.4489723000, 0.4796693000, 0.5909279000, 1.0277410000",  \
                        "0.7901382000, 0.7992897000, 0.8304704000, 0.9422049000, 1.3792010000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0999772700, 0.1063551000, 0.1257113000, 0.1802628000, 0.3588178000",  \
                        "0.1109474000, 0.1173063000, 0.1366193000, 0.1911831000, 0.3697784000",  \
                        "0.1507127000, 0.1571381000, 0.1764959000, 0.2309917000, 0.4096158000",  \
                        "0.1905708000, 0.1970233000, 0.2165777000, 0.2711583000, 0.4491687000",  \
                        "0.1625542000, 0.1690520000, 0.1887479000, 0.2436309000, 0.4220934000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0331843200, 0.0422571400, 0.0787775900, 0.2304357000, 0.8461447000",  \
                        "0.0331804400, 0.0422546100, 0.0787758700, 0.2304375000, 0.8461411000",  \
                        "0.0331699200, 0.0422447700, 0.0787697000, 0.2304360000, 0.8461368000",  \
                        "0.0334083900, 0.0424664800, 0.0789119000, 0.2304680000, 0.8461353000",  \
                        "0.0351507800, 0.0439973300, 0.0799346600, 0.2308570000, 0.8460716000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0251424600, 0.0294355100, 0.0444134500, 0.0976749300, 0.3152560000",  \
                        "0.0251210200, 0.0294103600, 0.0444065600, 0.0976822100, 0.3152560000",  \
                        "0.0253222400, 0.0295534400, 0.0444588000, 0.0977305900, 0.3152636000",  \
                        "0.0254255100, 0.0295833100, 0.0443534900, 0.0974254600, 0.3146235000",  \
                        "0.0257260200, 0.0298854800, 0.0446300100, 0.0977740900, 0.3149172000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0582644400, 0.0612454050, 0.0729707550, 0.1190065500, 0.3020472000",  \
                        "0.0573413100, 0.0603218850, 0.0720448950, 0.1180779600, 0.3011190000",  \
                        "0.0568678500, 0.0598492050, 0.0715759200, 0.1176257550, 0.3005769000",  \
                        "0.0568620000, 0.0598455000, 0.0715911300, 0.1177372950, 0.3006334500",  \
                        "0.0576537000, 0.0606175050, 0.0723430500, 0.1185531750, 0.3015831000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0116785500, -0.0143658645, -0.0253872255, -0.0705101670, -0.2527459935",  \
                        "-0.0120606330, -0.0147436770, -0.0257876190, -0.0709453290, -0.2531648925",  \
                        "-0.0127394475, -0.0153810930, -0.0263663205, -0.0716230515, -0.2538767595",  \
                        "-0.0130727805, -0.0157202955, -0.0266499675, -0.0718876665, -0.2542418970",  \
                        "-0.0121994925, -0.0148630170, -0.0257821980, -0.0709042230, -0.2533432980");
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
                    values ("0.0929624100, 0.1017624000, 0.1326125000, 0.2438437000, 0.6798117000",  \
                        "0.1029521000, 0.1117462000, 0.1425134000, 0.2539176000, 0.6900370000",  \
                        "0.1388817000, 0.1475835000, 0.1780674000, 0.2896784000, 0.7267467000",  \
                        "0.1914118000, 0.2014157000, 0.2339657000, 0.3466068000, 0.7846235000",  \
                        "0.2025360000, 0.2164955000, 0.2564875000, 0.3723142000, 0.8104047000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1255294000, 0.1320078000, 0.1516411000, 0.2059772000, 0.3841900000",  \
                        "0.1388168000, 0.1452603000, 0.1648872000, 0.2193040000, 0.3975499000",  \
                        "0.1933320000, 0.1997092000, 0.2191914000, 0.2736428000, 0.4519588000",  \
                        "0.3588316000, 0.3661458000, 0.3875664000, 0.4444718000, 0.6236083000",  \
                        "0.6880476000, 0.6987687000, 0.7292313000, 0.7995264000, 0.9865063000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0319758900, 0.0411129100, 0.0779495500, 0.2303213000, 0.8462277000",  \
                        "0.0319593900, 0.0411003800, 0.0779538500, 0.2303208000, 0.8462384000",  \
                        "0.0328654800, 0.0417559400, 0.0782258200, 0.2303369000, 0.8462362000",  \
                        "0.0407306100, 0.0489436200, 0.0829565000, 0.2319935000, 0.8463713000",  \
                        "0.0600350700, 0.0683603500, 0.0981916400, 0.2359881000, 0.8479579000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0242962700, 0.0283338300, 0.0429236600, 0.0963470400, 0.3148323000",  \
                        "0.0243294500, 0.0283685800, 0.0429523400, 0.0963592500, 0.3148365000",  \
                        "0.0243422700, 0.0284109900, 0.0430336700, 0.0963694500, 0.3148333000",  \
                        "0.0309092400, 0.0348257100, 0.0484496400, 0.0992953700, 0.3151711000",  \
                        "0.0513170900, 0.0566221000, 0.0721047300, 0.1186192000, 0.3226231000");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0258205350, 0.0288978300, 0.0409455150, 0.0871809900, 0.2696733000",  \
                        "0.0253876350, 0.0284633700, 0.0404743950, 0.0867884550, 0.2693476500",  \
                        "0.0245202750, 0.0275217150, 0.0393617250, 0.0857649000, 0.2687509500",  \
                        "0.0240598800, 0.0269991150, 0.0387034050, 0.0850299450, 0.2683375500",  \
                        "0.0250781700, 0.0279579300, 0.0395140200, 0.0856518000, 0.2690103000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0141896820, 0.0117093600, 0.0012432810, -0.0435367335, -0.2258092785",  \
                        "0.0133314870, 0.0108350775, 0.0003576105, -0.0443859000, -0.2266570410",  \
                        "0.0128840010, 0.0103395825, -0.0002377830, -0.0448831500, -0.2270519745",  \
                        "0.0125636160, 0.0099010275, -0.0008881665, -0.0453690510, -0.2271064965",  \
                        "0.0135445830, 0.0107635320, -0.0003028155, -0.0449650500, -0.2263778400");
                }
            }
        }
    }
}
