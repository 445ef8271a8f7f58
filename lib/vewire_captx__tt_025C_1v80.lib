library ("vewire_captx__tt_025C_1v80") {
    /* vewire captx model: sky130_fd_sc_hd__lpflow_clkbufkapwr_4 -> C_S 10 x 4.75 fF -> net route of captx_met2_5mm.spef (R 4464.3 ohm, C 389.86 fF) -> R_L/G_M 40000 ohm / 2e-06 S -> receiver; edges from the settled line (docs/captx_model.md) */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("vewire_del_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("vewire_captx_route") {
        /* area: not laid out (transistor-level link), area unknown */
        area : 0;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00414594;
            rise_capacitance : 0.00414743;
            fall_capacitance : 0.00414446;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "1.230961539, 1.383374469, 1.762237209", \
                    "1.301442127, 1.45448009, 1.83352214", \
                    "1.371524812, 1.52037069, 1.897543115");
                }
                cell_fall ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "2.331265317, 2.535910083, 3.019258201", \
                    "2.445132691, 2.650443446, 3.133695668", \
                    "2.762178139, 2.969510904, 3.45542901");
                }
                rise_transition ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "0.08090759022, 0.1829799183, 0.6480793692", \
                    "0.08463903092, 0.1813275683, 0.6477772571", \
                    "0.08147696063, 0.177815024, 0.6466016189");
                }
                fall_transition ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "0.09170266621, 0.237179931, 0.7442963385", \
                    "0.09075545669, 0.2364648278, 0.7444215522", \
                    "0.09181096478, 0.2389105343, 0.746854458");
                }
            }
        }
    }
}
