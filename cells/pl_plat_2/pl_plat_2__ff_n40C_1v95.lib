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
            capacitance : 0.0154453380;
            rise_capacitance : 0.0166877716;
            fall_capacitance : 0.0142029044;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0067254135, -0.0067155855, -0.0067278705, -0.0067313025, -0.0067322580");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0068845530, 0.0069005820, 0.0068885115, 0.0068856450, 0.0068848650");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "setup_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0634725000, 0.0647953000, 0.1304400000, 0.3740160000, 1.0585000000",  \
                        "0.0716488000, 0.0736335000, 0.1377500000, 0.3794490000, 1.0586600000",  \
                        "0.1323830000, 0.1357650000, 0.1936230000, 0.4274940000, 1.0880100000",  \
                        "0.3458010000, 0.3480950000, 0.3931180000, 0.6376630000, 1.3340400000",  \
                        "0.8540150000, 0.8588310000, 0.9097800000, 1.1612100000, 1.9095800000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.1059620000, 0.1135160000, 0.1326920000, 0.2786660000, 0.7352990000",  \
                        "0.1133960000, 0.1215020000, 0.1417090000, 0.2950120000, 0.7660650000",  \
                        "0.1596840000, 0.1672490000, 0.1867960000, 0.3635840000, 0.8938330000",  \
                        "0.3453340000, 0.3555880000, 0.3770760000, 0.5098490000, 1.0785500000",  \
                        "0.7289430000, 0.7456600000, 0.7886390000, 0.9238610000, 1.4844600000");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "hold_falling";
                rise_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0506706000, -0.0541685000, -0.0530272000, -0.0226905000, 0.0641622000",  \
                        "-0.0592827000, -0.0634800000, -0.0641815000, -0.0309056000, 0.0608938000",  \
                        "-0.1225200000, -0.1260740000, -0.1275200000, -0.0882261000, 0.0215600000",  \
                        "-0.3372320000, -0.3408650000, -0.3609760000, -0.3232280000, -0.1849600000",  \
                        "-0.8474660000, -0.8531450000, -0.9038250000, -1.0278700000, -0.8866330000");
                }
                fall_constraint ("vio_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("-0.0664057000, -0.0734877000, -0.1077020000, -0.1808160000, -0.2815340000",  \
                        "-0.0744595000, -0.0816494000, -0.1171520000, -0.1915130000, -0.2907470000",  \
                        "-0.1270650000, -0.1343170000, -0.1683740000, -0.2576420000, -0.3608060000",  \
                        "-0.3062710000, -0.3185270000, -0.3511130000, -0.4768080000, -0.6169630000",  \
                        "-0.6940790000, -0.7112620000, -0.7584310000, -0.9009660000, -1.3450300000");
                }
            }
        }
        pin ("P") {
            direction : "input";
            clock : "true";
            capacitance : 0.0051574070;
            rise_capacitance : 0.0054201538;
            fall_capacitance : 0.0048946601;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0037099335, 0.0032689800, 0.0025909650, 0.0023498865, 0.0033706920");
                }
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0184261935, 0.0176619300, 0.0173219865, 0.0174489315, 0.0185026920");
                }
            }
            timing () {
                related_pin : "P";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0663972000, 0.0842351000, 0.2519740000, 0.8353080000, 2.5019700000");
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
                        "0.2328914000, 0.2421158000, 0.2677351000, 0.3314494000, 0.5169070000",  \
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
                    values ("0.0303583100, 0.0354512500, 0.0514264600, 0.1052748000, 0.3185980000",  \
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
                    values ("0.1892824000, 0.1980727000, 0.2285453000, 0.3395210000, 0.7718843000",  \
                        "0.2001887000, 0.2089733000, 0.2394573000, 0.3504032000, 0.7826817000",  \
                        "0.2484615000, 0.2572668000, 0.2877610000, 0.3986876000, 0.8309437000",  \
                        "0.3045143000, 0.3133431000, 0.3439135000, 0.4549174000, 0.8872159000",  \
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
                    values ("0.0247351000, 0.0337876100, 0.0701672400, 0.2178439000, 0.8142545000",  \
                        "0.0247353300, 0.0337879000, 0.0701679900, 0.2178463000, 0.8142570000",  \
                        "0.0247371100, 0.0337891800, 0.0701694300, 0.2178456000, 0.8142630000",  \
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
                    values ("0.0203472945, 0.0234140985, 0.0353562885, 0.0819183885, 0.2650731135",  \
                        "0.0198870750, 0.0229485555, 0.0348940605, 0.0814378305, 0.2646011355",  \
                        "0.0188503380, 0.0219133395, 0.0338517855, 0.0803413455, 0.2634902205",  \
                        "0.0186768270, 0.0217183590, 0.0335880675, 0.0799344975, 0.2630627025",  \
                        "0.0266442930, 0.0296435880, 0.0414410880, 0.0877272630, 0.2708909580");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0599774370, 0.0573447420, 0.0467266020, 0.0025579320, -0.1792865880",  \
                        "0.0607104030, 0.0580673730, 0.0474129630, 0.0031323630, -0.1787394570",  \
                        "0.0691339935, 0.0664835535, 0.0558080835, 0.0114789285, -0.1704088815",  \
                        "0.1006451550, 0.0979459650, 0.0870852450, 0.0425973600, -0.1390416300",  \
                        "0.1818320400, 0.1790152650, 0.1678673100, 0.1231007700, -0.0583225500");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0188989515, 0.0219590865, 0.0338926965, 0.0804222315, 0.2635531665",  \
                        "0.0188176950, 0.0218803650, 0.0338237250, 0.0803487750, 0.2634559200",  \
                        "0.0185474250, 0.0216083400, 0.0335433150, 0.0800578350, 0.2631725850",  \
                        "0.0183013935, 0.0213654285, 0.0333035235, 0.0797850885, 0.2629066635",  \
                        "0.0182000130, 0.0212634630, 0.0332007780, 0.0796860480, 0.2628023580");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0589909515, 0.0564015465, 0.0458541915, 0.0016012815, -0.1802767785",  \
                        "0.0587866500, 0.0561639000, 0.0455767650, 0.0013090350, -0.1805910600",  \
                        "0.0607594650, 0.0581027850, 0.0474132750, 0.0030693000, -0.1787826300",  \
                        "0.0688990185, 0.0662359035, 0.0554993985, 0.0110694285, -0.1707618315",  \
                        "0.0885281280, 0.0858552630, 0.0750776130, 0.0306035730, -0.1511806920");
                }
            }
        }
    }
}
