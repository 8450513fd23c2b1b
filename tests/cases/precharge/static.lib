/* ---------------------------------------------------------------------------
 * static.lib -- two drivers of static pairs, largest delay 0.05 ns
 * ---------------------------------------------------------------------------
 * fall_first has its largest entry in cell_fall, rise_first in cell_rise.
 */
library (precharge_cases) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);

    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }

    cell (fall_first) {
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (delay_2x2) { values ("0.010, 0.020", "0.030, 0.040"); }
                cell_fall (delay_2x2) { values ("0.015, 0.025", "0.035, 0.050"); }
            }
        }
    }

    cell (rise_first) {
        pin (A) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (delay_2x2) { values ("0.050, 0.020", "0.030, 0.040"); }
                cell_fall (delay_2x2) { values ("0.015, 0.025", "0.035, 0.030"); }
            }
        }
    }

    cell (no_arcs) {
        pin (HI) { direction : output; function : "1"; }
    }
}
