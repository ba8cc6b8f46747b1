library ("pl_pgen_1__ss_100C_1v60") {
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
        cell_leakage_power : 3.1392994e-02;
        leakage_power () {
            value : 3.1469764e-02;
            when : "!CLK";
        }
        leakage_power () {
            value : 3.1316224e-02;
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
            capacitance : 0.0064875781;
            rise_capacitance : 0.0067875455;
            fall_capacitance : 0.0061876108;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0352912000, 0.0350337600, 0.0345598400, 0.0341267200, 0.0337928000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("1.1762700000, 1.1735600000, 1.1646100000, 1.1740100000, 2.5019800000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("1.4300500000, 1.4214800000, 1.4096000000, 1.4804900000, 2.5019800000");
                }
            }
        }
        pin ("P") {
            direction : "output";
            pulse_clock : "rise_triggered_high_pulse";
            max_capacitance : 0.0657500000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational_rise";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.2033633000, 0.2139812000, 0.2512826000, 0.3775556000, 0.8826476000",  \
                        "0.2154816000, 0.2261009000, 0.2634018000, 0.3896876000, 0.8948308000",  \
                        "0.2600205000, 0.2706255000, 0.3078099000, 0.4335369000, 0.9364449000",  \
                        "0.3857716000, 0.3965646000, 0.4341656000, 0.5592824000, 1.0597496000",  \
                        "0.5823594000, 0.5951055000, 0.6370120000, 0.7664324000, 1.2841140000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0659526000, 0.0757158000, 0.1138199000, 0.2671271000, 0.8803559000",  \
                        "0.0660134700, 0.0757762800, 0.1138777000, 0.2671573000, 0.8802757000",  \
                        "0.0659905700, 0.0757585800, 0.1138926000, 0.2672237000, 0.8805481000",  \
                        "0.0699750900, 0.0796199800, 0.1166960000, 0.2678236000, 0.8723340000",  \
                        "0.0900408900, 0.0987534900, 0.1326125000, 0.2762173000, 0.8506365000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("1.4208970000, 1.4287270000, 1.4533700000, 1.5147390000, 1.7602150000",  \
                        "1.4329730000, 1.4408020000, 1.4654470000, 1.5268120000, 1.7722720000",  \
                        "1.4760210000, 1.4838540000, 1.5085050000, 1.5698640000, 1.8153000000",  \
                        "1.6076100000, 1.6154410000, 1.6401120000, 1.7016060000, 1.9475820000",  \
                        "1.8670530000, 1.8749330000, 1.8997830000, 1.9622300000, 2.2120180000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0597080600, 0.0635318500, 0.0766407700, 0.1190478000, 0.2886759200",  \
                        "0.0597081400, 0.0635315800, 0.0766410100, 0.1190484000, 0.2886779600",  \
                        "0.0597088900, 0.0635327600, 0.0766419800, 0.1190483000, 0.2886735800",  \
                        "0.0597089500, 0.0635318600, 0.0766421200, 0.1190456000, 0.2886595200",  \
                        "0.0597118000, 0.0635343700, 0.0766444700, 0.1190285000, 0.2885646200");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0653446400, 0.0678982400, 0.0776057600, 0.1127726400, 0.2534401600",  \
                        "0.0651331200, 0.0676854400, 0.0773886400, 0.1125531200, 0.2532110400",  \
                        "0.0645676800, 0.0671172800, 0.0767923200, 0.1117982400, 0.2518219200",  \
                        "0.0634094400, 0.0659036800, 0.0754160000, 0.1101507200, 0.2490896000",  \
                        "0.0630776000, 0.0655163200, 0.0748689600, 0.1093729600, 0.2473889600");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0133048480, 0.0109892960, 0.0021460960, -0.0309688960, -0.1634288640",  \
                        "0.0133063200, 0.0109906080, 0.0021469760, -0.0309687040, -0.1634314240",  \
                        "0.0133141120, 0.0109980640, 0.0021525600, -0.0309653760, -0.1634371200",  \
                        "0.0133335360, 0.0110158880, 0.0021665280, -0.0309574400, -0.1634533120",  \
                        "0.0133866400, 0.0110663520, 0.0022089920, -0.0309328320, -0.1635001280");
                }
            }
        }
    }
}
