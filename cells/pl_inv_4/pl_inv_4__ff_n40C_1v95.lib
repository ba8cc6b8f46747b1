library ("pl_inv_4__ff_n40C_1v95") {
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
    cell ("pl_inv_4") {
        area : 10.0096000000;
        cell_footprint : "pl_inv";
        cell_leakage_power : 0.0066857697;
        leakage_power () {
            value : 0.0000615264;
            when : "!A";
        }
        leakage_power () {
            value : 0.0133100130;
            when : "A";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0079553590;
            rise_capacitance : 0.0084816923;
            fall_capacitance : 0.0074290256;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.5182220000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0198980500, 0.0234031400, 0.0362878800, 0.0837649200, 0.2678187000",  \
                        "0.0319449400, 0.0356542300, 0.0479186800, 0.0951404300, 0.2799345000",  \
                        "0.0594858300, 0.0667519200, 0.0886622700, 0.1426899000, 0.3268378000",  \
                        "0.1214182000, 0.1330363000, 0.1705690000, 0.2676086000, 0.4811826000",  \
                        "0.2729988000, 0.2897943000, 0.3454503000, 0.5010481000, 0.8616782000");
                }
                cell_fall ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0109940600, 0.0123218700, 0.0168437100, 0.0330724600, 0.0965782700",  \
                        "0.0146039300, 0.0170530800, 0.0243605700, 0.0425623100, 0.1060927000",  \
                        "0.0111633400, 0.0159236500, 0.0304584500, 0.0660067800, 0.1425004000",  \
                        "-0.0218110400, -0.0131775900, 0.0132473300, 0.0790124400, 0.2197565000",  \
                        "-0.1446859000, -0.1302700000, -0.0852847700, 0.0278132600, 0.2737353000");
                }
                rise_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0119821100, 0.0161723500, 0.0331398900, 0.1010667000, 0.3724719000",  \
                        "0.0157061600, 0.0188191100, 0.0335643700, 0.1010783000, 0.3724856000",  \
                        "0.0319171000, 0.0372722000, 0.0538962100, 0.1073889000, 0.3724963000",  \
                        "0.0610041400, 0.0701771500, 0.0997714600, 0.1730821000, 0.3907548000",  \
                        "0.1264945000, 0.1381582000, 0.1803868000, 0.3040978000, 0.5768140000");
                }
                fall_transition ("del_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0043320450, 0.0055804790, 0.0107612600, 0.0318840900, 0.1164675000",  \
                        "0.0092770300, 0.0107974500, 0.0158420400, 0.0332213900, 0.1164943000",  \
                        "0.0215960100, 0.0246505500, 0.0339019200, 0.0572833600, 0.1241154000",  \
                        "0.0493088200, 0.0546517600, 0.0712036900, 0.1129602000, 0.2048526000",  \
                        "0.1150837000, 0.1233132000, 0.1500589000, 0.2193366000, 0.3749353000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("0.0264174300, 0.0297587550, 0.0424181550, 0.0896649000, 0.2730195000",  \
                        "0.0258983400, 0.0289151850, 0.0408955950, 0.0880007700, 0.2722278000",  \
                        "0.0268750950, 0.0296493600, 0.0409745700, 0.0868939500, 0.2707555500",  \
                        "0.0320611200, 0.0344334900, 0.0448139250, 0.0890896500, 0.2707575000",  \
                        "0.0502437000, 0.0518341200, 0.0600016950, 0.1007079450, 0.2777931000");
                }
                fall_power ("power_outputs_1_5_5") {
                    index_1 ("0.0100000000, 0.0400000000, 0.1500000000, 0.5000000000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0020000000, 0.0080000000, 0.0320000000, 0.1280000000");
                    values ("-0.0081891420, -0.0105767025, -0.0211487835, -0.0661898835, -0.2484952080",  \
                        "-0.0095503590, -0.0120711045, -0.0225014985, -0.0668446350, -0.2487225390",  \
                        "-0.0094189485, -0.0122965245, -0.0234965445, -0.0680220645, -0.2492244690",  \
                        "-0.0046075575, -0.0080093910, -0.0206732955, -0.0674484720, -0.2495828010",  \
                        "0.0135952245, 0.0094786380, -0.0055746990, -0.0577334355, -0.2456216295");
                }
            }
        }
    }
}
