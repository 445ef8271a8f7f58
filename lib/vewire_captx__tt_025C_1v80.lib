library ("vewire_captx__tt_025C_1v80") {
    /* vewire captx model: sky130_fd_sc_hd__lpflow_clkbufkapwr_4 -> C_S 6 x 5.03 fF -> net route of captx_met2_5mm.spef (R 4464.3 ohm, C 389.86 fF) -> R_L/G_M 40000 ohm / 2e-06 S -> receiver; edges from the settled line (docs/captx_model.md) */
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
            capacitance : 0.00414513;
            rise_capacitance : 0.00414624;
            fall_capacitance : 0.00414402;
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
                    "5.110055312, 5.675610865, 6.604627231", \
                    "5.195985114, 5.761637764, 6.690917046", \
                    "5.397825606, 5.964021135, 6.89480911");
                }
                cell_fall ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "8.056935724, 8.547451304, 9.619361173", \
                    "8.175545993, 8.666490234, 9.738562684", \
                    "8.760656253, 9.255497281, 10.3356009");
                }
                rise_transition ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "0.3853996079, 0.7079449378, 1.17820772", \
                    "0.3856097953, 0.7082674184, 1.17864714", \
                    "0.3860991176, 0.7091702584, 1.180470462");
                }
                fall_transition ("vewire_del_3x3") {
                    index_1 ("0.05, 0.3, 1.5");
                    index_2 ("0.002, 0.02, 0.1");
                    values ( \
                    "0.2647326531, 0.6227720581, 1.492183148", \
                    "0.2654126352, 0.6229321542, 1.492376439", \
                    "0.2685186806, 0.6288360455, 1.50309045");
                }
            }
        }
    }
}
