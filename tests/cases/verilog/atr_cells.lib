/* ---------------------------------------------------------------------------
   atr_cells.lib -- a small Liberty of the Atrail cells for the writer tests
   --------------------------------------------------------------------------- */
library ("atr__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.80;
    }
    voltage_map ("VPWR", 1.80);
    voltage_map ("VGND", 0.00);
    voltage_map ("VPB", 1.80);
    voltage_map ("VNB", 0.00);

    /* 5 input transitions (ns) by 5 output loads (pF) */
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
        index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
        index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
    }

    cell ("atr_conb_1") {
        area : 4.7952;
        cell_leakage_power : 0.0031;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pin ("HI") {
            direction : output;
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction : output;
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("atr_inv_1") {
        area : 3.1968;
        cell_leakage_power : 0.0047;
        leakage_power () {
            when : "A";
            value : 0.0061;
        }
        leakage_power () {
            when : "!A";
            value : 0.0033;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.0600;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_5x5") {
                    index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
                    values ("0.02375, 0.03350, 0.05950, 0.15050, 0.41050", \
                            "0.03128, 0.04103, 0.06703, 0.15803, 0.41803", \
                            "0.04645, 0.05620, 0.08220, 0.17320, 0.43320", \
                            "0.09805, 0.10780, 0.13380, 0.22480, 0.48480", \
                            "0.23405, 0.24380, 0.26980, 0.36080, 0.62080");
                }
                cell_fall ("delay_5x5") {
                    index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
                    values ("0.01590, 0.02220, 0.03900, 0.09780, 0.26580", \
                            "0.02132, 0.02762, 0.04442, 0.10322, 0.27122", \
                            "0.03225, 0.03855, 0.05535, 0.11415, 0.28215", \
                            "0.06945, 0.07575, 0.09255, 0.15135, 0.31935", \
                            "0.16770, 0.17400, 0.19080, 0.24960, 0.41760");
                }
                rise_transition ("delay_5x5") {
                    index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
                    values ("0.01750, 0.03100, 0.06700, 0.19300, 0.55300", \
                            "0.02050, 0.03400, 0.07000, 0.19600, 0.55600", \
                            "0.02650, 0.04000, 0.07600, 0.20200, 0.56200", \
                            "0.04650, 0.06000, 0.09600, 0.22200, 0.58200", \
                            "0.09650, 0.11000, 0.14600, 0.27200, 0.63200");
                }
                fall_transition ("delay_5x5") {
                    index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
                    values ("0.01180, 0.02080, 0.04480, 0.12880, 0.36880", \
                            "0.01420, 0.02320, 0.04720, 0.13120, 0.37120", \
                            "0.01900, 0.02800, 0.05200, 0.13600, 0.37600", \
                            "0.03500, 0.04400, 0.06800, 0.15200, 0.39200", \
                            "0.07500, 0.08400, 0.10800, 0.19200, 0.43200");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5") {
                    index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
                    values ("0.00214, 0.00222, 0.00242, 0.00312, 0.00512", \
                            "0.00220, 0.00228, 0.00248, 0.00318, 0.00518", \
                            "0.00232, 0.00240, 0.00260, 0.00330, 0.00530", \
                            "0.00272, 0.00280, 0.00300, 0.00370, 0.00570", \
                            "0.00373, 0.00380, 0.00400, 0.00470, 0.00670");
                }
                fall_power ("energy_5x5") {
                    index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");
                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");
                    values ("0.00174, 0.00180, 0.00196, 0.00252, 0.00412", \
                            "0.00179, 0.00185, 0.00201, 0.00257, 0.00417", \
                            "0.00190, 0.00196, 0.00212, 0.00268, 0.00428", \
                            "0.00226, 0.00232, 0.00248, 0.00304, 0.00464", \
                            "0.00316, 0.00322, 0.00338, 0.00394, 0.00554");
                }

            }
        }
    }

    cell ("atr_tap_1") {
        area : 1.5984;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
    }
}
