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
            capacitance : 0.0102188205;
            rise_capacitance : 0.0104345128;
            fall_capacitance : 0.0100031282;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0067254135, -0.0067155660, -0.0067278510, -0.0067312830, -0.0067322385");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0068844360, 0.0069006015, 0.0068885310, 0.0068856645, 0.0068848845");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0633390000, 0.0649313000, 0.1304380000, 0.3748500000, 1.0611300000",  \
                        "0.0718791000, 0.0738895000, 0.1380310000, 0.3796620000, 1.0598700000",  \
                        "0.1320430000, 0.1354560000, 0.1932100000, 0.4274940000, 1.0882000000",  \
                        "0.3460660000, 0.3479110000, 0.3934940000, 0.6378250000, 1.3350200000",  \
                        "0.8552700000, 0.8594360000, 0.9107090000, 1.1617200000, 1.9104600000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1062290000, 0.1139830000, 0.1329780000, 0.2794450000, 0.7374470000",  \
                        "0.1138320000, 0.1210230000, 0.1410480000, 0.2951460000, 0.7669030000",  \
                        "0.1599670000, 0.1673720000, 0.1870450000, 0.3635440000, 0.8942840000",  \
                        "0.3457720000, 0.3561360000, 0.3768820000, 0.5094780000, 1.0787800000",  \
                        "0.7299570000, 0.7461810000, 0.7888650000, 0.9245470000, 1.4843200000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0509213000, -0.0542044000, -0.0534775000, -0.0228191000, 0.0647511000",  \
                        "-0.0598589000, -0.0634072000, -0.0638842000, -0.0309302000, 0.0609053000",  \
                        "-0.1229590000, -0.1264180000, -0.1278760000, -0.0888174000, 0.0223080000",  \
                        "-0.3374600000, -0.3410290000, -0.3612480000, -0.3232570000, -0.1849230000",  \
                        "-0.8471120000, -0.8538050000, -0.9035740000, -1.0275800000, -0.8862050000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0669451000, -0.0740412000, -0.1077400000, -0.1812810000, -0.2816510000",  \
                        "-0.0748702000, -0.0823587000, -0.1176100000, -0.1916270000, -0.2907700000",  \
                        "-0.1271740000, -0.1345690000, -0.1684940000, -0.2580160000, -0.3602400000",  \
                        "-0.3066020000, -0.3187850000, -0.3509840000, -0.4767640000, -0.6172230000",  \
                        "-0.6944010000, -0.7107310000, -0.7579200000, -0.9010690000, -1.3455900000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0050662000;
            rise_capacitance : 0.0053567692;
            fall_capacitance : 0.0047756308;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0037099530, 0.0032689995, 0.0025908090, 0.0023499060, 0.0033707115");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0184262130, 0.0176619495, 0.0173220060, 0.0174489510, 0.0185027115");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0670720000, 0.0841350000, 0.2513660000, 0.8346990000, 2.5013600000");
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
                    values ("0.1741702000, 0.1829891000, 0.2134966000, 0.3246121000, 0.7570418000",  \
                        "0.1827762000, 0.1915866000, 0.2220806000, 0.3330998000, 0.7655205000",  \
                        "0.2427846000, 0.2516074000, 0.2820841000, 0.3929645000, 0.8252996000",  \
                        "0.4563822000, 0.4652035000, 0.4956130000, 0.6062484000, 1.0384930000",  \
                        "0.9738359000, 0.9829029000, 1.0135930000, 1.1247140000, 1.5578380000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2249737000, 0.2342058000, 0.2599681000, 0.3239162000, 0.5094435000",  \
                        "0.2328914000, 0.2421158000, 0.2677351000, 0.3314494000, 0.5169071000",  \
                        "0.2815572000, 0.2907666000, 0.3163724000, 0.3799968000, 0.5653871000",  \
                        "0.4655989000, 0.4747001000, 0.5000383000, 0.5635168000, 0.7491447000",  \
                        "0.9013940000, 0.9136944000, 0.9466755000, 1.0202200000, 1.2130120000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0247420500, 0.0337941000, 0.0701723000, 0.2178442000, 0.8142545000",  \
                        "0.0247405100, 0.0337922200, 0.0701704900, 0.2178447000, 0.8142572000",  \
                        "0.0247450300, 0.0337967900, 0.0701763600, 0.2178491000, 0.8142630000",  \
                        "0.0249689300, 0.0340083900, 0.0703362000, 0.2178904000, 0.8142632000",  \
                        "0.0270948200, 0.0356181200, 0.0712750600, 0.2190032000, 0.8147580000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0303583100, 0.0354511500, 0.0514264600, 0.1052748000, 0.3185980000",  \
                        "0.0303555700, 0.0354485400, 0.0514297800, 0.1052950000, 0.3186114000",  \
                        "0.0303470500, 0.0354414800, 0.0514421000, 0.1053230000, 0.3186336000",  \
                        "0.0303499800, 0.0354693200, 0.0515778800, 0.1054129000, 0.3186236000",  \
                        "0.0459060100, 0.0520993600, 0.0689034600, 0.1188329000, 0.3250349000");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1892807000, 0.1980707000, 0.2285435000, 0.3395193000, 0.7718824000",  \
                        "0.2001887000, 0.2089733000, 0.2394573000, 0.3504032000, 0.7826817000",  \
                        "0.2484618000, 0.2572671000, 0.2877613000, 0.3986880000, 0.8309441000",  \
                        "0.3045144000, 0.3133431000, 0.3439135000, 0.4549174000, 0.8872160000",  \
                        "0.2769318000, 0.2857343000, 0.3161953000, 0.4272240000, 0.8597381000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2242411000, 0.2336018000, 0.2595279000, 0.3233813000, 0.5088406000",  \
                        "0.2338960000, 0.2431726000, 0.2689839000, 0.3328114000, 0.5182782000",  \
                        "0.2688258000, 0.2780226000, 0.3036020000, 0.3672489000, 0.5527258000",  \
                        "0.3385392000, 0.3477210000, 0.3732223000, 0.4366442000, 0.6221207000",  \
                        "0.4447410000, 0.4539692000, 0.4795797000, 0.5432382000, 0.7287430000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0247350800, 0.0337876100, 0.0701672300, 0.2178439000, 0.8142545000",  \
                        "0.0247353300, 0.0337879000, 0.0701679900, 0.2178463000, 0.8142570000",  \
                        "0.0247371200, 0.0337891800, 0.0701694300, 0.2178456000, 0.8142630000",  \
                        "0.0247661000, 0.0338247700, 0.0702557000, 0.2179710000, 0.8142627000",  \
                        "0.0247477100, 0.0338011300, 0.0701954200, 0.2179634000, 0.8146383000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0303646200, 0.0354576700, 0.0514376800, 0.1053034000, 0.3186022000",  \
                        "0.0303592300, 0.0354521900, 0.0514355600, 0.1053174000, 0.3186124000",  \
                        "0.0303590900, 0.0354535600, 0.0514507200, 0.1053288000, 0.3186277000",  \
                        "0.0303914400, 0.0354950400, 0.0514782300, 0.1053124000, 0.3186327000",  \
                        "0.0306386700, 0.0357546700, 0.0517751800, 0.1055580000, 0.3184919000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0203473140, 0.0234140985, 0.0353562885, 0.0819183885, 0.2650731135",  \
                        "0.0198870555, 0.0229485360, 0.0348940410, 0.0814378110, 0.2646011160",  \
                        "0.0188503380, 0.0219133200, 0.0338517660, 0.0803413260, 0.2634902010",  \
                        "0.0186768075, 0.0217183590, 0.0335880480, 0.0799344780, 0.2630626830",  \
                        "0.0266442735, 0.0296435685, 0.0414410685, 0.0877272435, 0.2708909385");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0599777490, 0.0573413490, 0.0467269140, 0.0025580490, -0.1792864710",  \
                        "0.0607103835, 0.0580673535, 0.0474129435, 0.0031325385, -0.1787394765",  \
                        "0.0691341690, 0.0664835340, 0.0558086490, 0.0114800790, -0.1704036360",  \
                        "0.1006453305, 0.0979459455, 0.0870852255, 0.0425973405, -0.1390416495",  \
                        "0.1818322155, 0.1790154405, 0.1678672905, 0.1231005555, -0.0583225695");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188991270, 0.0219592620, 0.0338928720, 0.0804224070, 0.2635531470",  \
                        "0.0188176755, 0.0218803455, 0.0338237055, 0.0803487555, 0.2634559005",  \
                        "0.0185468010, 0.0216079110, 0.0335428860, 0.0800579910, 0.2631766410",  \
                        "0.0182992290, 0.0213634590, 0.0333013590, 0.0797833140, 0.2628968940",  \
                        "0.0181978485, 0.0212612985, 0.0331986135, 0.0796842735, 0.2627945385");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0589909320, 0.0564015270, 0.0458541720, 0.0016012620, -0.1802767980",  \
                        "0.0587868255, 0.0561638805, 0.0455767455, 0.0013090155, -0.1805914695",  \
                        "0.0607596210, 0.0581031360, 0.0474130410, 0.0030686760, -0.1787824740",  \
                        "0.0688988040, 0.0662358840, 0.0554991840, 0.0110692140, -0.1707632160",  \
                        "0.0885281085, 0.0858552435, 0.0750775935, 0.0306035535, -0.1511807115");
                }
            }
        }
    }
}
