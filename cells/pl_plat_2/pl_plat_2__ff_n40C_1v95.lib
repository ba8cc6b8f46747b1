library ("pl_plat_2__ff_n40C_1v95") {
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
    lu_table_template ("vio_5_5") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
        index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
    }
    lu_table_template ("mpw_5") {
        variable_1 : related_pin_transition;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
    }
    power_lut_template ("power_inputs_1_5") {
        variable_1 : input_transition_time;
        index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
    }
    cell ("pl_plat_2") {
        area : 55.0528000000;
        cell_footprint : "pl_plat";
        cell_leakage_power : 6.8947454e-04;
        leakage_power () {
            value : 5.5791315e-04;
            when : "!D&P&!Q";
        }
        leakage_power () {
            value : 2.1557171e-04;
            when : "D&P&Q";
        }
        leakage_power () {
            value : 1.5729477e-03;
            when : "!D&!P&!Q";
        }
        leakage_power () {
            value : 1.0868042e-04;
            when : "!D&!P&Q";
        }
        leakage_power () {
            value : 1.5730545e-03;
            when : "D&!P&!Q";
        }
        leakage_power () {
            value : 1.0867971e-04;
            when : "D&!P&Q";
        }
        latch ("IQ", "IQN") {
            enable : "P";
            data_in : "D";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.0154426620;
            rise_capacitance : 0.0166891235;
            fall_capacitance : 0.0141962005;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0067326675, -0.0067326870, -0.0067326870, -0.0067326480, -0.0067326285");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0068844555, 0.0068843775, 0.0068843775, 0.0068843385, 0.0068844360");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0634625000, 0.0647851000, 0.1304260000, 0.3739980000, 1.0584800000",  \
                        "0.0716324000, 0.0736157000, 0.1384720000, 0.3794210000, 1.0593600000",  \
                        "0.1323660000, 0.1357460000, 0.1936030000, 0.4274690000, 1.0879900000",  \
                        "0.3457730000, 0.3480680000, 0.3939760000, 0.6382120000, 1.3349800000",  \
                        "0.8539620000, 0.8587790000, 0.9097300000, 1.1617200000, 1.9095100000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1059460000, 0.1135000000, 0.1326750000, 0.2792960000, 0.7360050000",  \
                        "0.1133760000, 0.1214820000, 0.1416870000, 0.2949840000, 0.7667840000",  \
                        "0.1596700000, 0.1672350000, 0.1872930000, 0.3635660000, 0.8938130000",  \
                        "0.3453240000, 0.3555780000, 0.3770640000, 0.5098310000, 1.0785200000",  \
                        "0.7289320000, 0.7456490000, 0.7886310000, 0.9238460000, 1.4844400000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0506616000, -0.0541586000, -0.0530161000, -0.0226791000, 0.0641748000",  \
                        "-0.0597823000, -0.0634629000, -0.0641638000, -0.0308875000, 0.0609102000",  \
                        "-0.1225020000, -0.1260560000, -0.1275030000, -0.0882089000, 0.0215769000",  \
                        "-0.3372060000, -0.3408390000, -0.3609440000, -0.3231970000, -0.1849330000",  \
                        "-0.8474130000, -0.8530920000, -0.9037770000, -1.0278100000, -0.8865860000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0663927000, -0.0734736000, -0.1076860000, -0.1807970000, -0.2815130000",  \
                        "-0.0744425000, -0.0822447000, -0.1171320000, -0.1914890000, -0.2907260000",  \
                        "-0.1270520000, -0.1343040000, -0.1683610000, -0.2576260000, -0.3607890000",  \
                        "-0.3062600000, -0.3185160000, -0.3511030000, -0.4767930000, -0.6169520000",  \
                        "-0.6940680000, -0.7112510000, -0.7584250000, -0.9009520000, -1.3450100000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0051572688;
            rise_capacitance : 0.0054199207;
            fall_capacitance : 0.0048946168;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0037058775, 0.0032682390, 0.0025897365, 0.0023380695, 0.0033647640");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0184284945, 0.0176628270, 0.0173236830, 0.0174509790, 0.0185054805");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0663972000, 0.0842351000, 0.2519750000, 0.8353080000, 2.5019700000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2383020000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1741325000, 0.1829594000, 0.2134729000, 0.3246040000, 0.7570447000",  \
                        "0.1827279000, 0.1915503000, 0.2220428000, 0.3331129000, 0.7655941000",  \
                        "0.2427496000, 0.2515711000, 0.2820486000, 0.3929645000, 0.8253863000",  \
                        "0.4563433000, 0.4651590000, 0.4955624000, 0.6061954000, 1.0385340000",  \
                        "0.9738250000, 0.9828853000, 1.0135140000, 1.1246230000, 1.5578720000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2249249000, 0.2341470000, 0.2599342000, 0.3239155000, 0.5094576000",  \
                        "0.2328423000, 0.2420513000, 0.2676937000, 0.3314547000, 0.5169307000",  \
                        "0.2815410000, 0.2907440000, 0.3163451000, 0.3799725000, 0.5654097000",  \
                        "0.4655986000, 0.4746953000, 0.5000187000, 0.5635132000, 0.7491464000",  \
                        "0.9013623000, 0.9136671000, 0.9466582000, 1.0202030000, 1.2130340000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0247437800, 0.0337957700, 0.0701784000, 0.2178546000, 0.8142987000",  \
                        "0.0247423400, 0.0337934100, 0.0701749100, 0.2178549000, 0.8143194000",  \
                        "0.0247471200, 0.0337982800, 0.0701830300, 0.2178679000, 0.8143349000",  \
                        "0.0249717300, 0.0340108100, 0.0703424200, 0.2178999000, 0.8143204000",  \
                        "0.0270964700, 0.0356187600, 0.0712844200, 0.2190259000, 0.8147713000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0303624200, 0.0354563100, 0.0514293500, 0.1052889000, 0.3186187000",  \
                        "0.0303597500, 0.0354524500, 0.0514343300, 0.1052995000, 0.3186219000",  \
                        "0.0303508300, 0.0354468500, 0.0514474800, 0.1053239000, 0.3186270000",  \
                        "0.0303539000, 0.0354741200, 0.0515821800, 0.1054206000, 0.3186135000",  \
                        "0.0459106100, 0.0521116300, 0.0689096500, 0.1188417000, 0.3250521000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1892024000, 0.1980237000, 0.2285117000, 0.3395226000, 0.7719056000",  \
                        "0.2001123000, 0.2089341000, 0.2394212000, 0.3504204000, 0.7828008000",  \
                        "0.2484083000, 0.2572302000, 0.2877160000, 0.3986950000, 0.8310452000",  \
                        "0.3044935000, 0.3133270000, 0.3438522000, 0.4549239000, 0.8872741000",  \
                        "0.2769055000, 0.2857290000, 0.3162162000, 0.4272011000, 0.8597962000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2242365000, 0.2335930000, 0.2595142000, 0.3233893000, 0.5088638000",  \
                        "0.2338911000, 0.2431641000, 0.2689697000, 0.3328197000, 0.5183112000",  \
                        "0.2688135000, 0.2780062000, 0.3035895000, 0.3672504000, 0.5527223000",  \
                        "0.3384139000, 0.3476010000, 0.3731300000, 0.4366444000, 0.6221115000",  \
                        "0.4446592000, 0.4538908000, 0.4795147000, 0.5432156000, 0.7287471000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0247380200, 0.0337906400, 0.0701733700, 0.2178532000, 0.8143221000",  \
                        "0.0247385800, 0.0337904700, 0.0701722900, 0.2178616000, 0.8142878000",  \
                        "0.0247392100, 0.0337917300, 0.0701708500, 0.2178652000, 0.8143337000",  \
                        "0.0247688400, 0.0338338400, 0.0702700300, 0.2179887000, 0.8143126000",  \
                        "0.0247498800, 0.0338045000, 0.0702052400, 0.2179824000, 0.8146599000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0303683400, 0.0354600500, 0.0514418800, 0.1053217000, 0.3186268000",  \
                        "0.0303609700, 0.0354553100, 0.0514389400, 0.1053226000, 0.3186273000",  \
                        "0.0303632600, 0.0354552500, 0.0514534300, 0.1053372000, 0.3186207000",  \
                        "0.0303978700, 0.0354885000, 0.0514747800, 0.1053160000, 0.3186245000",  \
                        "0.0306315300, 0.0357440200, 0.0517828100, 0.1055753000, 0.3184968000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0203388120, 0.0234030225, 0.0353493075, 0.0819225225, 0.2650706175",  \
                        "0.0198931980, 0.0229568820, 0.0349002420, 0.0814537620, 0.2646201870",  \
                        "0.0188525610, 0.0219151335, 0.0338513370, 0.0803424570, 0.2634930870",  \
                        "0.0186766515, 0.0217171305, 0.0335839530, 0.0799280430, 0.2630464980",  \
                        "0.0266510985, 0.0296501985, 0.0414395085, 0.0877231485, 0.2708893785");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0599340495, 0.0572941395, 0.0467099295, 0.0025625145, -0.1792812255",  \
                        "0.0607026225, 0.0580541325, 0.0474028425, 0.0031532475, -0.1787103825",  \
                        "0.0691316925, 0.0664806675, 0.0558003225, 0.0114600525, -0.1703951925",  \
                        "0.1006447065, 0.0979439565, 0.0870779715, 0.0425885265, -0.1390563135",  \
                        "0.1818272040, 0.1790123790, 0.1678653990, 0.1230910590, -0.0583332360");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188897475, 0.0219533925, 0.0338953875, 0.0804245325, 0.2635494225",  \
                        "0.0188178510, 0.0218813010, 0.0338227110, 0.0803491260, 0.2634761610",  \
                        "0.0185381235, 0.0216011835, 0.0335410335, 0.0800575035, 0.2631796635",  \
                        "0.0183052155, 0.0213676905, 0.0333028605, 0.0797924205, 0.2629106805",  \
                        "0.0181987260, 0.0212612010, 0.0331961760, 0.0796828110, 0.2628004860");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0589955925, 0.0564050175, 0.0458594175, 0.0016094325, -0.1802672625",  \
                        "0.0587899260, 0.0561662010, 0.0455771160, 0.0013140660, -0.1805540490",  \
                        "0.0607554285, 0.0580989435, 0.0474143085, 0.0030685785, -0.1787917365",  \
                        "0.0688839255, 0.0662217855, 0.0554942505, 0.0110814405, -0.1707531345",  \
                        "0.0885174810, 0.0858461760, 0.0750728160, 0.0306013110, -0.1511755440");
                }
            }
        }
    }
}
