library ("pl_plat_2__tt_025C_1v80") {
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
        cell_leakage_power : 4.0940810e-04;
        leakage_power () {
            value : 2.3063504e-04;
            when : "!D&P&!Q";
        }
        leakage_power () {
            value : 2.7571760e-04;
            when : "D&P&Q";
        }
        leakage_power () {
            value : 7.0028018e-04;
            when : "!D&!P&!Q";
        }
        leakage_power () {
            value : 2.5329821e-04;
            when : "!D&!P&Q";
        }
        leakage_power () {
            value : 7.4102796e-04;
            when : "D&!P&!Q";
        }
        leakage_power () {
            value : 2.5548961e-04;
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
            capacitance : 0.0128812348;
            rise_capacitance : 0.0131450909;
            fall_capacitance : 0.0126173788;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0057780180, -0.0057779640, -0.0057779640, -0.0057779100, -0.0057779280");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0062652600, 0.0062652780, 0.0062652240, 0.0062651880, 0.0062652600");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0891011000, 0.0839380000, 0.1091450000, 0.3355290000, 0.9525660000",  \
                        "0.0956727000, 0.0908934000, 0.1159770000, 0.3423350000, 0.9615610000",  \
                        "0.1515930000, 0.1486140000, 0.1668890000, 0.3786650000, 0.9692140000",  \
                        "0.3789510000, 0.3761530000, 0.3821090000, 0.5326230000, 1.0743000000",  \
                        "0.9852510000, 0.9806590000, 0.9930750000, 1.1752500000, 1.8571800000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1546110000, 0.1662100000, 0.1837250000, 0.3230760000, 0.8135290000",  \
                        "0.1615250000, 0.1734900000, 0.1908160000, 0.3347160000, 0.8304260000",  \
                        "0.2063890000, 0.2173220000, 0.2353710000, 0.3922370000, 0.9250720000",  \
                        "0.3995350000, 0.4090520000, 0.4275540000, 0.5521330000, 1.1274900000",  \
                        "0.8639240000, 0.8806480000, 0.9204220000, 1.0388100000, 1.5634000000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0684682000, -0.0675633000, -0.0682994000, -0.0502662000, 0.0131038000",  \
                        "-0.0748214000, -0.0743411000, -0.0772837000, -0.0566472000, 0.0107290000",  \
                        "-0.1345230000, -0.1350800000, -0.1371520000, -0.1087230000, -0.0208712000",  \
                        "-0.3656210000, -0.3641470000, -0.3641150000, -0.3281280000, -0.2038470000",  \
                        "-0.9733790000, -0.9706400000, -0.9847050000, -1.0094300000, -0.8663420000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0969325000, -0.1061370000, -0.1380560000, -0.2436360000, -0.4204520000",  \
                        "-0.1048920000, -0.1143320000, -0.1467280000, -0.2528670000, -0.4284910000",  \
                        "-0.1530330000, -0.1621040000, -0.1963450000, -0.3132340000, -0.4927250000",  \
                        "-0.3513210000, -0.3629270000, -0.3930010000, -0.5197730000, -0.7410230000",  \
                        "-0.8067210000, -0.8237060000, -0.8706330000, -1.0043300000, -1.4428500000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0050371465;
            rise_capacitance : 0.0053026101;
            fall_capacitance : 0.0047716828;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0034320960, 0.0031407660, 0.0025928280, 0.0021963060, 0.0024950340");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0162312840, 0.0155281860, 0.0151181640, 0.0150394680, 0.0154658880");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0985593000, 0.1183460000, 0.2519750000, 0.8353080000, 2.5019700000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1714650000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2519733000, 0.2642927000, 0.3069875000, 0.4628091000, 1.0704130000",  \
                        "0.2583495000, 0.2706628000, 0.3133326000, 0.4690846000, 1.0767250000",  \
                        "0.3153224000, 0.3276332000, 0.3702825000, 0.5258481000, 1.1334370000",  \
                        "0.5416854000, 0.5539929000, 0.5965982000, 0.7518961000, 1.3592830000",  \
                        "1.1586770000, 1.1711310000, 1.2139900000, 1.3696870000, 1.9772140000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3301065000, 0.3426282000, 0.3779131000, 0.4651869000, 0.7161475000",  \
                        "0.3377503000, 0.3502423000, 0.3853489000, 0.4723866000, 0.7232718000",  \
                        "0.3845881000, 0.3970803000, 0.4321197000, 0.5189156000, 0.7697088000",  \
                        "0.5730233000, 0.5854629000, 0.6203095000, 0.7069748000, 0.9578989000",  \
                        "1.0863340000, 1.1009870000, 1.1406330000, 1.2333480000, 1.4876140000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360546400, 0.0484993800, 0.0984813400, 0.3024344000, 1.1266800000",  \
                        "0.0360516900, 0.0485005800, 0.0984826900, 0.3024475000, 1.1266990000",  \
                        "0.0360582900, 0.0485074300, 0.0984852600, 0.3024462000, 1.1266610000",  \
                        "0.0361039300, 0.0485490700, 0.0985209600, 0.3024637000, 1.1267040000",  \
                        "0.0373409100, 0.0496947800, 0.0996326700, 0.3030831000, 1.1267150000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428936100, 0.0497358300, 0.0715542300, 0.1446956000, 0.4342634000",  \
                        "0.0428863400, 0.0497278400, 0.0715523400, 0.1447043000, 0.4342643000",  \
                        "0.0428872500, 0.0497258900, 0.0715670100, 0.1447353000, 0.4342731000",  \
                        "0.0427985600, 0.0496659100, 0.0716173300, 0.1448160000, 0.4342771000",  \
                        "0.0543207300, 0.0614276200, 0.0827223700, 0.1527513000, 0.4361313000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2715974000, 0.2839095000, 0.3265693000, 0.4822151000, 1.0897090000",  \
                        "0.2830417000, 0.2953532000, 0.3380111000, 0.4936383000, 1.1011500000",  \
                        "0.3301427000, 0.3424558000, 0.3851175000, 0.5407343000, 1.1481770000",  \
                        "0.4245240000, 0.4368401000, 0.4794859000, 0.6350465000, 1.2424720000",  \
                        "0.4625678000, 0.4748838000, 0.5175557000, 0.6732231000, 1.2810480000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.3306002000, 0.3432849000, 0.3787250000, 0.4658628000, 0.7167195000",  \
                        "0.3413408000, 0.3539613000, 0.3893408000, 0.4764852000, 0.7273655000",  \
                        "0.3808893000, 0.3933720000, 0.4284299000, 0.5153303000, 0.7661974000",  \
                        "0.4795907000, 0.4920571000, 0.5269982000, 0.6137209000, 0.8645640000",  \
                        "0.6611190000, 0.6736355000, 0.7086675000, 0.7954878000, 1.0462750000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0360532600, 0.0484995700, 0.0984784400, 0.3024521000, 1.1266730000",  \
                        "0.0360527500, 0.0485011900, 0.0984776000, 0.3024352000, 1.1267080000",  \
                        "0.0360549400, 0.0484992000, 0.0984810800, 0.3024535000, 1.1266700000",  \
                        "0.0361038100, 0.0485363500, 0.0984794900, 0.3024528000, 1.1267030000",  \
                        "0.0360751700, 0.0485261300, 0.0985411400, 0.3026467000, 1.1270020000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0428981000, 0.0497356600, 0.0715662000, 0.1447207000, 0.4342666000",  \
                        "0.0428963000, 0.0497333900, 0.0715640400, 0.1447265000, 0.4342707000",  \
                        "0.0428919600, 0.0497358500, 0.0715689300, 0.1447419000, 0.4342767000",  \
                        "0.0429388800, 0.0497729600, 0.0716210100, 0.1447807000, 0.4342643000",  \
                        "0.0431956600, 0.0500508200, 0.0719239200, 0.1449646000, 0.4339251000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0168592680, 0.0194769180, 0.0296555580, 0.0693019980, 0.2253204180",  \
                        "0.0166234860, 0.0192407220, 0.0294175440, 0.0690530040, 0.2250755640",  \
                        "0.0158336100, 0.0184499100, 0.0286219440, 0.0682167240, 0.2242367640",  \
                        "0.0152251920, 0.0178386120, 0.0279953100, 0.0675153900, 0.2234825100",  \
                        "0.0167808420, 0.0193653540, 0.0294540480, 0.0688859280, 0.2248865280");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0526635000, 0.0504282600, 0.0414111600, 0.0037841400, -0.1511537400",  \
                        "0.0529828020, 0.0507385620, 0.0416737620, 0.0039787020, -0.1509744780",  \
                        "0.0576124560, 0.0553664160, 0.0462767760, 0.0084983760, -0.1464648840",  \
                        "0.0783380520, 0.0760801320, 0.0669193920, 0.0290484720, -0.1258346880",  \
                        "0.1327941000, 0.1304555400, 0.1210849200, 0.0830545200, -0.0715906800");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0159443640, 0.0185612040, 0.0287362440, 0.0683463240, 0.2243417040",  \
                        "0.0158868540, 0.0185035140, 0.0286780140, 0.0682859340, 0.2242766340",  \
                        "0.0157641120, 0.0183809520, 0.0285554520, 0.0681599520, 0.2241423720",  \
                        "0.0155839140, 0.0182002140, 0.0283721940, 0.0679626540, 0.2239412940",  \
                        "0.0155105460, 0.0181266660, 0.0282979260, 0.0678851460, 0.2238657660");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0524013840, 0.0502030440, 0.0412125840, 0.0035036640, -0.1514624760",  \
                        "0.0522353340, 0.0500218740, 0.0410168340, 0.0033071940, -0.1516530060",  \
                        "0.0528513120, 0.0506032920, 0.0415168920, 0.0037383120, -0.1512168480",  \
                        "0.0582444540, 0.0559883340, 0.0468592740, 0.0090121140, -0.1459300860",  \
                        "0.0723588660, 0.0700964460, 0.0609353460, 0.0230397660, -0.1318628340");
                }
            }
        }
    }
}
