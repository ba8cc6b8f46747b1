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
            capacitance : 0.0064857259;
            rise_capacitance : 0.0067881648;
            fall_capacitance : 0.0061832869;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("power_inputs_1_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("0.0352824000, 0.0350315200, 0.0345584000, 0.0341275200, 0.0337921600");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("1.1772400000, 1.1735600000, 1.1655800000, 1.1740200000, 2.5019700000");
                }
                fall_constraint ("mpw_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    values ("1.4300500000, 1.4214900000, 1.4105800000, 1.4804900000, 2.5019700000");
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
                    values ("0.2033664000, 0.2139737000, 0.2512395000, 0.3775421000, 0.8827525000",  \
                        "0.2154985000, 0.2261028000, 0.2633626000, 0.3896826000, 0.8949626000",  \
                        "0.2600219000, 0.2706186000, 0.3077770000, 0.4335353000, 0.9365685000",  \
                        "0.3857885000, 0.3965768000, 0.4341506000, 0.5592810000, 1.0598026000",  \
                        "0.5824001000, 0.5951488000, 0.6370573000, 0.7663785000, 1.2836633000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0658875400, 0.0756460400, 0.1138033000, 0.2671190000, 0.8803818000",  \
                        "0.0659481700, 0.0757070300, 0.1138599000, 0.2671539000, 0.8803299000",  \
                        "0.0659256500, 0.0756894800, 0.1138761000, 0.2672203000, 0.8805971000",  \
                        "0.0699088500, 0.0795493800, 0.1166651000, 0.2678172000, 0.8724256000",  \
                        "0.0899722800, 0.0986740600, 0.1325156000, 0.2762074000, 0.8509746000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "negative_unate";
                timing_type : "combinational_fall";
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("1.4211340000, 1.4289590000, 1.4536540000, 1.5150760000, 1.7607640000",  \
                        "1.4332270000, 1.4410480000, 1.4657370000, 1.5268310000, 1.7712070000",  \
                        "1.4762570000, 1.4840890000, 1.5088000000, 1.5698780000, 1.8141900000",  \
                        "1.6078600000, 1.6156840000, 1.6404030000, 1.7016580000, 1.9466780000",  \
                        "1.8673200000, 1.8751940000, 1.9001000000, 1.9626510000, 2.2128550000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0597015100, 0.0635299700, 0.0766466800, 0.1190424000, 0.2886252800",  \
                        "0.0597008700, 0.0635303100, 0.0766469300, 0.1190488000, 0.2886562800",  \
                        "0.0597015600, 0.0635302100, 0.0766469200, 0.1190470000, 0.2886473200",  \
                        "0.0597009600, 0.0635301800, 0.0766470800, 0.1190490000, 0.2886566800",  \
                        "0.0597031500, 0.0635331100, 0.0766497300, 0.1190328000, 0.2885650800");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0653558400, 0.0679078400, 0.0776180800, 0.1127806400, 0.2534308800",  \
                        "0.0651369600, 0.0676870400, 0.0774024000, 0.1125540800, 0.2531608000",  \
                        "0.0645752000, 0.0671216000, 0.0768028800, 0.1118016000, 0.2517964800",  \
                        "0.0634187200, 0.0659092800, 0.0754264000, 0.1101566400, 0.2490776000",  \
                        "0.0630902400, 0.0655259200, 0.0748795200, 0.1093763200, 0.2473635200");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0133038560, 0.0109892160, 0.0021456160, -0.0309693760, -0.1634293440",  \
                        "0.0133062400, 0.0109909600, 0.0021471840, -0.0309679520, -0.1634284960",  \
                        "0.0133129760, 0.0109970560, 0.0021521440, -0.0309658080, -0.1634376160",  \
                        "0.0133329440, 0.0110159200, 0.0021668640, -0.0309580000, -0.1634574560",  \
                        "0.0133855680, 0.0110660480, 0.0022088640, -0.0309327840, -0.1634993760");
                }
            }
        }
    }
}
