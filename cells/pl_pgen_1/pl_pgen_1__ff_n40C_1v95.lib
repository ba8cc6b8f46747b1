library ("pl_pgen_1__ff_n40C_1v95") {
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
    cell ("pl_pgen_1") {
        area : 55.0528000000;
        cell_footprint : "pl_pgen";
        cell_leakage_power : 2.7722409e-03;
        leakage_power () {
            value : 2.0181242e-03;
            when : "!CLK";
        }
        leakage_power () {
            value : 3.5263577e-03;
            when : "CLK";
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
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0069321538;
            rise_capacitance : 0.0074744988;
            fall_capacitance : 0.0063898089;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0523146000, 0.0514119450, 0.0504835500, 0.0498847050, 0.0495701700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.5203460000, 0.5166620000, 0.5067310000, 0.8353090000, 2.5019800000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.6950630000, 0.6845470000, 0.6921850000, 0.8928970000, 2.5019800000");
                }
            }
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0496250000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0927169100, 0.0984688900, 0.1187921000, 0.1898636000, 0.4741496000",  \
                        "0.1028544000, 0.1086062000, 0.1289168000, 0.1998924000, 0.4837948000",  \
                        "0.1386351000, 0.1443224000, 0.1643360000, 0.2346795000, 0.5160535000",  \
                        "0.1915193000, 0.1977909000, 0.2188986000, 0.2897353000, 0.5730821000",  \
                        "0.2091823000, 0.2178892000, 0.2444858000, 0.3184023000, 0.6140683000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0311518300, 0.0368500300, 0.0593779000, 0.1508026000, 0.5165014000",  \
                        "0.0311517000, 0.0368472200, 0.0593827700, 0.1508169000, 0.5165534200",  \
                        "0.0318965000, 0.0374291400, 0.0595890500, 0.1508414000, 0.5158508000",  \
                        "0.0384317300, 0.0434975300, 0.0641057300, 0.1529884000, 0.5085190800",  \
                        "0.0565419400, 0.0618214000, 0.0799034100, 0.1584418000, 0.4725953600");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.6372818000, 0.6418118000, 0.6557831000, 0.6867887000, 0.8108111000",  \
                        "0.6476310000, 0.6521617000, 0.6661373000, 0.6971540000, 0.8212208000",  \
                        "0.6828189000, 0.6873588000, 0.7013509000, 0.7324001000, 0.8565969000",  \
                        "0.7557876000, 0.7603582000, 0.7744419000, 0.8061950000, 0.9332074000",  \
                        "0.7945780000, 0.7989841000, 0.8126697000, 0.8444465000, 0.9715537000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0322707400, 0.0345818100, 0.0417261100, 0.0628891700, 0.1475414100",  \
                        "0.0322712100, 0.0345839300, 0.0417264500, 0.0628870300, 0.1475293500",  \
                        "0.0322713000, 0.0345841200, 0.0417269900, 0.0628859900, 0.1475219900",  \
                        "0.0322705700, 0.0345829800, 0.0417249700, 0.0628384300, 0.1472922700",  \
                        "0.0302340500, 0.0324856600, 0.0397197400, 0.0615289800, 0.1487659400");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0892308300, 0.0931011900, 0.1077722100, 0.1596094500, 0.3669584100",  \
                        "0.0887226600, 0.0925930200, 0.1072562400, 0.1590205500, 0.3660777900",  \
                        "0.0872244750, 0.0910267800, 0.1054680900, 0.1568014500, 0.3621348900",  \
                        "0.0860597400, 0.0897709800, 0.1039482600, 0.1550952000, 0.3596829600",  \
                        "0.0870554100, 0.0906135750, 0.1043918850, 0.1549567500, 0.3572162100");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0227849700, 0.0192125700, 0.0057300750, -0.0441426960, -0.2436337800",  \
                        "0.0227859450, 0.0192135450, 0.0057306600, -0.0441422475, -0.2436338775",  \
                        "0.0227888700, 0.0192162750, 0.0057337800, -0.0441407850, -0.2436390450",  \
                        "0.0228003750, 0.0192244650, 0.0057419700, -0.0441425985, -0.2436808725",  \
                        "0.0213443100, 0.0178594650, 0.0045752850, -0.0450489975, -0.2435461275");
                }
            }
        }
    }
}
