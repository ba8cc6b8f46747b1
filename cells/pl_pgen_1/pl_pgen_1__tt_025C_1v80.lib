library ("pl_pgen_1__tt_025C_1v80") {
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
    cell ("pl_pgen_1") {
        area : 55.0528000000;
        cell_footprint : "pl_pgen";
        cell_leakage_power : 1.5022931e-03;
        leakage_power () {
            value : 1.2215677e-03;
            when : "!CLK";
        }
        leakage_power () {
            value : 1.7830185e-03;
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
            capacitance : 0.0066823005;
            rise_capacitance : 0.0070727879;
            fall_capacitance : 0.0062918131;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0448536600, 0.0442868400, 0.0434840400, 0.0428914800, 0.0424463400");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.7585090000, 0.7558010000, 0.7448930000, 0.8353090000, 2.5019700000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.9673890000, 0.9568730000, 0.9518170000, 1.0930000000, 2.5019700000");
                }
            }
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0560000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.1324656000, 0.1401034000, 0.1671152000, 0.2603047000, 0.6330627000",  \
                        "0.1435350000, 0.1511747000, 0.1781840000, 0.2713330000, 0.6439290000",  \
                        "0.1842597000, 0.1918129000, 0.2184946000, 0.3109355000, 0.6806991000",  \
                        "0.2712753000, 0.2792888000, 0.3068586000, 0.4000910000, 0.7730206000",  \
                        "0.3637526000, 0.3740272000, 0.4063384000, 0.5023762000, 0.8865274000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0441444200, 0.0514890700, 0.0803313000, 0.1970926000, 0.6641378000",  \
                        "0.0441713400, 0.0515173300, 0.0803577900, 0.1971175000, 0.6641563400",  \
                        "0.0440777700, 0.0514405800, 0.0803209500, 0.1971406000, 0.6644192000",  \
                        "0.0500396000, 0.0569888000, 0.0846145200, 0.1994646000, 0.6588649200",  \
                        "0.0696736400, 0.0760601300, 0.1000426000, 0.2052849000, 0.6262541000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.9224055000, 0.9282326000, 0.9463428000, 0.9887177000, 1.1582173000",  \
                        "0.9336709000, 0.9395013000, 0.9576078000, 0.9997258000, 1.1681978000",  \
                        "0.9729627000, 0.9787910000, 0.9968956000, 1.0390220000, 1.2075276000",  \
                        "1.0791710000, 1.0850330000, 1.1032110000, 1.1458310000, 1.3163110000",  \
                        "1.2077820000, 1.2136570000, 1.2319360000, 1.2757480000, 1.4509960000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0429947300, 0.0457588900, 0.0548352800, 0.0835181200, 0.1982494800",  \
                        "0.0429948700, 0.0457586500, 0.0548357400, 0.0835186900, 0.1982504900",  \
                        "0.0429950500, 0.0457588100, 0.0548354900, 0.0835179600, 0.1982478400",  \
                        "0.0429946400, 0.0457582600, 0.0548357200, 0.0834959200, 0.1981367200",  \
                        "0.0423383000, 0.0451259300, 0.0543363300, 0.0833356100, 0.1993327300");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0793449000, 0.0826165800, 0.0950293800, 0.1394892000, 0.3173284800",  \
                        "0.0789895800, 0.0822627000, 0.0946785600, 0.1390950000, 0.3167607600",  \
                        "0.0780013800, 0.0812413800, 0.0935321400, 0.1376352000, 0.3140474400",  \
                        "0.0765997200, 0.0797544000, 0.0918151200, 0.1356714000, 0.3110965200",  \
                        "0.0761625000, 0.0792259200, 0.0910164600, 0.1345284000, 0.3085761600");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0182381400, 0.0152526600, 0.0039120300, -0.0383120460, -0.2072083500",  \
                        "0.0182401200, 0.0152526600, 0.0039137400, -0.0383131800, -0.2072208600",  \
                        "0.0182439000, 0.0152577000, 0.0039161700, -0.0383106240, -0.2072178000",  \
                        "0.0182550600, 0.0152692200, 0.0039265920, -0.0383074380, -0.2072435580",  \
                        "0.0182160000, 0.0152542800, 0.0039771900, -0.0382169340, -0.2069934300");
                }
            }
        }
    }
}
