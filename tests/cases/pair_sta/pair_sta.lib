/* tests/cases/pair_sta: constant tables, STA's composition known by arithmetic */
library (pair_sta_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25;
    }
    lu_table_template ("del_2_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.128");
    }
    lu_table_template ("con_2_2") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01, 1.5");
        index_2 ("0.01, 1.5");
    }
    cell (pl_plat_2) {
        area : 55.0528;
        pin (D) {
            direction : input;
            capacitance : 0.0015;
            timing () {
                related_pin : "P";
                timing_type : setup_falling;
            rise_constraint ("con_2_2") {
                values("0.3500, 0.3500", \
"0.3500, 0.3500");
            }
            fall_constraint ("con_2_2") {
                values("0.3000, 0.3000", \
"0.3000, 0.3000");
            }
            }
            timing () {
                related_pin : "P";
                timing_type : hold_falling;
            rise_constraint ("con_2_2") {
                values("-0.0500, -0.0500", \
"-0.0500, -0.0500");
            }
            fall_constraint ("con_2_2") {
                values("-0.0200, -0.0200", \
"-0.0200, -0.0200");
            }
            }
        }
        pin (P) {
            direction : input;
            clock : true;
            capacitance : 0.0025;
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "P";
                timing_type : rising_edge;
                timing_sense : non_unate;
            cell_rise ("del_2_2") {
                values("0.4500, 0.4500", \
"0.4500, 0.4500");
            }
            cell_fall ("del_2_2") {
                values("0.4000, 0.4000", \
"0.4000, 0.4000");
            }
            rise_transition ("del_2_2") {
                values("0.1000, 0.1000", \
"0.1000, 0.1000");
            }
            fall_transition ("del_2_2") {
                values("0.1000, 0.1000", \
"0.1000, 0.1000");
            }
            }
        }
    }
    cell (pl_pgen_1) {
        area : 55.0528;
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.003;
        }
        pin (P) {
            direction : output;
            timing () {
                related_pin : "CLK";
                timing_type : combinational_rise;
                timing_sense : positive_unate;
            cell_rise ("del_2_2") {
                values("0.2500, 0.2500", \
"0.2500, 0.2500");
            }
            rise_transition ("del_2_2") {
                values("0.1200, 0.1200", \
"0.1200, 0.1200");
            }
            }
            timing () {
                related_pin : "CLK";
                timing_type : combinational_fall;
                timing_sense : negative_unate;
            cell_fall ("del_2_2") {
                values("0.9000, 0.9000", \
"0.9000, 0.9000");
            }
            fall_transition ("del_2_2") {
                values("0.1100, 0.1100", \
"0.1100, 0.1100");
            }
            }
        }
    }
}
