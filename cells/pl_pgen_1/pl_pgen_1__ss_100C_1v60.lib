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
            capacitance : 0.0064875923;
            rise_capacitance : 0.0067875739;
            fall_capacitance : 0.0061876108;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0352912000, 0.0350336000, 0.0345598400, 0.0341264000, 0.0337926400");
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
                    values ("0.2033643000, 0.2139823000, 0.2512846000, 0.3775571000, 0.8826471000",  \
                        "0.2154817000, 0.2261019000, 0.2634033000, 0.3896882000, 0.8948278000",  \
                        "0.2600203000, 0.2706259000, 0.3078109000, 0.4335368000, 0.9364404000",  \
                        "0.3857698000, 0.3965638000, 0.4341650000, 0.5592815000, 1.0597475000",  \
                        "0.5823578000, 0.5951029000, 0.6370101000, 0.7664310000, 1.2841146000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0659626600, 0.0757245400, 0.1138323000, 0.2671450000, 0.8803958000",  \
                        "0.0660198800, 0.0757854900, 0.1138829000, 0.2671698000, 0.8803174000",  \
                        "0.0659990400, 0.0757682400, 0.1138990000, 0.2672342000, 0.8805750000",  \
                        "0.0699842700, 0.0796298500, 0.1167068000, 0.2678350000, 0.8723478000",  \
                        "0.0900598200, 0.0987723800, 0.1326269000, 0.2762379000, 0.8506819000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("1.4208980000, 1.4287270000, 1.4533740000, 1.5147420000, 1.7602140000",  \
                        "1.4329740000, 1.4408020000, 1.4654470000, 1.5268110000, 1.7722670000",  \
                        "1.4760210000, 1.4838530000, 1.5085080000, 1.5698670000, 1.8153030000",  \
                        "1.6076130000, 1.6154440000, 1.6401130000, 1.7016080000, 1.9475880000",  \
                        "1.8670540000, 1.8749340000, 1.8997810000, 1.9622340000, 2.2120460000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0597107300, 0.0635375600, 0.0766559100, 0.1190657000, 0.2887048600",  \
                        "0.0597105800, 0.0635424000, 0.0766561300, 0.1190614000, 0.2886824800",  \
                        "0.0597156300, 0.0635366800, 0.0766561300, 0.1190647000, 0.2886989800",  \
                        "0.0597104700, 0.0635424900, 0.0766526000, 0.1190635000, 0.2887071000",  \
                        "0.0597194000, 0.0635400100, 0.0766584200, 0.1190467000, 0.2885998200");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0653441600, 0.0678984000, 0.0776068800, 0.1127734400, 0.2534396800",  \
                        "0.0651331200, 0.0676856000, 0.0773888000, 0.1125526400, 0.2532080000",  \
                        "0.0645676800, 0.0671174400, 0.0767936000, 0.1117992000, 0.2518216000",  \
                        "0.0634096000, 0.0659040000, 0.0754164800, 0.1101513600, 0.2490908800",  \
                        "0.0630772800, 0.0655163200, 0.0748694400, 0.1093736000, 0.2473902400");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0133048640, 0.0109894400, 0.0021452640, -0.0309693280, -0.1634276960",  \
                        "0.0133062880, 0.0109906720, 0.0021471040, -0.0309677280, -0.1634270560",  \
                        "0.0133140480, 0.0109980480, 0.0021515520, -0.0309658400, -0.1634354080",  \
                        "0.0133335200, 0.0110158880, 0.0021665760, -0.0309572960, -0.1634527840",  \
                        "0.0133867520, 0.0110665440, 0.0022090400, -0.0309326400, -0.1634993600");
                }
            }
        }
    }
}
