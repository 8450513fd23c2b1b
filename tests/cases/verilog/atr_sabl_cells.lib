/* ---------------------------------------------------------------------------
   atr_sabl_cells.lib -- made-up SABL gates for the writer tests
   --------------------------------------------------------------------------- */
library (atr__tt_025C_1v80) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_1v80;
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VPWR, 1.8);

    lu_table_template (atr_delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
        index_2 ("0.0005, 0.001077, 0.002321, 0.005, 0.01077, 0.02321, 0.05");
    }
    lu_table_template (atr_constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 1.5");
        index_2 ("0.01, 1.5");
    }
    power_lut_template (atr_pin_power_template) {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
    }

    cell (atr_sabl_and2_1) {
        area : 11.1888;
        cell_leakage_power : 0.41872;
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            voltage_name : VNB;
            pg_type : pwell;
        }
        pg_pin (VPB) {
            voltage_name : VPB;
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "A&B";
            clear : "!CLK";
        }
        ff (IQ_N, IQN_N) {
            clocked_on : "CLK";
            next_state : "B_N|(A_N&B)";
            clear : "!CLK";
        }
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00231;
            rise_capacitance : 0.00231;
            fall_capacitance : 0.00231;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) {
                    values ("0.0123");
                }
                fall_constraint (scalar) {
                    values ("0.0100");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (scalar) {
                    values ("0.0082");
                }
                fall_constraint (scalar) {
                    values ("0.0061");
                }
            }
        }
        pin (A_N) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00229;
            rise_capacitance : 0.00229;
            fall_capacitance : 0.00229;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) {
                    values ("0.0121");
                }
                fall_constraint (scalar) {
                    values ("0.0098");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (scalar) {
                    values ("0.0080");
                }
                fall_constraint (scalar) {
                    values ("0.0060");
                }
            }
        }
        pin (B) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00243;
            rise_capacitance : 0.00243;
            fall_capacitance : 0.00243;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) {
                    values ("0.0131");
                }
                fall_constraint (scalar) {
                    values ("0.0104");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (scalar) {
                    values ("0.0075");
                }
                fall_constraint (scalar) {
                    values ("0.0057");
                }
            }
        }
        pin (B_N) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00241;
            rise_capacitance : 0.00241;
            fall_capacitance : 0.00241;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (scalar) {
                    values ("0.0129");
                }
                fall_constraint (scalar) {
                    values ("0.0103");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (scalar) {
                    values ("0.0074");
                }
                fall_constraint (scalar) {
                    values ("0.0056");
                }
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00462;
            rise_capacitance : 0.00462;
            fall_capacitance : 0.00462;
            min_pulse_width_high : 0.25;
            min_pulse_width_low : 0.20;
            internal_power () {
                rise_power (atr_pin_power_template) {
                    values ("0.00914, 0.00917, 0.00923, 0.00938, 0.00971, 0.01049, 0.01227");
                }
                fall_power (atr_pin_power_template) {
                    values ("0.00390, 0.00392, 0.00397, 0.00409, 0.00436, 0.00499, 0.00643");
                }
            }
        }
        pin (Y) {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.05;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (atr_delay_template) {
                  values ("0.07296, 0.07589, 0.08212, 0.09545, 0.12402, 0.18541, 0.31733", \
                          "0.07574, 0.07871, 0.08502, 0.09845, 0.12718, 0.18880, 0.32104", \
                          "0.08166, 0.08471, 0.09112, 0.10472, 0.13368, 0.19564, 0.32839", \
                          "0.09434, 0.09750, 0.10408, 0.11791, 0.14723, 0.20971, 0.34323", \
                          "0.12150, 0.12482, 0.13165, 0.14586, 0.17571, 0.23899, 0.37367", \
                          "0.17983, 0.18341, 0.19062, 0.20539, 0.23606, 0.30054, 0.43699", \
                          "0.30525, 0.30923, 0.31702, 0.33263, 0.36455, 0.43086, 0.56999");
                }
                rise_transition (atr_delay_template) {
                  values ("0.02680, 0.03186, 0.04270, 0.06594, 0.11586, 0.22328, 0.45431", \
                          "0.02841, 0.03352, 0.04442, 0.06777, 0.11784, 0.22549, 0.45686", \
                          "0.03181, 0.03699, 0.04801, 0.07151, 0.12182, 0.22981, 0.46169", \
                          "0.03905, 0.04434, 0.05552, 0.07927, 0.12993, 0.23845, 0.47109", \
                          "0.05448, 0.05994, 0.07138, 0.09549, 0.14670, 0.25600, 0.48980", \
                          "0.08753, 0.09326, 0.10507, 0.12974, 0.18177, 0.29228, 0.52784", \
                          "0.15846, 0.16457, 0.17696, 0.20249, 0.25575, 0.36809, 0.60634");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (atr_delay_template) {
                  values ("0.04424, 0.04583, 0.04920, 0.05637, 0.07167, 0.10445, 0.17475", \
                          "0.04635, 0.04799, 0.05143, 0.05871, 0.07416, 0.10717, 0.17780", \
                          "0.05083, 0.05254, 0.05610, 0.06353, 0.07922, 0.11257, 0.18370", \
                          "0.06039, 0.06222, 0.06594, 0.07362, 0.08966, 0.12353, 0.19543", \
                          "0.08085, 0.08285, 0.08682, 0.09486, 0.11145, 0.14611, 0.21918", \
                          "0.12474, 0.12700, 0.13135, 0.13995, 0.15735, 0.19322, 0.26805", \
                          "0.21902, 0.22167, 0.22660, 0.23605, 0.25470, 0.29239, 0.36990");
                }
                fall_transition (atr_delay_template) {
                  values ("0.01541, 0.01805, 0.02366, 0.03565, 0.06133, 0.11651, 0.23502", \
                          "0.01669, 0.01937, 0.02505, 0.03715, 0.06299, 0.11839, 0.23724", \
                          "0.01937, 0.02212, 0.02792, 0.04017, 0.06624, 0.12199, 0.24134", \
                          "0.02505, 0.02792, 0.03387, 0.04637, 0.07280, 0.12907, 0.24919", \
                          "0.03713, 0.04017, 0.04638, 0.05925, 0.08622, 0.14327, 0.26456", \
                          "0.06297, 0.06626, 0.07285, 0.08628, 0.11406, 0.17233, 0.29538", \
                          "0.11831, 0.12200, 0.12917, 0.14344, 0.17248, 0.23257, 0.35830");
                }
            }
        }
        pin (Y_N) {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ_N";
            max_capacitance : 0.05;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (atr_delay_template) {
                  values ("0.07384, 0.07680, 0.08310, 0.09659, 0.12551, 0.18764, 0.32113", \
                          "0.07665, 0.07966, 0.08604, 0.09963, 0.12870, 0.19106, 0.32489", \
                          "0.08264, 0.08573, 0.09222, 0.10597, 0.13528, 0.19799, 0.33233", \
                          "0.09547, 0.09867, 0.10532, 0.11933, 0.14899, 0.21223, 0.34735", \
                          "0.12295, 0.12632, 0.13323, 0.14761, 0.17782, 0.24186, 0.37815", \
                          "0.18198, 0.18561, 0.19291, 0.20785, 0.23889, 0.30415, 0.44223", \
                          "0.30892, 0.31295, 0.32083, 0.33663, 0.36893, 0.43603, 0.57683");
                }
                rise_transition (atr_delay_template) {
                  values ("0.02712, 0.03224, 0.04321, 0.06673, 0.11725, 0.22596, 0.45977", \
                          "0.02875, 0.03392, 0.04496, 0.06858, 0.11926, 0.22820, 0.46234", \
                          "0.03219, 0.03743, 0.04858, 0.07237, 0.12328, 0.23257, 0.46723", \
                          "0.03951, 0.04487, 0.05619, 0.08022, 0.13149, 0.24131, 0.47674", \
                          "0.05514, 0.06066, 0.07223, 0.09664, 0.14846, 0.25908, 0.49568", \
                          "0.08858, 0.09438, 0.10633, 0.13130, 0.18395, 0.29578, 0.53418", \
                          "0.16036, 0.16655, 0.17909, 0.20492, 0.25882, 0.37251, 0.61361");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (atr_delay_template) {
                  values ("0.04477, 0.04638, 0.04979, 0.05705, 0.07253, 0.10571, 0.17684", \
                          "0.04690, 0.04856, 0.05205, 0.05941, 0.07505, 0.10845, 0.17993", \
                          "0.05144, 0.05317, 0.05677, 0.06429, 0.08017, 0.11392, 0.18591", \
                          "0.06112, 0.06297, 0.06673, 0.07450, 0.09074, 0.12502, 0.19778", \
                          "0.08182, 0.08385, 0.08786, 0.09600, 0.11279, 0.14787, 0.22181", \
                          "0.12624, 0.12852, 0.13292, 0.14163, 0.15924, 0.19554, 0.27127", \
                          "0.22165, 0.22433, 0.22932, 0.23888, 0.25775, 0.29590, 0.37434");
                }
                fall_transition (atr_delay_template) {
                  values ("0.01560, 0.01826, 0.02394, 0.03608, 0.06207, 0.11791, 0.23784", \
                          "0.01689, 0.01960, 0.02535, 0.03759, 0.06374, 0.11981, 0.24008", \
                          "0.01960, 0.02239, 0.02825, 0.04065, 0.06704, 0.12345, 0.24424", \
                          "0.02535, 0.02825, 0.03428, 0.04693, 0.07367, 0.13062, 0.25218", \
                          "0.03758, 0.04066, 0.04694, 0.05996, 0.08725, 0.14499, 0.26773", \
                          "0.06372, 0.06706, 0.07373, 0.08731, 0.11543, 0.17439, 0.29892", \
                          "0.11973, 0.12347, 0.13072, 0.14516, 0.17455, 0.23536, 0.36260");
                }
            }
        }
    }

    cell (atr_sabl_xor2_1) {
        area : 12.4875;
        cell_leakage_power : 0.4531;
        pg_pin (VGND) {
            voltage_name : VGND;
            pg_type : primary_ground;
        }
        pg_pin (VNB) {
            voltage_name : VNB;
            pg_type : pwell;
        }
        pg_pin (VPB) {
            voltage_name : VPB;
            pg_type : nwell;
        }
        pg_pin (VPWR) {
            voltage_name : VPWR;
            pg_type : primary_power;
        }
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "(A&B_N)|(A_N&B)";
            clear : "!CLK";
        }
        ff (IQ_N, IQN_N) {
            clocked_on : "CLK";
            next_state : "(A&B)|(A_N&B_N)";
            clear : "!CLK";
        }
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00318;
            rise_capacitance : 0.00318;
            fall_capacitance : 0.00318;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0118, 0.0215", \
                            "0.0072, 0.0164");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0096, 0.0187", \
                            "0.0058, 0.0141");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0069, -0.0043", \
                            "0.0121, 0.0015");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0052, -0.0061", \
                            "0.0104, -0.0002");
                }
            }
        }
        pin (A_N) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00316;
            rise_capacitance : 0.00316;
            fall_capacitance : 0.00316;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0118, 0.0215", \
                            "0.0072, 0.0164");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0096, 0.0187", \
                            "0.0058, 0.0141");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0069, -0.0043", \
                            "0.0121, 0.0015");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0052, -0.0061", \
                            "0.0104, -0.0002");
                }
            }
        }
        pin (B) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00322;
            rise_capacitance : 0.00322;
            fall_capacitance : 0.00322;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0118, 0.0215", \
                            "0.0072, 0.0164");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0096, 0.0187", \
                            "0.0058, 0.0141");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0069, -0.0043", \
                            "0.0121, 0.0015");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0052, -0.0061", \
                            "0.0104, -0.0002");
                }
            }
        }
        pin (B_N) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0032;
            rise_capacitance : 0.0032;
            fall_capacitance : 0.0032;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0118, 0.0215", \
                            "0.0072, 0.0164");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0096, 0.0187", \
                            "0.0058, 0.0141");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (atr_constraint_template) {
                    values ("0.0069, -0.0043", \
                            "0.0121, 0.0015");
                }
                fall_constraint (atr_constraint_template) {
                    values ("0.0052, -0.0061", \
                            "0.0104, -0.0002");
                }
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00471;
            rise_capacitance : 0.00471;
            fall_capacitance : 0.00471;
            min_pulse_width_high : 0.25;
            min_pulse_width_low : 0.20;
            internal_power () {
                rise_power (atr_pin_power_template) {
                    values ("0.01036, 0.01039, 0.01046, 0.01062, 0.01099, 0.01184, 0.01379");
                }
                fall_power (atr_pin_power_template) {
                    values ("0.00417, 0.00419, 0.00425, 0.00437, 0.00466, 0.00532, 0.00685");
                }
            }
        }
        pin (Y) {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.05;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (atr_delay_template) {
                  values ("0.08411, 0.08703, 0.09326, 0.10659, 0.13516, 0.19656, 0.32847", \
                          "0.08705, 0.09002, 0.09633, 0.10976, 0.13849, 0.20011, 0.33235", \
                          "0.09334, 0.09638, 0.10279, 0.11639, 0.14535, 0.20731, 0.34006", \
                          "0.10679, 0.10995, 0.11652, 0.13036, 0.15968, 0.22216, 0.35568", \
                          "0.13562, 0.13895, 0.14578, 0.15998, 0.18984, 0.25312, 0.38779", \
                          "0.19756, 0.20115, 0.20836, 0.22312, 0.25380, 0.31828, 0.45472", \
                          "0.33078, 0.33476, 0.34254, 0.35816, 0.39007, 0.45638, 0.59551");
                }
                rise_transition (atr_delay_template) {
                  values ("0.02680, 0.03186, 0.04270, 0.06594, 0.11586, 0.22328, 0.45431", \
                          "0.02841, 0.03352, 0.04442, 0.06777, 0.11784, 0.22549, 0.45686", \
                          "0.03181, 0.03699, 0.04801, 0.07151, 0.12182, 0.22981, 0.46169", \
                          "0.03905, 0.04434, 0.05552, 0.07927, 0.12993, 0.23845, 0.47109", \
                          "0.05448, 0.05994, 0.07138, 0.09549, 0.14670, 0.25600, 0.48980", \
                          "0.08753, 0.09326, 0.10507, 0.12974, 0.18177, 0.29228, 0.52784", \
                          "0.15846, 0.16457, 0.17696, 0.20249, 0.25575, 0.36809, 0.60634");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (atr_delay_template) {
                  values ("0.04624, 0.04783, 0.05120, 0.05837, 0.07367, 0.10645, 0.17675", \
                          "0.04835, 0.04999, 0.05343, 0.06071, 0.07616, 0.10917, 0.17980", \
                          "0.05283, 0.05454, 0.05810, 0.06553, 0.08122, 0.11457, 0.18570", \
                          "0.06239, 0.06422, 0.06794, 0.07562, 0.09166, 0.12553, 0.19743", \
                          "0.08285, 0.08485, 0.08882, 0.09686, 0.11345, 0.14811, 0.22118", \
                          "0.12674, 0.12900, 0.13335, 0.14195, 0.15935, 0.19522, 0.27005", \
                          "0.22102, 0.22367, 0.22860, 0.23805, 0.25670, 0.29439, 0.37190");
                }
                fall_transition (atr_delay_template) {
                  values ("0.01541, 0.01805, 0.02366, 0.03565, 0.06133, 0.11651, 0.23502", \
                          "0.01669, 0.01937, 0.02505, 0.03715, 0.06299, 0.11839, 0.23724", \
                          "0.01937, 0.02212, 0.02792, 0.04017, 0.06624, 0.12199, 0.24134", \
                          "0.02505, 0.02792, 0.03387, 0.04637, 0.07280, 0.12907, 0.24919", \
                          "0.03713, 0.04017, 0.04638, 0.05925, 0.08622, 0.14327, 0.26456", \
                          "0.06297, 0.06626, 0.07285, 0.08628, 0.11406, 0.17233, 0.29538", \
                          "0.11831, 0.12200, 0.12917, 0.14344, 0.17248, 0.23257, 0.35830");
                }
            }
        }
        pin (Y_N) {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ_N";
            max_capacitance : 0.05;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (atr_delay_template) {
                  values ("0.08512, 0.08807, 0.09438, 0.10787, 0.13679, 0.19892, 0.33241", \
                          "0.08810, 0.09110, 0.09749, 0.11108, 0.14015, 0.20251, 0.33634", \
                          "0.09446, 0.09754, 0.10403, 0.11779, 0.14709, 0.20980, 0.34414", \
                          "0.10807, 0.11126, 0.11792, 0.13193, 0.16159, 0.22483, 0.35995", \
                          "0.13725, 0.14061, 0.14753, 0.16190, 0.19211, 0.25615, 0.39245", \
                          "0.19993, 0.20356, 0.21086, 0.22580, 0.25684, 0.32210, 0.46018", \
                          "0.33475, 0.33877, 0.34666, 0.36245, 0.39475, 0.46186, 0.60265");
                }
                rise_transition (atr_delay_template) {
                  values ("0.02712, 0.03224, 0.04321, 0.06673, 0.11725, 0.22596, 0.45977", \
                          "0.02875, 0.03392, 0.04496, 0.06858, 0.11926, 0.22820, 0.46234", \
                          "0.03219, 0.03743, 0.04858, 0.07237, 0.12328, 0.23257, 0.46723", \
                          "0.03951, 0.04487, 0.05619, 0.08022, 0.13149, 0.24131, 0.47674", \
                          "0.05514, 0.06066, 0.07223, 0.09664, 0.14846, 0.25908, 0.49568", \
                          "0.08858, 0.09438, 0.10633, 0.13130, 0.18395, 0.29578, 0.53418", \
                          "0.16036, 0.16655, 0.17909, 0.20492, 0.25882, 0.37251, 0.61361");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (atr_delay_template) {
                  values ("0.04679, 0.04840, 0.05182, 0.05907, 0.07455, 0.10773, 0.17887", \
                          "0.04893, 0.05059, 0.05407, 0.06143, 0.07707, 0.11048, 0.18195", \
                          "0.05346, 0.05520, 0.05879, 0.06632, 0.08219, 0.11594, 0.18793", \
                          "0.06314, 0.06499, 0.06876, 0.07652, 0.09276, 0.12704, 0.19980", \
                          "0.08385, 0.08587, 0.08989, 0.09803, 0.11481, 0.14989, 0.22383", \
                          "0.12826, 0.13055, 0.13495, 0.14365, 0.16126, 0.19756, 0.27329", \
                          "0.22367, 0.22636, 0.23134, 0.24091, 0.25978, 0.29793, 0.37637");
                }
                fall_transition (atr_delay_template) {
                  values ("0.01560, 0.01826, 0.02394, 0.03608, 0.06207, 0.11791, 0.23784", \
                          "0.01689, 0.01960, 0.02535, 0.03759, 0.06374, 0.11981, 0.24008", \
                          "0.01960, 0.02239, 0.02825, 0.04065, 0.06704, 0.12345, 0.24424", \
                          "0.02535, 0.02825, 0.03428, 0.04693, 0.07367, 0.13062, 0.25218", \
                          "0.03758, 0.04066, 0.04694, 0.05996, 0.08725, 0.14499, 0.26773", \
                          "0.06372, 0.06706, 0.07373, 0.08731, 0.11543, 0.17439, 0.29892", \
                          "0.11973, 0.12347, 0.13072, 0.14516, 0.17455, 0.23536, 0.36260");
                }
            }
        }
    }
}
