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
            capacitance : 0.0069301608;
            rise_capacitance : 0.0074746760;
            fall_capacitance : 0.0063856457;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0523050450, 0.0514057050, 0.0504777000, 0.0498819750, 0.0495688050");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.5203460000, 0.5166610000, 0.5067310000, 0.8353090000, 2.5019700000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.6960390000, 0.6845470000, 0.6921850000, 0.8938730000, 2.5019700000");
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
                    values ("0.0926913200, 0.0984753500, 0.1187968000, 0.1898593000, 0.4741093000",  \
                        "0.1028269000, 0.1086130000, 0.1289169000, 0.1998886000, 0.4837754000",  \
                        "0.1386219000, 0.1443107000, 0.1643394000, 0.2346799000, 0.5160419000",  \
                        "0.1915103000, 0.1977722000, 0.2188849000, 0.2897451000, 0.5731859000",  \
                        "0.2092104000, 0.2179075000, 0.2444470000, 0.3184232000, 0.6143280000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0311372800, 0.0368394100, 0.0593765700, 0.1507937000, 0.5164622200",  \
                        "0.0311372500, 0.0368367900, 0.0593774600, 0.1508130000, 0.5165551600",  \
                        "0.0318602800, 0.0374241500, 0.0595838800, 0.1508375000, 0.5158519800",  \
                        "0.0383678000, 0.0434674700, 0.0640833800, 0.1529848000, 0.5085904800",  \
                        "0.0564774400, 0.0617744100, 0.0799003800, 0.1584362000, 0.4725794800");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.6374038000, 0.6419588000, 0.6560279000, 0.6870085000, 0.8109309000",  \
                        "0.6477488000, 0.6523116000, 0.6663667000, 0.6971609000, 0.8203377000",  \
                        "0.6829323000, 0.6874930000, 0.7015902000, 0.7324131000, 0.8557047000",  \
                        "0.7559218000, 0.7605131000, 0.7746893000, 0.8063958000, 0.9332218000",  \
                        "0.7946800000, 0.7991101000, 0.8128556000, 0.8446472000, 0.9718136000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0322664600, 0.0345872900, 0.0417338000, 0.0628987800, 0.1475587000",  \
                        "0.0322669900, 0.0345868000, 0.0417347400, 0.0628937100, 0.1475295900",  \
                        "0.0322665700, 0.0345868700, 0.0417348500, 0.0628954700, 0.1475379500",  \
                        "0.0322659700, 0.0345862200, 0.0417341700, 0.0628511500, 0.1473190700",  \
                        "0.0302315500, 0.0324881200, 0.0397163400, 0.0615326800, 0.1487980400");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0892413600, 0.0931294650, 0.1078028250, 0.1596250500, 0.3669139500",  \
                        "0.0887255850, 0.0926166150, 0.1072796400, 0.1590225000, 0.3659939400",  \
                        "0.0872155050, 0.0910281450, 0.1054920750, 0.1568034000, 0.3620487000",  \
                        "0.0860591550, 0.0897698100, 0.1039554750, 0.1551088500, 0.3597223500",  \
                        "0.0870552150, 0.0906170850, 0.1043932500, 0.1549684500, 0.3572692500");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0227888700, 0.0192139350, 0.0057316350, -0.0441433785, -0.2436434325",  \
                        "0.0227898450, 0.0192149100, 0.0057322200, -0.0441452310, -0.2436550350",  \
                        "0.0227927700, 0.0192178350, 0.0057349500, -0.0441431640, -0.2436556200",  \
                        "0.0228021300, 0.0192273900, 0.0057423600, -0.0441449190, -0.2436940350",  \
                        "0.0213489900, 0.0178627800, 0.0045762600, -0.0450498750, -0.2435544150");
                }
            }
        }
    }
}
